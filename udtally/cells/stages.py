# ============================================================================
# stages.py   gate stages in a row, with input buses on Metal3
# ============================================================================

import math
from dataclasses import dataclass, field

from udtally import template
from udtally.geometry import CUTS, ENCLOSURE, MIN_WIDTH, Drawing, diffusion, poly_gate, track_width
from udtally.rules import rule, snap

# Gates with a cell input take their contact on the Metal1 track at
# y = 2.52, and a Metal2 stub from there up to the input's Metal3 bus above
# the T track. A gate driven by the stage before it takes its contact lower,
# on that stage's output wire in the gap between the devices.
INNER_CONTACT_Y = template.horizontal_track(5)
INPUT_CONTACT_Y = template.horizontal_track(6)
BUS_Y           = [template.horizontal_track(index) for index in (8, 9, 10)]

# Metal2 jumpers over the devices: an output from its NMOS to its PMOS
# diffusion, an inner node of the PMOS network high, one of the NMOS
# network low.
JUMPER_Y        = 3.50
PMOS_NODE_Y     = 4.30
NMOS_NODE_Y     = 0.80
NMOS_VIA_Y      = 1.05


def via(drawing, cut, x, y, lower_long, upper_long):
    """One cut with the least enclosure on each metal, its endcaps along the named axis.

    The pads carry no area of their own, because each lies on a wire.
    """
    size = rule(CUTS[cut][0])
    half = size / 2
    drawing.rect(cut, x - half, y - half, x + half, y + half)
    lower, upper = CUTS[cut][2], CUTS[cut][3]
    sides = {"Via1": ("V1.c", "Mn.c"), "Via2": ("Vn.c", "Mn.c")}[cut]
    for metal, side, long in ((lower, sides[0], lower_long), (upper, sides[1], upper_long)):
        endcap = half + rule(ENCLOSURE[cut][0 if metal == lower else 1])
        across = max(half + rule(side), rule(MIN_WIDTH[metal]) / 2)
        reach_x, reach_y = (endcap, across) if long == "x" else (across, endcap)
        drawing.rect(metal, x - reach_x, y - reach_y, x + reach_x, y + reach_y)


@dataclass
class Stage:
    """One complementary gate: a net per gate, per NMOS and per PMOS diffusion, left to right.

    inner names the gate net that the stage before drives on its wire.
    jumper names the output whose NMOS and PMOS diffusions lie on different
    tracks and are joined on Metal2; wire names the output joined on the
    Metal1 wire in the gap, which also reaches the next stage's inner gate.
    bar names the output whose NMOS and PMOS diffusions share a track.
    """
    gates: list
    nmos: list
    pmos: list
    inner: str = None
    wire: str = None
    jumper: str = None
    bar: str = None
    nodes: dict = field(default_factory=dict)      # inner node: "nmos" or "pmos"


def last_track(stages):
    first = 1
    for stage in stages:
        first += 2 * len(stage.gates) + 2
    return first - 2


