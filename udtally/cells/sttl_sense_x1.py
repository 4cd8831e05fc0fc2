# ============================================================================
# sttl_sense_x1.py   STTL sense gate, clocked comparator with latch
# ============================================================================

import math
from dataclasses import dataclass, field

from udtally import template
from udtally.geometry import Drawing, centred_cuts, track_width
from udtally.rules import rule, snap

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# sizes as in the schematic
LENGTH         = 0.50
SHORT_LENGTH   = 0.13
FINGER         = 1.00
INVERTER_NMOS  = 0.80
INVERTER_PMOS  = 1.20

INPUT_FINGERS  = 8
LOAD_FINGERS   = 4
MIRROR_FINGERS = 8

# common-centroid finger order, P for XMI1 (PHI) and T for XMI2 (TH)
INPUT_ORDER    = "PPTTTTPPPPTTTTPP"

PINS = {
    "PHI": ("INPUT",  "SIGNAL"),
    "TH":  ("INPUT",  "SIGNAL"),
    "E":   ("INPUT",  "SIGNAL"),
    "E_B": ("INPUT",  "SIGNAL"),
    "Q":   ("OUTPUT", "SIGNAL"),
    "Q_B": ("OUTPUT", "SIGNAL"),
    "S":   ("INOUT",  "SIGNAL"),
    "T":   ("INOUT",  "SIGNAL"),
    "VDD": ("INOUT",  "POWER"),
    "VSS": ("INOUT",  "GROUND"),
}

# inner net labels
LABELS = ("A", "B", "DP", "DT")


@dataclass
class Sizes:
    length:        float = LENGTH
    short_length:  float = SHORT_LENGTH
    finger:        float = FINGER
    inverter_nmos: float = INVERTER_NMOS
    inverter_pmos: float = INVERTER_PMOS
    input_order:   str   = INPUT_ORDER


@dataclass
class Gate:
    device: str
    net: str
    length: float
    width: float
    row: str          # contact row: low, high, middle or pmos


@dataclass
class Island:
    first: int                    # vertical track of the first diffusion
    nets: list                    # net of every diffusion, left to right
    gates: list = field(default_factory=list)
    pmos: bool = False

    def column(self, index):
        return self.first + 2 * index

    def gate_track(self, index):
        return self.first + 2 * index + 1

    @property
    def last(self):
        return self.column(len(self.nets) - 1)


# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------

def input_island(first, sizes):
    """Input pair between a dummy gate and the tail, sources shared.

    The dummy has its gate, source and drain on S, so that LVS drops it as a
    shorted device, and the outer fingers at both ends see the same poly pitch
    and a continuous diffusion.
    """
    order = sizes.input_order
    pairs = [order[index:index + 2] for index in range(0, len(order), 2)]
    if any(len(pair) != 2 or pair[0] != pair[1] or pair[0] not in "PT" for pair in pairs):
        raise ValueError(f"input order {order!r} must be pairs PP and TT that share a drain")
    if order.count("P") != INPUT_FINGERS or order.count("T") != INPUT_FINGERS:
        raise ValueError(f"input order {order!r} must hold {INPUT_FINGERS} fingers of each input")
    long = sizes.length, sizes.finger
    nets = ["S", "S"]
    gates = [Gate("dummy", "S", *long, "low")]
    for pair in pairs:
        device, gate, drain, row = ("XMI1", "PHI", "DP", "low") if pair[0] == "P" else ("XMI2", "TH", "DT", "high")
        nets += [drain, "S"]
        gates += [Gate(device, gate, *long, row), Gate(device, gate, *long, row)]
    nets.append("VSS")
    gates.append(Gate("XMT", "E_B", *long, "high"))
    return Island(first, nets, gates)


