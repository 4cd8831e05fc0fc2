# ============================================================================
# nand_inverter.py   NAND with an inverter on its output, shared drawing
# ============================================================================

import math

from udtally import template
from udtally.geometry import Drawing, diffusion, poly_gate, track_width
from udtally.rules import rule, snap

# Diffusions sit on odd vertical tracks and gates on even ones, so every pin
# lies on a Metal2 track. The inverter's gate contact sits low in the gap
# between the devices, on the NAND output wire, and the input contacts sit
# higher, on the Metal1 track at y = 2.52.
INVERTER_CONTACT_Y = template.horizontal_track(5)
INPUT_CONTACT_Y    = template.horizontal_track(6)


def draw(name, inputs, nand_output, inverter_output, nmos_width, pmos_width, length):
    """NAND of the inputs on nand_output, inverted on inverter_output.

    The first input is nearest VSS in the NMOS stack.
    """
    count = len(inputs)
    last = 3 + 2 * count
    drawing = Drawing(name, track_width(last))
    drawing.template()

    # input pads clear the NAND output wire and hold a Via1 on the track
    half_via = rule("V1.a") / 2 + rule("V1.c1")
    pad_y0 = snap(INVERTER_CONTACT_Y + rule("Cnt.a") / 2 + rule("M1.b"))

    def pad_height(contact):
        least = math.ceil(rule("M1.d") / (contact.x1 - contact.x0) / rule("grid")) * rule("grid")
        return snap(max(least, INPUT_CONTACT_Y + half_via - pad_y0))

    # devices
    nmos_y = template.NMOS_BOTTOM
    pmos_y = snap(template.PMOS_TOP - pmos_width)
    if nmos_y + nmos_width > template.NMOS_TOP or pmos_y < template.PMOS_BOTTOM:
        raise ValueError(f"{name}: devices of {nmos_width} and {pmos_width} um do not fit the row")
    nmos_nets = [inverter_output, "VSS"] + [None] * (count - 1) + [nand_output]
    pmos_nets = [inverter_output] + ["VDD" if index % 2 == 0 else nand_output for index in range(count + 1)]
    nmos = diffusion(drawing, 1, nmos_nets, nmos_y, nmos_width)
    pmos = diffusion(drawing, 1, pmos_nets, pmos_y, pmos_width)

    gate_y0 = nmos_y - rule("Gat.c")
    gate_y1 = pmos_y + pmos_width + rule("Gat.c")
    inverter_gate = poly_gate(drawing, 2, gate_y0, gate_y1, length, INVERTER_CONTACT_Y)
    for index, net in enumerate(inputs):
        contact = poly_gate(drawing, 4 + 2 * index, gate_y0, gate_y1, length, INPUT_CONTACT_Y)
        drawing.pin("Metal1", net, contact.x0, pad_y0, contact.x1, pad_y0 + pad_height(contact))

    # supplies
    for index, column in nmos.items():
        if nmos_nets[index] == "VSS":
            drawing.rect("Metal1", column.x0, template.VSS_Y, column.x1, column.y1)
    for index, column in pmos.items():
        if pmos_nets[index] == "VDD":
            drawing.rect("Metal1", column.x0, column.y0, column.x1, template.VDD_Y)

    # inverter output
    drawing.pin("Metal1", inverter_output, nmos[0].x0, nmos[0].y0, pmos[0].x1, pmos[0].y1)

    # NAND output wire in the gap, with the drains brought to it
    wire = drawing.pin("Metal1", nand_output, inverter_gate.x0, inverter_gate.y0,
                       nmos[count + 1].x1, inverter_gate.y1)
    drawing.rect("Metal1", nmos[count + 1].x0, nmos[count + 1].y0, nmos[count + 1].x1, wire.y1)
    for index, column in pmos.items():
        if pmos_nets[index] == nand_output:
            drawing.rect("Metal1", column.x0, wire.y0, column.x1, column.y1)
    return drawing
