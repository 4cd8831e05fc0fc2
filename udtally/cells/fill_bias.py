# ============================================================================
# fill_bias.py   filler of whole sites, shared drawing
# ============================================================================

from udtally import template
from udtally.geometry import Drawing

# The kit's fillers are CORE SPACER too, and OpenROAD-flow-scripts leave such
# masters out of the final Verilog netlist.
LEF_CLASS = "CORE SPACER"

PINS = {
    "T":   ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def draw(name, sites):
    """Rails, taps, wells and the T track of the row template over a number of sites."""
    if sites < 1:
        raise ValueError(f"{name}: a filler takes at least one site, not {sites}")
    drawing = Drawing(name, sites * template.SITE_WIDTH)
    drawing.template()
    return drawing
