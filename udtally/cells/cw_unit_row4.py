# ============================================================================
# cw_unit_row4.py   test row of four abutted unit tiles
# ============================================================================

import gdstk

from udtally import template
from udtally.cells import cw_unit
from udtally.geometry import Drawing
from udtally.rules import rule

COUNT = 4

PINS = {
    **{f"P{index}": ("INPUT", "SIGNAL") for index in range(COUNT)},
    "N":   ("INOUT", "SIGNAL"),
    "T":   ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def draw_row(name, tiles):
    """Tiles of one width abutted in a row, with top-level pins over their metal."""
    tile = tiles[0]
    drawing = Drawing(name, COUNT * tile.width, row=False)
    for index, placed in enumerate(tiles):
        drawing.cell.add(gdstk.Reference(placed.cell, (index * tile.width, 0)))
        if placed.cell not in drawing.children:
            drawing.children.append(placed.cell)

    # top-level pins over the tiles' own metal
    stripe = rule("Vn.a") / 2 + rule("Vn.c")
    track = template.vertical_track(template.sites(tile.width) // 2)
    plate = rule("MIM.c") + cw_unit.MIM_SIDE / 2
    for index in range(COUNT):
        x = index * tile.width + track
        drawing.pin("Metal4", f"P{index}", x - stripe, template.T_TRACK_Y - plate,
                    x + stripe, template.T_TRACK_Y + plate)
    width = drawing.width
    half = cw_unit.strip_height(cw_unit.MIM_SIDE) / 2
    drawing.pin("TopMetal1", "N", 0, template.T_TRACK_Y - half, width, template.T_TRACK_Y + half)
    half = template.T_TRACK_WIDTH / 2
    drawing.pin(template.T_TRACK_LAYER, "T", 0, template.T_TRACK_Y - half, width, template.T_TRACK_Y + half)
    half = template.RAIL_WIDTH / 2
    drawing.pin("Metal1", "VSS", 0, template.VSS_Y - half, width, template.VSS_Y + half)
    drawing.pin("Metal1", "VDD", 0, template.VDD_Y - half, width, template.VDD_Y + half)
    drawing.rect("prBoundary", 0, 0, width, template.HEIGHT)
    return drawing


def build():
    return draw_row("cw_unit_row4", [cw_unit.build()] * COUNT)
