# ============================================================================
# cw_unit.py   unit weight tile, two MIM squares in parallel
# ============================================================================

from udtally import template
from udtally.geometry import Drawing, mim, vmim_rows
from udtally.rules import rule, snap

# The square is the least that closes the decision budget with the chosen
# reset switch (python3 -m udtally.studies.budget).
MIM_SIDE = 2.4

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


def strip_height(side):
    """TopMetal1 strip over the squares, with TV1.d over the outer Vmim cuts.

    A strip narrower than the MIM leaves notches under TM1.b in Magic's
    reading of the Vmim contact, and the strips of two rows that share a rail
    must keep TM1.b between them.
    """
    height = snap(max(rule("TM1.a"), side + 2 * (rule("TV1.d") - rule("MIM.d"))))
    limit = snap(template.HEIGHT - rule("TM1.b"))
    if height > limit + 1e-9:
        raise ValueError(f"a strip over {side} um squares is {height} um tall, above the {limit} um that TM1.b leaves")
    return height


def drawable(side):
    """Whether a tile of this side can be drawn: Vmim on MIM.d at every edge and a strip within TM1.b."""
    try:
        strip_height(side)
    except ValueError:
        return False
    return side >= rule("MIM.a") and vmim_rows(side) is not None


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
    half = strip_height(side) / 2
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
