# ============================================================================
# cw_unit_row4_narrow.py   test row with its first tile drawn smaller
# ============================================================================

from udtally.cells import cw_unit
from udtally.cells.cw_unit_row4 import COUNT, PINS, draw_row  # noqa: F401

# The first tile's squares are 0.05 um short of the unit's, about 4 % less
# area, so that the bench's ratio error has a known cause to be compared
# with. A larger square would fall where no Vmim array reaches MIM.d.
NARROW_SIDE = round(cw_unit.MIM_SIDE - 0.05, 3)


def build():
    narrow = cw_unit.draw_tile("cw_unit_narrow", 2, NARROW_SIDE)
    unit = cw_unit.build()
    if narrow.width != unit.width:
        raise ValueError(f"a tile of {NARROW_SIDE} um squares is {narrow.width} um wide, not {unit.width} um")
    return draw_row("cw_unit_row4_narrow", [narrow] + [unit] * (COUNT - 1))
