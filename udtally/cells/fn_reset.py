# ============================================================================
# fn_reset.py   floating-node reset switch with charge-cancelling dummies
# ============================================================================

from udtally import template
from udtally.geometry import Drawing, device_width, mos, mos_length
from udtally.rules import rule, snap

# Near T = 0.75 VDD an NMOS has no gate drive left, so the switch is a PMOS.
# Its width is the least that the budget study finds to settle the largest
# node of the closure from T +- 0.2 V to 0.1 mV in 1 ns at ss, -40 C. The
# dummies are half the switch, one on each side, shorted and driven by R, so
# that they take back the channel and overlap charge that the switch leaves
# on N and on T when R_B rises.
FINGERS        = 24
DUMMY_FINGERS  = FINGERS // 2
LENGTH         = 0.13
PMOS_FINGER    = 1.50
SWITCH_WIDTH   = FINGERS * PMOS_FINGER
DUMMY_WIDTH    = DUMMY_FINGERS * PMOS_FINGER
ISLAND_GAP     = template.SITE_WIDTH

VIA_Y          = template.horizontal_track(9)
R_Y            = template.horizontal_track(2)
R_B_Y          = template.horizontal_track(4)
STRIP_HEIGHT   = 0.30
DROP_WIDTH     = 0.20

PINS = {
    "N":   ("INOUT", "SIGNAL"),
    "T":   ("INOUT", "SIGNAL"),
    "R":   ("INPUT", "SIGNAL"),
    "R_B": ("INPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}


def strip(drawing, name, y, x0, x1):
    half = STRIP_HEIGHT / 2
    return drawing.pin("Metal1", name, x0, y - half, x1, y + half)


def drop(drawing, gate, y):
    """A Metal1 line from the middle of a gate strap down to a strip at y."""
    x = snap((gate.x0 + gate.x1) / 2)
    drawing.rect("Metal1", x - DROP_WIDTH / 2, y, x + DROP_WIDTH / 2, gate.y1)


def island_lengths(fingers=FINGERS):
    """Activ lengths of the node dummy, the switch and the T dummy."""
    dummy = mos_length(LENGTH, fingers // 2)
    return [dummy, mos_length(LENGTH, fingers), dummy]


def cell_width(fingers=FINGERS):
    return device_width(sum(island_lengths(fingers)) + 2 * ISLAND_GAP)


def build():
    islands = island_lengths()
    width = cell_width()
    drawing = Drawing("fn_reset", width)
    drawing.template()

    # node dummy, switch and T dummy in one PMOS row, gate straps below
    y = snap(template.PMOS_TOP - PMOS_FINGER)
    x = snap((width - sum(islands) - 2 * ISLAND_GAP) / 2)
    devices = []
    for fingers, length in zip((DUMMY_FINGERS, FINGERS, DUMMY_FINGERS), islands):
        devices.append(mos(drawing, x, y, PMOS_FINGER, LENGTH, fingers))
        x = snap(x + length + ISLAND_GAP)
    node_dummy, switch, t_dummy = devices

    # N on the node dummy and the odd switch columns, T on the rest
    node_columns = node_dummy.columns + switch.columns[1::2]
    t_columns = switch.columns[0::2] + t_dummy.columns
    column_half = (rule("Vn.a") + 2 * rule("Vn.c")) / 2
    for x in node_columns:
        drawing.via("Via1", x, VIA_Y, "y", "y")
        drawing.via("Via2", x, VIA_Y, "y", "x")
    for x in t_columns:
        drawing.via("Via1", x, VIA_Y, "y", "y")
        drawing.rect("Metal2", x - column_half, template.T_TRACK_Y, x + column_half, VIA_Y)
        drawing.via("Via2", x, template.T_TRACK_Y, "y", "x")

    # N strap on Metal3
    half = template.T_TRACK_WIDTH / 2
    drawing.pin("Metal3", "N", node_columns[0] - column_half, VIA_Y - half,
                node_columns[-1] + column_half, VIA_Y + half)

    # gate strips on Metal1 tracks below the row
    strip(drawing, "R", R_Y, node_dummy.gate.x0, t_dummy.gate.x1)
    drop(drawing, node_dummy.gate, R_Y)
    drop(drawing, t_dummy.gate, R_Y)
    strip(drawing, "R_B", R_B_Y, switch.gate.x0, switch.gate.x1)
    drop(drawing, switch.gate, R_B_Y)
    return drawing