def plan(sizes):
    """NMOS and PMOS islands; returns them with the centre column of the input pair.

    The cross-coupled pair is split into two islands beside the input pair, with
    XMX1 outside and XMX2 inside on both sides (A B B A). Both hold devices share
    one island, so that E stays local.
    """
    long = sizes.length, sizes.finger
    short = sizes.short_length
    nmos = [Island(1, ["Q_B", "VSS"], [Gate("XMNA", "A", short, sizes.inverter_nmos, "middle")])]
    nmos.append(Island(nmos[-1].last + 2, ["A", "VSS", "B"], [Gate("XMX1", "B", *long, "high"),
                                                              Gate("XMX2", "A", *long, "high")]))
    nmos.append(input_island(nmos[-1].last + 2, sizes))
    nmos.append(Island(nmos[-1].last + 2, ["B", "VSS", "A"], [Gate("XMX2", "A", *long, "high"),
                                                              Gate("XMX1", "B", *long, "high")]))
    nmos.append(Island(nmos[-1].last + 2, ["A", "VSS", "B"], [Gate("XMH1", "E", short, sizes.finger, "high"),
                                                              Gate("XMH2", "E", short, sizes.finger, "high")]))
    nmos.append(Island(nmos[-1].last + 2, ["VSS", "Q"], [Gate("XMNB", "B", short, sizes.inverter_nmos, "middle")]))
    centre = nmos[2].column(len(sizes.input_order) // 2 + 1)

    # loads and mirrors about the centre
    nets, gates = ["VDD"], []
    for device, gate, drain, fingers in (("XMM1", "DP", "A", MIRROR_FINGERS), ("XMD1", "DP", "DP", LOAD_FINGERS),
                                         ("XMD2", "DT", "DT", LOAD_FINGERS), ("XMM2", "DT", "B", MIRROR_FINGERS)):
        for _ in range(fingers // 2):
            nets += [drain, "VDD"]
            gates += [Gate(device, gate, *long, "pmos"), Gate(device, gate, *long, "pmos")]
    mirror = Island(centre - (len(nets) - 1), nets, gates, pmos=True)
    pmos = [Island(nmos[0].first, ["Q_B", "VDD"], [Gate("XMPA", "A", short, sizes.inverter_pmos, "middle")], True),
            mirror,
            Island(nmos[-1].first, ["VDD", "Q"], [Gate("XMPB", "B", short, sizes.inverter_pmos, "middle")], True)]
    if mirror.first < pmos[0].last + 2 or mirror.last > pmos[2].first - 2:
        raise ValueError("the PMOS loads and mirrors are wider than the NMOS row")
    return nmos, pmos, centre


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

CONTACT   = rule("Cnt.a")
ENDCAP    = rule("M1.c1")
PAD_HALF  = CONTACT / 2 + ENDCAP                       # Metal1 over a gate contact, along x
VIA_HALF  = rule("V1.a") / 2
VIA_SIDE  = VIA_HALF + rule("V1.c")                    # Metal1 beside a Via1
VIA_END   = VIA_HALF + rule("V1.c1")                   # Metal1 and Metal2 beyond a via
WIRE_HALF = VIA_HALF + rule("Vn.c")                    # Metal2 and Metal3 beside a via
RAIL_TOP  = template.RAIL_WIDTH / 2


def column_metal(y0, y1):
    """y extent of the Metal1 over the contacts of a diffusion from y0 to y1."""
    cuts = centred_cuts(y0 + rule("Cnt.c"), y1 - rule("Cnt.c"), CONTACT, rule("Cnt.b"))
    if not cuts:
        raise ValueError(f"a diffusion from {y0} to {y1} um holds no contact")
    return snap(cuts[0] - ENDCAP), snap(cuts[-1] + CONTACT + ENDCAP)


def least_length(area, width):
    grid = rule("grid")
    return snap(math.ceil(area / width / grid - 1e-9) * grid)


def first_track_above(y):
    return template.horizontal_track(math.ceil(y / template.TRACK_PITCH - 1e-9))


def last_track_below(y):
    return template.horizontal_track(math.floor(y / template.TRACK_PITCH + 1e-9))


@dataclass
class Rows:
    low: float          # centre of the low gate contacts (PHI, dummy)
    nmos: float         # bottom of the NMOS Activ
    high: float         # centre of the high gate contacts (TH, tail, cross pair, hold)
    high_pad: tuple     # y extent of a high gate pad
    landing: float      # Metal1 track of the Via1 landings on the high pads
    middle: float       # centre of the inverter gate contacts and their wires
    pmos_strap: float   # centre of the PMOS gate contacts
    pmos_top: float     # top of the PMOS Activ


def rows(sizes):
    """Contact rows and Activ edges; raises ValueError when the fingers do not fit."""
    low_top = RAIL_TOP + rule("M1.e") + CONTACT
    nmos = snap(max(template.NMOS_BOTTOM, low_top + rule("Cnt.e")))
    while column_metal(nmos, nmos + sizes.finger)[0] < low_top + rule("M1.b") - 1e-9:
        nmos = snap(nmos + rule("grid"))
    top = snap(nmos + sizes.finger)
    if top > template.NMOS_TOP:
        raise ValueError(f"NMOS finger of {sizes.finger} um does not fit the NMOS region, which leaves "
                         f"{snap(template.NMOS_TOP - nmos)} um above the PHI contacts")
    if sizes.inverter_nmos > sizes.finger:
        raise ValueError(f"inverter NMOS of {sizes.inverter_nmos} um is wider than the fingers of "
                         f"{sizes.finger} um, whose gate contacts lie just above them")

    # high pads hold a pin landing
    high_bottom = snap(max(top + rule("Cnt.e"), column_metal(nmos, top)[1] + rule("M1.b")))
    landing = first_track_above(high_bottom + VIA_END)
    pad = (high_bottom, snap(max(high_bottom + least_length(rule("M1.d"), 2 * PAD_HALF), landing + VIA_END)))
    middle = snap(pad[1] + rule("M1.b") + VIA_SIDE)

    pmos_top = template.PMOS_TOP
    bottom = snap(pmos_top - sizes.finger)
    strap_top = snap(min(bottom - rule("Cnt.e"), column_metal(bottom, pmos_top)[0] - rule("M1.b")))
    clear = middle + VIA_SIDE + rule("M1.b")
    if bottom < template.PMOS_BOTTOM or strap_top - CONTACT < clear - 1e-9:
        raise ValueError(f"fingers of {sizes.finger} um leave no room for the inverter gate wires "
                         f"between the NMOS and PMOS gate contacts")
    inverter_bottom = snap(pmos_top - sizes.inverter_pmos)
    if inverter_bottom < template.PMOS_BOTTOM or column_metal(inverter_bottom, pmos_top)[0] < clear - 1e-9:
        raise ValueError(f"inverter PMOS of {sizes.inverter_pmos} um does not fit the PMOS region")
    return Rows(snap(low_top - CONTACT / 2), nmos, snap(high_bottom + CONTACT / 2), pad, landing, middle,
                snap(strap_top - CONTACT / 2), pmos_top)


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

def x_of(track):
    return template.vertical_track(track)


def box_of(box):
    return box.x0, box.y0, box.x1, box.y1


class Sense:
    """The sense gate being drawn, with the columns and fingers it placed."""

    def __init__(self, name, sizes):
        self.nmos, self.pmos, self.centre = plan(sizes)
        self.rows = rows(sizes)
        self.drawing = Drawing(name, track_width(self.nmos[-1].last))
        self.drawing.fingers = []
        self.columns = {}       # (track, pmos): (net, Metal1 box over the diffusion contacts)
        self.contacts = set()   # (track, row) of every gate contact

    def rect(self, *args, **options):
        return self.drawing.rect(*args, **options)

    def activ_span(self, island, width):
        if island.pmos:
            return snap(self.rows.pmos_top - width), self.rows.pmos_top
        return self.rows.nmos, snap(self.rows.nmos + width)

    def island(self, island):
        end = CONTACT / 2 + rule("Cnt.c")
        for index, gate in enumerate(island.gates):
            y0, y1 = self.activ_span(island, gate.width)
            self.rect("Activ", x_of(island.column(index)) - end, y0, x_of(island.column(index + 1)) + end, y1)
            self.gate(island, index, gate)
        for index, net in enumerate(island.nets):
            beside = [gate.width for position, gate in enumerate(island.gates) if position in (index - 1, index)]
            y0, y1 = self.activ_span(island, max(beside))
            x = x_of(island.column(index))
            self.drawing.cuts("Cont", x - CONTACT / 2, y0 + rule("Cnt.c"), x + CONTACT / 2, y1 - rule("Cnt.c"))
            low, high = column_metal(y0, y1)
            box = self.rect("Metal1", x - VIA_SIDE, low, x + VIA_SIDE, high)
            self.columns[(island.column(index), island.pmos)] = (net, box)

    def gate(self, island, index, gate):
        track = island.gate_track(index)
        x = x_of(track)
        y0, y1 = self.activ_span(island, gate.width)
        contact_y = {"low": self.rows.low, "high": self.rows.high, "middle": self.rows.middle,
                     "pmos": self.rows.pmos_strap}[gate.row]
        reach = CONTACT / 2 + rule("Cnt.d")
        bottom = min(y0 - rule("Gat.c"), contact_y - reach)
        top = max(y1 + rule("Gat.c"), contact_y + reach)
        self.rect("GatPoly", x - gate.length / 2, bottom, x + gate.length / 2, top)
        if gate.length < 2 * reach:
            self.rect("GatPoly", x - reach, contact_y - reach, x + reach, contact_y + reach)
        self.drawing.fingers.append((gate.device, gate.net, x, y0, y1))
        if (track, gate.row) not in self.contacts:
            self.rect("Cont", x - CONTACT / 2, contact_y - CONTACT / 2, x + CONTACT / 2, contact_y + CONTACT / 2)
            self.contacts.add((track, gate.row))

    def column(self, track, pmos=False):
        return self.columns[(track, pmos)][1]

    def tracks_of(self, island, net):
        return [island.column(index) for index, name in enumerate(island.nets) if name == net]

    def gates_of(self, island, net):
        return [island.gate_track(index) for index, gate in enumerate(island.gates) if gate.net == net]

    def via(self, cut, track, y):
        x = x_of(track)
        self.rect(cut, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def metal2(self, track, y0, y1):
        """A vertical Metal2 wire over the via centres from y0 to y1, long enough for Mn.d."""
        y0, y1 = sorted((y0, y1))
        low, high = y0 - VIA_END, y1 + VIA_END
        least = least_length(rule("Mn.d"), 2 * WIRE_HALF)
        if high - low < least:
            middle = (low + high) / 2
            low, high = middle - least / 2, middle + least / 2
        x = x_of(track)
        self.rect("Metal2", x - WIRE_HALF, low, x + WIRE_HALF, high)

    def top_metal2(self, track, y0, y1):
        """Metal2 up to a via at y1 near the cell top, its pad long along x to keep Mn.b to the row above."""
        x = x_of(track)
        self.rect("Metal2", x - WIRE_HALF, y0, x + WIRE_HALF, y1 + WIRE_HALF)
        self.rect("Metal2", x - VIA_END, y1 - WIRE_HALF, x + VIA_END, y1 + WIRE_HALF)

    def metal3(self, y, first, last):
        """A horizontal Metal3 wire over the via centres on two tracks."""
        self.rect("Metal3", x_of(first) - VIA_END, y - WIRE_HALF, x_of(last) + VIA_END, y + WIRE_HALF)

    def gate_pad(self, track, y0, y1):
        x = x_of(track)
        return self.rect("Metal1", x - PAD_HALF, y0, x + PAD_HALF, y1)

    def gate_strap(self, tracks, y):
        return self.rect("Metal1", x_of(min(tracks)) - PAD_HALF, y - CONTACT / 2,
                         x_of(max(tracks)) + PAD_HALF, y + CONTACT / 2)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def draw(name="sttl_sense_x1", sizes=None):
    """The sense gate on the row template; raises ValueError when a size cannot be drawn."""
    sense = Sense(name, sizes or Sizes())
    drawing, rows, centre = sense.drawing, sense.rows, sense.centre
    inverter_a, cross_left, inputs, cross_right, hold, inverter_b = sense.nmos
    mirror = sense.pmos[1]
    pitch = template.TRACK_PITCH
    drawing.template()

    for island in sense.nmos + sense.pmos:
        sense.island(island)
    nmos_middle = snap((sense.column(inputs.first).y0 + sense.column(inputs.first).y1) / 2)
    pmos_column = sense.column(mirror.first, True)
    pmos_middle = snap((pmos_column.y0 + pmos_column.y1) / 2)

    # supplies
    for net, box in sense.columns.values():
        if net == "VSS":
            drawing.rect("Metal1", box.x0, template.VSS_Y, box.x1, box.y1)
        elif net == "VDD":
            drawing.rect("Metal1", box.x0, box.y0, box.x1, template.VDD_Y)

    # ------------------------------------------------------------------------
    # Input pair
    # ------------------------------------------------------------------------

    # dummy gate on S
    dummy = sense.gates_of(inputs, "S")[0]
    outer, inner = sense.column(dummy - 1), sense.column(dummy + 1)
    drawing.rect("Metal1", outer.x0, rows.low - CONTACT / 2, inner.x1, rows.low + CONTACT / 2)
    for box in (outer, inner):
        drawing.rect("Metal1", box.x0, rows.low - CONTACT / 2, box.x1, box.y1)

    # PHI and TH straps of equal length
    fingers = sense.gates_of(inputs, "PHI") + sense.gates_of(inputs, "TH")
    phi_strap = sense.gate_strap(fingers, rows.low)
    th_strap = sense.gate_strap(fingers, rows.high)
    phi_pin = min(sense.gates_of(inputs, "PHI"), key=lambda track: abs(track - centre))
    drawing.pin("Metal1", "PHI", x_of(phi_pin) - PAD_HALF, phi_strap.y0,
                x_of(phi_pin) + PAD_HALF, first_track_above(phi_strap.y1 + VIA_END) + VIA_END)
    th_pin = min(sense.gates_of(inputs, "TH"), key=lambda track: abs(track - centre))
    drawing.pin("Metal1", "TH", x_of(th_pin) - PAD_HALF, last_track_below(th_strap.y0 - VIA_END) - VIA_END,
                x_of(th_pin) + PAD_HALF, th_strap.y1)

    # The VDD strip above the TH strap stands at the distance of the VSS rail
    # below the PHI strap, so that both inputs carry the same wiring capacitance.
    strip = drawing.rect("Metal1", th_strap.x0, th_strap.y1 + rule("M1.e"),
                         th_strap.x1, th_strap.y1 + rule("M1.e") + template.RAIL_WIDTH)
    strip_y = snap((strip.y0 + strip.y1) / 2)

    # Common source, DP and DT on Metal3 over the input pair, centred between
    # the T track and a VSS line of the same width at the cell bottom, so that
    # DP and DT see the same neighbours.
    half_track = template.T_TRACK_WIDTH / 2
    floor_y = snap(rule("Mn.b") / 2 + half_track)
    middle_y = snap((floor_y + template.T_TRACK_Y) / 2)
    lines = {"DP": snap(middle_y - pitch), "S": middle_y, "DT": snap(middle_y + pitch)}
    if lines["DT"] + WIRE_HALF + rule("Mn.b") > template.T_TRACK_Y - half_track + 1e-9:
        raise ValueError(f"{name}: no room for the DP, S and DT lines below the T track")
    for index, net in enumerate(inputs.nets):
        if net in lines and inputs.column(index) != dummy - 1:
            track = inputs.column(index)
            sense.via("Via1", track, nmos_middle)
            sense.metal2(track, nmos_middle, lines[net])
            sense.via("Via2", track, lines[net])
    drains = sense.tracks_of(inputs, "DP") + sense.tracks_of(inputs, "DT")
    for net in ("DP", "DT"):
        sense.metal3(lines[net], min(drains), max(drains))
    sources = [track for track in sense.tracks_of(inputs, "S") if track != dummy - 1]
    sense.metal3(lines["S"], min(sources), max(sources))

    # The VSS line is tied on the tail source column, well above the rail,
    # because vias at the rail would meet those of the row below.
    tail_source = sense.tracks_of(inputs, "VSS")[0]
    drawing.rect("Metal3", x_of(min(drains) - 1) - VIA_END, floor_y - half_track,
                 x_of(tail_source) + VIA_END, floor_y + half_track)
    column = sense.column(tail_source)
    sense.via("Via1", tail_source, snap(column.y0 + VIA_END))
    sense.metal2(tail_source, floor_y, snap(column.y0 + VIA_END))
    sense.via("Via2", tail_source, floor_y)

    drawing.pin("Metal1", "S", *box_of(sense.column(centre)))

    # ------------------------------------------------------------------------
    # Loads and mirrors
    # ------------------------------------------------------------------------

    for net in ("DP", "DT"):
        sense.gate_strap(sense.gates_of(mirror, net), rows.pmos_strap)
        for track in sense.tracks_of(mirror, net):
            box = sense.column(track, True)
            drawing.rect("Metal1", box.x0, rows.pmos_strap - CONTACT / 2, box.x1, box.y0)

    # DP and DT risers
    for net, side in (("DP", -1), ("DT", 1)):
        track = centre + 3 * side
        x = x_of(track)
        drawing.rect("Metal1", x - VIA_END, rows.pmos_strap - VIA_SIDE, x + VIA_END, rows.pmos_strap + VIA_SIDE)
        sense.via("Via1", track, rows.pmos_strap)
        sense.metal2(track, lines[net], rows.pmos_strap)
        sense.via("Via2", track, lines[net])

    # ------------------------------------------------------------------------
    # A and B on Metal3 over the PMOS row
    # ------------------------------------------------------------------------

    # Five lines about the middle of the PMOS columns, A and B each between two
    # VDD shields, so that both see the same neighbours and not each other. The
    # top shield keeps half a Metal3 space from the cell top for the row above.
    room = (template.HEIGHT - rule("Mn.b") / 2 - WIRE_HALF - pmos_middle) / 2
    spacing = min(pitch, math.floor(room / rule("grid") + 1e-9) * rule("grid"))
    if spacing < 2 * WIRE_HALF + rule("Mn.b") - 1e-9:
        raise ValueError(f"{name}: no room for the A and B lines and their shields over the PMOS row")
    shields = [snap(pmos_middle + step * spacing) for step in (-2, 0, 2)]
    line = {"A": snap(pmos_middle - spacing), "B": snap(pmos_middle + spacing)}
    top = line["B"]
    for net in ("A", "B"):
        for track in sense.tracks_of(mirror, net):
            box = sense.column(track, True)
            landing = min(max(line[net], box.y0 + VIA_END), box.y1 - VIA_END)
            sense.via("Via1", track, landing)
            sense.metal2(track, landing, line[net])
            sense.via("Via2", track, line[net])

    # Every riser runs up to the B line, so that A and B carry equal Metal2.
    risers = {"A": [], "B": []}

    def riser(track, start, net):
        sense.via("Via1", track, start)
        sense.metal2(track, start, top)
        sense.via("Via2", track, line[net])
        risers[net].append(track)

    pads = {}
    for island in (cross_left, cross_right, hold):
        for index, net in enumerate(island.nets):
            if net in line:
                riser(island.column(index), nmos_middle, net)
        for index, gate in enumerate(island.gates):
            track = island.gate_track(index)
            pads[gate.net] = sense.gate_pad(track, *rows.high_pad)
            if gate.net in line:
                riser(track, rows.landing, gate.net)

    # hold gates and tail
    sense.gate_strap(sense.gates_of(hold, "E"), rows.high)
    drawing.pin("Metal1", "E", *box_of(pads["E"]))
    tail = sense.gates_of(inputs, "E_B")[0]
    drawing.pin("Metal1", "E_B", *box_of(sense.gate_pad(tail, *rows.high_pad)))

    # output inverters
    for island, output in ((inverter_a, "Q_B"), (inverter_b, "Q")):
        gate = island.gates[0]
        track = island.gate_track(0)
        riser_track = min(risers[gate.net], key=lambda other: abs(other - track))
        side = 1 if riser_track > track else -1
        drawing.rect("Metal1", x_of(track) - side * PAD_HALF, rows.middle - VIA_SIDE,
                     x_of(riser_track) + side * VIA_END, rows.middle + VIA_SIDE)
        sense.via("Via1", riser_track, rows.middle)
        column = sense.tracks_of(island, output)[0]
        low, high = sense.column(column), sense.column(column, True)
        drawing.pin("Metal1", output, low.x0, low.y0, high.x1, high.y1)

    # A and B lines
    ends = risers["A"] + risers["B"] + sense.tracks_of(mirror, "A") + sense.tracks_of(mirror, "B")
    for y in line.values():
        sense.metal3(y, min(ends), max(ends))

    # VDD shields and their ties
    supplies = [track for track in sense.tracks_of(mirror, "VDD")
                if track not in ends and strip.x0 < x_of(track) < strip.x1]
    ties = [supplies[0], min(supplies, key=lambda track: abs(track - centre)), supplies[-1]]
    for track in ties:
        sense.via("Via1", track, strip_y)
        sense.via("Via1", track, shields[1])
        sense.metal2(track, strip_y, shields[1])
        sense.top_metal2(track, shields[1], shields[-1])
        for y in shields:
            sense.via("Via2", track, y)
    for y in shields:
        sense.metal3(y, min(ends + ties), max(ends + ties))

    # inner net names
    for net in LABELS:
        box = sense.column(sense.tracks_of(mirror, net)[0], True)
        drawing.label("Metal1", net, *box.centre)
    return drawing


def centroids(drawing):
    """Mean x of the fingers of every device."""
    placed = {}
    for device, _, x, _, _ in drawing.fingers:
        placed.setdefault(device, []).append(x)
    return {device: sum(xs) / len(xs) for device, xs in placed.items()}


def build():
    return draw()
