# ============================================================================
# t_bias_dc.py   ratio, drift, source resistance and current of the divider
# ============================================================================

import sys

from post import BenchError, logged_figures, main, table

REFERENCE_TEMP = 27.0
LEAST_CURRENT_CHANGE = 0.01


def slope(rows):
    """Volts per ampere of a line through the first and last point."""
    (first_current, first_volts), (last_current, last_volts) = rows[0][:2], rows[-1][:2]
    if last_current == first_current:
        raise BenchError("injected current does not change")
    return (last_volts - first_volts) / (last_current - first_current)


def drift_mv(rows):
    """Largest change of T from its value at the reference temperature."""
    # T hardly moves, so a sweep that never reached the resistors would read
    # the same. The divider current must show the rppd temperature coefficient.
    currents = [abs(row[-1]) for row in rows]
    if max(currents) - min(currents) < LEAST_CURRENT_CHANGE * max(currents):
        raise BenchError("divider current does not change over the temperature sweep")
    reference = [row[1] for row in rows if abs(row[0] - REFERENCE_TEMP) < 1e-6]
    if len(reference) != 1:
        raise BenchError(f"temperature sweep holds {len(reference)} points at {REFERENCE_TEMP:g} C")
    return 1000 * max(abs(row[1] - reference[0]) for row in rows)


def figures(folder):
    operating = logged_figures(folder, ["vdd_volts", "t_volts", "supply_ua"])
    if operating["vdd_volts"] <= 0:
        raise BenchError(f"supply of {operating['vdd_volts']} V")
    inject = table(folder / "t_bias_inject.txt")
    if len(inject) < 2:
        raise BenchError("current injection has fewer than two points")
    return {
        "t_ratio": operating["t_volts"] / operating["vdd_volts"],
        "drift_mv": drift_mv(table(folder / "t_bias_temp.txt")),
        "source_kohm": slope(inject) / 1000,
        "current_ua": operating["supply_ua"],
    }


if __name__ == "__main__":
    sys.exit(main(figures))
