# ============================================================================
# fn_reset.py   floating-node reset switch, CMOS transmission gate
# ============================================================================

import math

from udtally import template
from udtally.geometry import Drawing, mos, mos_length
from udtally.rules import rule, snap

# The PMOS carries the switch near T = 0.75 VDD, where the NMOS is almost off;
# 18 um keeps the on-resistance under 1 kOhm at ss, 125 C.
FINGERS      = 12
LENGTH       = 0.13
NMOS_FINGER  = 0.34
PMOS_FINGER  = 1.50

N_STRAP_Y    = template.horizontal_track(9)
VIA_Y_PMOS   = N_STRAP_Y

PINS = {
    "N":   ("INOUT", "SIGNAL"),
    "T":   ("INOUT", "SIGNAL"),
    "R":   ("INPUT", "SIGNAL"),
    "R_B": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def build():
    device = mos_length(LENGTH, FINGERS)
    least = device + 2 * template.ACTIVE_MARGIN
    width = snap(math.ceil(least / template.SITE_WIDTH - 1e-9) * template.SITE_WIDTH)
    drawing = Drawing("fn_reset", width)
    drawing.template()
    left = snap((width - device) / 2)

    # both devices with their gate bars below; the NMOS gate strip keeps M1.e from the VSS rail
    strip_below_active = rule("Gat.c") + rule("Cnt.a") + rule("Cnt.d") + rule("M1.c1")
    nmos_y = snap(max(template.NMOS_BOTTOM, template.RAIL_WIDTH / 2 + rule("M1.e") + strip_below_active))
    nmos = mos(drawing, left, nmos_y, NMOS_FINGER, LENGTH, FINGERS)
    pmos_y = template.PMOS_BOTTOM + snap(template.PMOS_TOP - template.PMOS_BOTTOM - PMOS_FINGER)
    pmos = mos(drawing, left, pmos_y, PMOS_FINGER, LENGTH, FINGERS)

    # gate pins
    drawing.pin("Metal1", "R", nmos.gate.x0, nmos.gate.y0, nmos.gate.x1, nmos.gate.y1)
    drawing.pin("Metal1", "R_B", pmos.gate.x0, pmos.gate.y0, pmos.gate.x1, pmos.gate.y1)

    # source and drain columns joined on Metal2, T on even columns, N on odd
    nmos_via = snap((nmos.column_bottom + nmos.column_top) / 2)
    column_half = (rule("Vn.a") + 2 * rule("Vn.c")) / 2
    for index, x in enumerate(nmos.columns):
        drawing.via("Via1", x, nmos_via, "y", "y")
        drawing.via("Via1", x, VIA_Y_PMOS, "y", "y")
        drawing.rect("Metal2", x - column_half, nmos_via, x + column_half, VIA_Y_PMOS)
        if index % 2:
            drawing.via("Via2", x, N_STRAP_Y, "y", "x")
        else:
            drawing.via("Via2", x, template.T_TRACK_Y, "y", "x")

    # N strap on Metal3
    odd = nmos.columns[1::2]
    half = template.T_TRACK_WIDTH / 2
    drawing.pin("Metal3", "N", odd[0] - column_half, N_STRAP_Y - half, odd[-1] + column_half, N_STRAP_Y + half)
    return drawing
