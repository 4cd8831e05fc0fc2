# ============================================================================
# cw_unit.py   unit weight tile, two MIM squares in parallel
# ============================================================================

from udtally import template
from udtally.geometry import Drawing, mim
from udtally.rules import rule

# The square is sized for a unit of about 12.5 fF (two squares of 6.3 fF).
MIM_SIDE = 2.0

PINS = {
    "P":   ("INPUT", "SIGNAL"),
    "N":   ("INOUT", "SIGNAL"),
    "T":   ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def edge_margin():
    """MIM to cell side, so that the Metal5 plates of abutted tiles keep Mn.e."""
    return rule("MIM.c") + rule("Mn.e") / 2


def tile_width(squares, side):
    least = 2 * edge_margin() + squares * side + (squares - 1) * rule("MIM.b")
    return template.whole_sites(least)


def draw_tile(name, squares, side=MIM_SIDE):
    """A weight tile of one or two MIM squares on one Metal5 plate."""
    width = tile_width(squares, side)
    drawing = Drawing(name, width)
    drawing.template()

    # MIM squares, centred on the T track line
    spread = width - 2 * edge_margin() - squares * side
    gap = spread / (squares - 1) if squares > 1 else 0
    left = edge_margin() if squares > 1 else (width - side) / 2
    bottom = template.T_TRACK_Y - side / 2
    for index in range(squares):
        mim(drawing, left + index * (side + gap), bottom, side)

    # top plate strip, pin N across the full width
    half = rule("TM1.a") / 2
    drawing.pin("TopMetal1", "N", 0, template.T_TRACK_Y - half, width, template.T_TRACK_Y + half)

    # bottom plate down to a Metal4 pin on the middle vertical track
    track = template.vertical_track(template.sites(width) // 2)
    plate_bottom = bottom - rule("MIM.c")
    plate_top = bottom + side + rule("MIM.c")
    stripe = rule("Vn.a") / 2 + rule("Vn.c")
    drawing.pin("Metal4", "P", track - stripe, plate_bottom, track + stripe, plate_top)
    drawing.cuts("Via4", track - rule("Vn.a") / 2, plate_bottom + rule("Vn.c1"),
                 track + rule("Vn.a") / 2, plate_top - rule("Vn.c1"))
    return drawing


def build():
    return draw_tile("cw_unit", 2)
