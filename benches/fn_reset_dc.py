# ============================================================================
# fn_reset_dc.py   worst figures of the reset switch
# ============================================================================

import sys

from post import BenchError, logged_figures, main, table

# Below this voltage across the switch the ratio V/I is noise, so the slope
# of the current stands in for it there.
LEAST_ACROSS = 1e-3

LOGGED = ["node_ff", "off_high_pa", "off_low_pa", "settle_high_ns", "settle_low_ns", "release_step_mv", "bare_step_mv",
          "release_t_fc", "bare_t_fc", "droop_high_mv", "droop_low_mv"]


def on_resistance(rows):
    """Largest voltage across the closed switch over its current, in ohms."""
    if len(rows[0]) != 6:
        raise BenchError(f"ron sweep has {len(rows[0])} columns, not 6")
    largest = 0.0
    for _, across, _, current, _, slope in rows:
        if abs(across) >= LEAST_ACROSS:
            if current == 0:
                raise BenchError(f"no current at {across:g} V across the switch")
            largest = max(largest, abs(across / current))
        else:
            largest = max(largest, slope)
    return largest


def figures(folder):
    logged = logged_figures(folder, LOGGED)
    return {
        "ron_kohm":        on_resistance(table(folder / "ron_sweep.txt")) / 1000,
        "settle_ns":       max(logged["settle_high_ns"], logged["settle_low_ns"]),
        "release_step_mv": logged["release_step_mv"],
        "bare_step_mv":    logged["bare_step_mv"],
        "release_t_fc":    logged["release_t_fc"],
        "bare_t_fc":       logged["bare_t_fc"],
        "droop_mv":        max(abs(logged["droop_high_mv"]), abs(logged["droop_low_mv"])),
        "node_ff":         logged["node_ff"],
        "off_pa":          max(abs(logged["off_high_pa"]), abs(logged["off_low_pa"])),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
