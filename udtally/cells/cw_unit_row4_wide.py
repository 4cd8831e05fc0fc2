# ============================================================================
# cw_unit_row4_wide.py   test row with its first tile drawn larger
# ============================================================================

from udtally.cells import cw_unit
from udtally.cells.cw_unit_row4 import COUNT, PINS, draw_row  # noqa: F401

# The first tile's squares are 2.05 um instead of 2.0 um, 5.06 % more area,
# so that the bench's ratio error has a known cause to be compared with.
WIDE_SIDE = 2.05


def build():
    wide = cw_unit.draw_tile("cw_unit_wide", 2, WIDE_SIDE)
    unit = cw_unit.build()
    if wide.width != unit.width:
        raise ValueError(f"a tile of {WIDE_SIDE} um squares is {wide.width} um wide, not {unit.width} um")
    return draw_row("cw_unit_row4_wide", [wide] + [unit] * (COUNT - 1))
