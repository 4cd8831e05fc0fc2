# ============================================================================
# layout_picture.py   KLayout script drawing a cell layout to PNG
# ============================================================================

import sys

import pya

sys.path.insert(0, root)  # noqa: F821, given by -rd like gds, cell, out and width
from udtally.layers import LAYERS, PURPOSES  # noqa: E402

# ----------------------------------------------------------------------------
# Layer styles
# ----------------------------------------------------------------------------

# KLayout's built-in dither patterns
SOLID, HOLLOW, DOTTED, COARSE_DOTS, LEFT_HATCH, RIGHT_HATCH, CROSS_HATCH = 0, 1, 2, 3, 4, 8, 12

STYLES = {
    # layer        colour      pattern
    "NWell":      ("#a0c4e8",  COARSE_DOTS),
    "pSD":        ("#e6b800",  HOLLOW),
    "nSD":        ("#9acd32",  HOLLOW),
    "Activ":      ("#1e9e1e",  LEFT_HATCH),
    "GatPoly":    ("#d62020",  SOLID),
    "Cont":       ("#202020",  SOLID),
    "Metal1":     ("#2060e0",  RIGHT_HATCH),
    "Via1":       ("#101060",  SOLID),
    "Metal2":     ("#b040c0",  LEFT_HATCH),
    "Via2":       ("#501060",  SOLID),
    "Metal3":     ("#e07020",  RIGHT_HATCH),
    "Via3":       ("#703010",  SOLID),
    "Metal4":     ("#20a0a0",  LEFT_HATCH),
    "Via4":       ("#105050",  SOLID),
    "Metal5":     ("#c0a000",  RIGHT_HATCH),
    "MIM":        ("#8060c0",  CROSS_HATCH),
    "Vmim":       ("#302050",  SOLID),
    "TopVia1":    ("#404040",  SOLID),
    "TopMetal1":  ("#808080",  DOTTED),
    "prBoundary": ("#000000",  HOLLOW),
}
OTHER = ("#b0b0b0", HOLLOW)
ORDER = list(STYLES)


def style(layer, datatype):
    for name, number in LAYERS.items():
        if number == layer:
            rank = ORDER.index(name) if name in ORDER else len(ORDER)
            colour, pattern = STYLES.get(name, OTHER)
            if datatype != PURPOSES["drawing"]:
                pattern = HOLLOW
            return rank, name, colour, pattern
    return len(ORDER), f"{layer}/{datatype}", *OTHER


def picture(gds_path, cell_name, out_path, width, window=None):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.5")
    index = view.load_layout(gds_path, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell_name):
        raise RuntimeError(f"{gds_path} has no cell {cell_name}")
    view.select_cell(layout.cell(cell_name).cell_index(), index)

    # one entry per layer of the file, lowest layers first
    view.clear_layers()
    entries = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        entries.append((*style(info.layer, info.datatype), info))
    for _, name, colour, pattern, info in sorted(entries, key=lambda entry: (entry[0], entry[4].datatype)):
        node = pya.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        node.width = 2 if name == "prBoundary" else 1
        view.insert_layer(view.end_layers(), node)

    # cell extent with a small margin, so the NWell overhang stays in the picture
    view.max_hier()
    if window:
        box = pya.DBox(*window)
    else:
        box = layout.cell(cell_name).dbbox()
        box = box.enlarged(0.03 * box.width(), 0.03 * box.width())
    height = round(width * box.height() / box.width())
    view.save_image_with_options(out_path, width, height, 1, 2, 0, box, False)


# window = "x1,y1,x2,y2" in um draws that part of the cell alone
window = globals().get("window")
picture(gds, cell, out, int(globals().get("width", 600)),  # noqa: F821
        [float(value) for value in window.split(",")] if window else None)