def draw(name, stages, inputs, outputs, nmos_width, pmos_width, length):
    if len(inputs) > len(BUS_Y):
        raise ValueError(f"{name}: {len(inputs)} inputs on {len(BUS_Y)} buses")
    drawing = Drawing(name, track_width(last_track(stages)))
    drawing.template()

    nmos_y = template.NMOS_BOTTOM
    pmos_y = snap(template.PMOS_TOP - pmos_width)
    if nmos_y + nmos_width > template.NMOS_TOP or pmos_y < template.PMOS_BOTTOM:
        raise ValueError(f"{name}: devices of {nmos_width} and {pmos_width} um do not fit the row")
    gate_y0 = nmos_y - rule("Gat.c")
    gate_y1 = pmos_y + pmos_width + rule("Gat.c")
    half_via = rule("V1.a") / 2 + rule("V1.c1")
    pad_y0 = snap(INNER_CONTACT_Y + rule("Cnt.a") / 2 + rule("M1.b"))
    stubs = {net: [] for net in inputs}
    pending = None       # (net, x, wire box) of the wire that the next stage's inner gate takes

    first = 1
    for stage in stages:
        if len(stage.nmos) != len(stage.gates) + 1 or len(stage.pmos) != len(stage.gates) + 1:
            raise ValueError(f"{name}: a stage of {len(stage.gates)} gates needs {len(stage.gates) + 1} diffusions")
        nmos = diffusion(drawing, first, stage.nmos, nmos_y, nmos_width)
        pmos = diffusion(drawing, first, stage.pmos, pmos_y, pmos_width)
        x = lambda index: template.vertical_track(first + 2 * index)  # noqa: E731

        # gates
        inner_contact = None
        for index, net in enumerate(stage.gates):
            track = first + 1 + 2 * index
            if net == stage.inner:
                inner_contact = poly_gate(drawing, track, gate_y0, gate_y1, length, INNER_CONTACT_Y)
                continue
            if net not in stubs:
                raise ValueError(f"{name}: gate net {net} is neither an input nor the stage's inner net")
            contact = poly_gate(drawing, track, gate_y0, gate_y1, length, INPUT_CONTACT_Y)
            least = math.ceil(rule("M1.d") / (contact.x1 - contact.x0) / rule("grid")) * rule("grid")
            height = snap(max(least, INPUT_CONTACT_Y + half_via - pad_y0))
            drawing.pin("Metal1", net, contact.x0, pad_y0, contact.x1, pad_y0 + height)
            stubs[net].append(template.vertical_track(track))

        # the wire of the stage before ends on the inner gate's contact
        if stage.inner is not None:
            if pending is None or pending[0] != stage.inner or inner_contact is None:
                raise ValueError(f"{name}: inner gate {stage.inner} has no wire from the stage before")
            _, start, box = pending
            drawing.rect("Metal1", start, box.y0, inner_contact.x1, box.y1)
        pending = None

        # supplies
        for columns, nets, rail in ((nmos, stage.nmos, "VSS"), (pmos, stage.pmos, "VDD")):
            for index, column in columns.items():
                if nets[index] == rail:
                    y = template.VSS_Y if rail == "VSS" else template.VDD_Y
                    drawing.rect("Metal1", column.x0, min(y, column.y0), column.x1, max(y, column.y1))

        # output on the gap wire, with its drains brought to it
        if stage.wire is not None:
            indices = [index for index, net in enumerate(stage.nmos) if net == stage.wire]
            indices += [index for index, net in enumerate(stage.pmos) if net == stage.wire]
            left = min(x(index) for index in indices) - columns_half(nmos, pmos)
            right = max(x(index) for index in indices) + columns_half(nmos, pmos)
            half = rule("Cnt.a") / 2
            wire_y0, wire_y1 = INNER_CONTACT_Y - half, INNER_CONTACT_Y + half
            labelled = stage.wire in outputs
            shape = drawing.pin if labelled else (lambda layer, net, *box: drawing.rect(layer, *box))
            wire = shape("Metal1", stage.wire, left, wire_y0, right, wire_y1)
            for index, net in enumerate(stage.nmos):
                if net == stage.wire:
                    column = nmos[index]
                    shape("Metal1", net, column.x0, column.y0, column.x1, wire.y1)
            for index, net in enumerate(stage.pmos):
                if net == stage.wire:
                    column = pmos[index]
                    shape("Metal1", net, column.x0, wire.y0, column.x1, column.y1)
            pending = (stage.wire, left, wire)

        # output across tracks on a Metal2 jumper
        if stage.jumper is not None:
            low = [index for index, net in enumerate(stage.nmos) if net == stage.jumper]
            high = [index for index, net in enumerate(stage.pmos) if net == stage.jumper]
            if len(low) != 1 or len(high) != 1:
                raise ValueError(f"{name}: jumper output {stage.jumper} needs one NMOS and one PMOS diffusion")
            (low,), (high,) = low, high
            for column in (nmos[low], pmos[high]):
                drawing.pin("Metal1", stage.jumper, column.x0, column.y0, column.x1, column.y1)
            via(drawing, "Via1", x(low), NMOS_VIA_Y, "y", "y")
            via(drawing, "Via1", x(high), JUMPER_Y, "y", "y")
            width = rule("Mn.a") / 2
            drawing.pin("Metal2", stage.jumper, x(low) - width, NMOS_VIA_Y, x(low) + width, JUMPER_Y + width)
            drawing.rect("Metal2", min(x(low), x(high)) - width, JUMPER_Y - width,
                         max(x(low), x(high)) + width, JUMPER_Y + width)

        # output on one track
        if stage.bar is not None:
            places = [index for index, net in enumerate(stage.nmos) if net == stage.bar]
            if len(places) != 1 or stage.pmos[places[0]] != stage.bar:
                raise ValueError(f"{name}: bar output {stage.bar} needs one NMOS and one PMOS diffusion on a track")
            low, high = nmos[places[0]], pmos[places[0]]
            drawing.pin("Metal1", stage.bar, low.x0, low.y0, high.x1, high.y1)

        # inner nodes of a network on Metal2
        for node, side in stage.nodes.items():
            nets, columns, y = (stage.nmos, nmos, NMOS_NODE_Y) if side == "nmos" else (stage.pmos, pmos, PMOS_NODE_Y)
            places = [index for index, net in enumerate(nets) if net == node]
            if len(places) < 2:
                raise ValueError(f"{name}: inner node {node} has {len(places)} diffusions")
            for index in places:
                via(drawing, "Via1", x(index), y, "y", "x")
            width = rule("Mn.a") / 2
            drawing.rect("Metal2", x(places[0]) - width, y - width, x(places[-1]) + width, y + width)

        first += 2 * len(stage.gates) + 2

    if pending is not None and pending[0] not in outputs:
        raise ValueError(f"{name}: the wire of {pending[0]} reaches no gate")

    # input buses
    width = rule("Mn.a") / 2
    for net, bus_y in zip(inputs, BUS_Y):
        places = stubs[net]
        if not places:
            raise ValueError(f"{name}: input {net} drives no gate")
        for stub in places:
            via(drawing, "Via1", stub, INPUT_CONTACT_Y, "y", "y")
            drawing.pin("Metal2", net, stub - width, INPUT_CONTACT_Y, stub + width, bus_y)
            via(drawing, "Via2", stub, bus_y, "y", "x")
        drawing.pin("Metal3", net, places[0] - width, bus_y - width, places[-1] + width, bus_y + width)
    return drawing


def columns_half(nmos, pmos):
    column = next(iter(nmos.values()), None) or next(iter(pmos.values()))
    return (column.x1 - column.x0) / 2
