# ============================================================================
# tap_bias.py   well taps and MOS decoupling of the T track
# ============================================================================

from udtally import template
from udtally.geometry import Drawing, device_width, mos, mos_length
from udtally.rules import rule, snap

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Both devices are inverted by T. The NMOS has its gate on T over a VSS
# channel, and the PMOS has its gate on VSS under a T channel with the NWell
# left on VDD. A 2 um gate carries more capacitance per area than the 1 um of
# the kit's decaps. The kit's MOS models are quasi-static, so no bench sees the
# channel resistance, and a longer gate would slow the response to the tail
# charge unseen.
FINGERS      = 6
LENGTH       = 2.0

GATE_BAR     = rule("Gat.c") + rule("Cnt.a") + 2 * rule("Cnt.d")      # finger end cap and contact bar
VIA_HALF     = (rule("V1.a") + 2 * rule("V1.c1")) / 2                  # Metal1 pad of a Via1, across

# The NMOS gate bar lies above its Activ and keeps Gat.b from the ends of
# the PMOS fingers. The PMOS gate strip and its Via1 pads keep M1.e from the
# VDD rail.
NMOS_BOTTOM  = template.NMOS_BOTTOM
NMOS_TOP     = snap(min(template.NMOS_TOP, template.PMOS_BOTTOM - rule("Gat.c") - rule("Gat.b") - GATE_BAR))
PMOS_BOTTOM  = template.PMOS_BOTTOM
PMOS_TOP     = snap(min(template.PMOS_TOP, template.VDD_Y - template.RAIL_WIDTH / 2 - rule("M1.e")
                        - VIA_HALF - (GATE_BAR - rule("Cnt.d") - rule("Cnt.a") / 2)))

NMOS_FINGER  = snap(NMOS_TOP - NMOS_BOTTOM)
PMOS_FINGER  = snap(PMOS_TOP - PMOS_BOTTOM)

# The LEF class stays CORE, unlike the kit's decaps, because
# OpenROAD-flow-scripts leave CORE SPACER masters out of the final Verilog
# netlist and LVS of a routed block must find these devices.

PINS = {
    "T":   ("INOUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def gate_area():
    """Drawn gate area of the NMOS and of the PMOS in um2."""
    return FINGERS * NMOS_FINGER * LENGTH, FINGERS * PMOS_FINGER * LENGTH


def build():
    device = mos_length(LENGTH, FINGERS)
    drawing = Drawing("tap_bias", device_width(device))
    drawing.template()
    left = snap((drawing.width - device) / 2)

    # both gate bars above their Activ
    nmos = mos(drawing, left, NMOS_BOTTOM, NMOS_FINGER, LENGTH, FINGERS, gate_below=False)
    pmos = mos(drawing, left, PMOS_BOTTOM, PMOS_FINGER, LENGTH, FINGERS, gate_below=False)

    # NMOS source and drain down to VSS
    column_half = max(rule("Cnt.a"), rule("V1.a") + 2 * rule("V1.c")) / 2
    for x in nmos.columns:
        drawing.rect("Metal1", x - column_half, template.VSS_Y, x + column_half, nmos.column_top)

    # T band over the NMOS gate strip and the PMOS columns
    drawing.rect("Metal1", pmos.columns[0] - column_half, nmos.gate.y0,
                 pmos.columns[-1] + column_half, pmos.column_bottom)
    for x in pmos.columns:
        drawing.via("Via1", x, template.T_TRACK_Y, "x", "y")
        drawing.via("Via2", x, template.T_TRACK_Y, "y", "x")

    # PMOS gate down to the VSS rail on Metal2, one strap per finger. The foot
    # via sits above the rail centre, so that the Metal2 keeps Mn.b from the
    # straps of a row flipped about the shared rail.
    strap_half = (rule("V1.a") + 2 * rule("Vn.c")) / 2
    strap_top = snap((pmos.gate.y0 + pmos.gate.y1) / 2)
    strap_foot = snap(template.VSS_Y + rule("Mn.b") / 2 + (rule("V1.a") + 2 * rule("Vn.c1")) / 2)
    for index in range(FINGERS):
        x = snap((pmos.columns[index] + pmos.columns[index + 1]) / 2)
        drawing.via("Via1", x, strap_top, "x", "y")
        drawing.via("Via1", x, strap_foot, "x", "x")
        drawing.rect("Metal2", x - strap_half, strap_foot, x + strap_half, strap_top)
    return drawing
