# ============================================================================
# hand_check.py   bench figures against hand calculations
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

from udtally.cells import cw_unit, fn_reset, t_bias

# ----------------------------------------------------------------------------
# Process figures, SG13G2 process specification, sections 2.1, 2.2, 2.8 and 2.12
# ----------------------------------------------------------------------------

CMIM_AREA      = 1.5      # fF/um2, CMIMA
CMIM_PERIMETER = 0.040    # fF/um, CMIMP
VTN            = 0.50     # V, VTN10x013
VTP            = 0.47     # V, magnitude of VTP10x013
IDSN           = 480e-6   # A/um, IDSN013 at 1.2 V
IDSP           = 215e-6   # A/um, magnitude of IDSP013 at 1.2 V
RPPD_SHEET     = 260.0    # Ohm/sq, RSRPPD
RPPD_DELTA     = 0.006    # um, DWRPPD
RPPD_CONTACT   = 35.0     # Ohm um, RCRPPD
VDD            = 1.2
T_RATIO        = 0.75
SWING          = 0.2

VALUES = "build/signoff/udtally/spec/values.csv"


class HandError(Exception):
    """A figure cannot be read."""


def unit_ff():
    """Two MIM squares from the area and perimeter capacitance."""
    side = cw_unit.MIM_SIDE
    return 2 * (CMIM_AREA * side * side + CMIM_PERIMETER * 4 * side)


def on_resistance_kohm():
    """Square-law conductance of the switch with both sides at T - swing.

    The transconductance factor comes from the saturation current at 1.2 V,
    and the body effect is left out, so the estimate reads low.
    """
    level = T_RATIO * VDD - SWING
    factor_n = 2 * IDSN / (VDD - VTN) ** 2
    factor_p = 2 * IDSP / (VDD - VTP) ** 2
    width_n = fn_reset.FINGERS * fn_reset.NMOS_FINGER
    width_p = fn_reset.FINGERS * fn_reset.PMOS_FINGER
    conductance = (factor_n * width_n * max(0.0, VDD - level - VTN)
                   + factor_p * width_p * max(0.0, level - VTP))
    return 1 / conductance / 1000


def divider_ratio():
    """T over VDD from the segment count: one segment above T, the rest below."""
    return (t_bias.SEGMENTS - 1) / t_bias.SEGMENTS


def source_resistance_kohm():
    """One segment above T in parallel with the rest below, R times 3R over 4R."""
    width = t_bias.SEGMENT_WIDTH
    segment = RPPD_SHEET * t_bias.SEGMENT_LENGTH / (width + RPPD_DELTA) + 2 * RPPD_CONTACT / width
    below = (t_bias.SEGMENTS - 1) * segment
    return segment * below / (segment + below) / 1000


# row of values.csv: (hand value, least and greatest measured/hand, why the band)
CHECKS = {
    "unit_capacitance_low": (unit_ff, 1.0, 1.15, "the extraction adds plate wiring to the MIM"),
    "reset_on_resistance": (on_resistance_kohm, 1.0, 1.8, "the hand estimate leaves out the body effect"),
    "t_ratio_low": (divider_ratio, 0.99, 1.01, "equal segments"),
    "t_source_resistance": (source_resistance_kohm, 0.95, 1.05,
                            "the kit model's width is 12 nm over the drawn one, against 6 nm in DWRPPD"),
}
CORNER = "tt"


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no figures; run signoff first")
    values = {}
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise HandError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise HandError(f"{path}: line {reader.line_num} has no number: {line}") from None
    return values


def judge(values, checks=CHECKS, corner=CORNER):
    """Lines of the comparison and whether every figure lies in its band."""
    lines, good = [], True
    for row, (hand, least, most, why) in checks.items():
        if (row, corner) not in values:
            raise HandError(f"no figure for {row} at {corner}")
        measured, expected = values[(row, corner)], hand()
        ratio = measured / expected
        inside = least <= ratio <= most
        good = good and inside
        lines.append(f"{'pass' if inside else 'FAIL'} {row} at {corner}: {measured:.4g} measured, "
                     f"{expected:.4g} by hand, ratio {ratio:.3f} (band {least} to {most}, {why})")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare bench figures with hand calculations.")
    parser.add_argument("--values", default=VALUES)
    options = parser.parse_args(argv)
    try:
        lines, good = judge(read_values(options.values))
    except HandError as error:
        print(f"hand check: ERROR {error}")
        return 1
    for line in lines:
        print(f"hand check: {line}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
