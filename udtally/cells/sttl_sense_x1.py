# ============================================================================
# sttl_sense_x1.py   STTL sense gate, clocked comparator with latch
# ============================================================================

import math
from collections import namedtuple
from dataclasses import dataclass, field

from udtally import template
from udtally.geometry import Drawing, centred_cuts, gate_pitch
from udtally.rules import rule, snap

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# sizes as in the schematic
INPUT_LENGTH   = 0.25
TAIL_LENGTH    = 1.00
TAIL_WIDTH     = 0.60
LOAD_LENGTH    = 0.50
CROSS_LENGTH   = 0.30
SHORT_LENGTH   = 0.13
FINGER         = 1.00
INVERTER_NMOS  = 0.80
INVERTER_PMOS  = 1.20

INPUT_FINGERS  = 16
LOAD_FINGERS   = 4
MIRROR_FINGERS = 8

# Common-centroid finger order, P for MI1 (PHI) and T for MI2 (TH). Each
# half mirrors into the other with P and T swapped, so a DP drain and a DT
# drain flank the centre for the two risers, and linear and quadratic
# gradients both cancel.
INPUT_ORDER    = "TTPPPPTTPPTTTTPP" * 2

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

# outputs are nodes of the statetable of the Liberty view
FUNCTIONS = {"Q": "IQ", "Q_B": "IQB"}
SENSE_GATE = True

# inner net labels
LABELS = ("A", "B", "DP", "DT")


@dataclass
class Sizes:
    input_length:  float = INPUT_LENGTH
    tail_length:   float = TAIL_LENGTH
    tail_width:    float = TAIL_WIDTH
    load_length:   float = LOAD_LENGTH
    cross_length:  float = CROSS_LENGTH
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
    row: str                  # contact row: low, high, middle or pmos
    contact: float = None     # x of the contact where it is off the gate centre


@dataclass
class Island:
    columns: list             # x of every diffusion, left to right
    nets: list                # net of every diffusion
    gates: list = field(default_factory=list)
    pmos: bool = False

    def gate_x(self, index):
        return snap((self.columns[index] + self.columns[index + 1]) / 2)

    def columns_of(self, net):
        return [x for x, name in zip(self.columns, self.nets) if name == net]

    def gates_of(self, net):
        return [self.gate_x(index) for index, gate in enumerate(self.gates) if gate.net == net]

    def moved(self, offset):
        return Island([snap(x + offset) for x in self.columns], self.nets,
                      [Gate(gate.device, gate.net, gate.length, gate.width, gate.row,
                            None if gate.contact is None else snap(gate.contact + offset)) for gate in self.gates],
                      self.pmos)


Finger = namedtuple("Finger", "device net x bottom top length")

# ----------------------------------------------------------------------------
# Spacings
# ----------------------------------------------------------------------------

CONTACT   = rule("Cnt.a")
ENDCAP    = rule("M1.c1")
PAD_HALF  = CONTACT / 2 + ENDCAP                       # Metal1 over a gate contact, along x
VIA_HALF  = rule("V1.a") / 2
VIA_SIDE  = VIA_HALF + rule("V1.c")                    # Metal1 beside a Via1
VIA_END   = VIA_HALF + rule("V1.c1")                   # Metal1 and Metal2 beyond a via
WIRE_HALF = VIA_HALF + rule("Vn.c")                    # Metal2 and Metal3 beside a via
RAIL_TOP  = template.RAIL_WIDTH / 2

ACTIV_END   = CONTACT / 2 + rule("Cnt.c")              # Activ beyond a column centre
ISLAND_GAP  = snap(2 * ACTIV_END + rule("Act.b"))      # column to column across an Activ gap
RISER_PITCH = snap(2 * WIRE_HALF + rule("Mn.b"))       # Metal2 risers side by side
PAD_CLEAR   = snap(PAD_HALF + rule("M1.b") + VIA_SIDE)  # gate pad centre to a column centre
WIRE_CLEAR  = snap(VIA_END + rule("M1.b") + VIA_SIDE)   # inverter gate via to its output column


def long_pitch(length):
    """Column pitch of an island whose gates and columns all carry risers."""
    return max(gate_pitch(length), 2 * RISER_PITCH)


def grid_up(x, origin):
    """Least routing-grid x at or above x, where origin is a grid x."""
    return snap(origin + template.SITE_WIDTH * math.ceil((x - origin) / template.SITE_WIDTH - 1e-9))


def grid_down(x, origin):
    return snap(origin + template.SITE_WIDTH * math.floor((x - origin) / template.SITE_WIDTH + 1e-9))


def on_grid(x, origin):
    steps = (x - origin) / template.SITE_WIDTH
    return abs(steps - round(steps)) < 1e-6

# ----------------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------------


@dataclass
class Plan:
    nmos: dict                # islands by role
    pmos: dict
    centre: float             # centre column of the input pair
    pads: dict                # x of the PHI, TH, E_B and S pins
    width: float


def input_pairs(order):
    pairs = [order[index:index + 2] for index in range(0, len(order), 2)]
    if any(len(pair) != 2 or pair[0] != pair[1] or pair[0] not in "PT" for pair in pairs):
        raise ValueError(f"input order {order!r} must be pairs PP and TT that share a drain")
    if order.count("P") != INPUT_FINGERS or order.count("T") != INPUT_FINGERS:
        raise ValueError(f"input order {order!r} must hold {INPUT_FINGERS} fingers of each input")
    return pairs


def input_island(sizes):
    """Input pair between two dummies, centred at x = 0.

    Both dummies have gate, source and drain on S, so that LVS drops them as
    shorted devices, and the outer fingers see the same poly pitch and a
    continuous diffusion as the inner ones.
    """
    pairs = input_pairs(sizes.input_order)
    dummy = Gate("dummy", "S", sizes.input_length, sizes.finger, "high")
    nets, gates = ["S", "S"], [dummy]
    for pair in pairs:
        device, gate, drain, row = ("MI1", "PHI", "DP", "low") if pair[0] == "P" else ("MI2", "TH", "DT", "high")
        nets += [drain, "S"]
        gates += [Gate(device, gate, sizes.input_length, sizes.finger, row)] * 2
    nets.append("S")
    gates.append(Gate("dummy", "S", sizes.input_length, sizes.finger, "low"))
    pitch = gate_pitch(sizes.input_length)
    half = (len(nets) - 1) // 2
    return Island([snap((index - half) * pitch) for index in range(len(nets))], nets, gates)


def plan_about(sizes, origin):
    """Floor plan with the input pair centred at x = 0 and the routing grid through origin."""
    inputs = input_island(sizes)
    outer = inputs.columns[-1]
    pins = [x for x in inputs.columns_of("S") if on_grid(x, origin)]
    if not pins:
        return None
    pads = {"S": min(pins, key=abs), "TH": grid_up(outer + PAD_CLEAR, origin)}
    pads["PHI"] = -pads["TH"]

    # Tail and Q inverter share the VSS column. The E_B pin lands on the grid
    # over the tail, and the tail contact goes as near it as the poly allows.
    inverter = max(2 * WIRE_CLEAR, gate_pitch(sizes.short_length))
    vss = snap(max(outer + gate_pitch(sizes.tail_length), pads["TH"] + PAD_CLEAR))
    q = grid_up(vss + inverter, origin)
    vss = snap(q - inverter)
    spots = {grid_up(outer + PAD_CLEAR, origin), grid_down(vss - PAD_CLEAR, origin)}
    middle = snap((outer + vss) / 2)
    pads["E_B"] = max(spots, key=lambda x: (abs(x - pads["TH"]), -abs(x - middle)))
    reach = max(0, sizes.tail_length / 2 - CONTACT / 2 - rule("Cnt.d"))
    contact = snap(min(max(pads["E_B"], middle - reach), middle + reach))
    tail = Gate("MT", "E_B", sizes.tail_length, sizes.tail_width, "low", contact)
    inverter_b = Gate("MNB", "B", sizes.short_length, sizes.inverter_nmos, "middle")
    inputs = Island(inputs.columns + [vss, q], inputs.nets + ["VSS", "Q"], inputs.gates + [tail, inverter_b])

    # cross pair A B B A, MX1 outside
    cross = long_pitch(sizes.cross_length)
    hold = long_pitch(sizes.short_length)
    b = snap(q + ISLAND_GAP)
    cross_right = Island([b, b + cross, b + 2 * cross], ["B", "VSS", "A"],
                         [Gate("MX2", "A", sizes.cross_length, sizes.finger, "high"),
                          Gate("MX1", "B", sizes.cross_length, sizes.finger, "high")])

    # Left side from the outside in: Q_B inverter, hold pair, cross pair. Each
    # inverter has its output beside the nearest riser of its input net, and
    # both gate wires have the same length.
    q_b = snap(min(pads["PHI"] - PAD_CLEAR, -outer - ISLAND_GAP)
               - 2 * cross - ISLAND_GAP - 2 * hold - ISLAND_GAP)
    q_b = grid_down(q_b, origin)
    vss_a = snap(q_b - inverter)
    a = snap(q_b + ISLAND_GAP)
    holds = Island([a, a + hold, a + 2 * hold], ["A", "VSS", "B"],
                   [Gate("MH1", "E", sizes.short_length, sizes.finger, "high"),
                    Gate("MH2", "E", sizes.short_length, sizes.finger, "high")])
    a = snap(a + 2 * hold + ISLAND_GAP)
    cross_left = Island([a, a + cross, a + 2 * cross], ["A", "VSS", "B"],
                        [Gate("MX1", "B", sizes.cross_length, sizes.finger, "high"),
                         Gate("MX2", "A", sizes.cross_length, sizes.finger, "high")])
    inverter_a = Island([vss_a, q_b], ["VSS", "Q_B"],
                        [Gate("MNA", "A", sizes.short_length, sizes.inverter_nmos, "middle")])
    nmos = {"inverter_a": inverter_a, "hold": holds, "cross_left": cross_left, "inputs": inputs,
            "cross_right": cross_right}

    # loads and mirrors about the centre
    load = long_pitch(sizes.load_length)
    nets, gates = ["VDD"], []
    for device, gate, drain, fingers in (("MM1", "DP", "A", MIRROR_FINGERS), ("MD1", "DP", "DP", LOAD_FINGERS),
                                         ("MD2", "DT", "DT", LOAD_FINGERS), ("MM2", "DT", "B", MIRROR_FINGERS)):
        for _ in range(fingers // 2):
            nets += [drain, "VDD"]
            gates += [Gate(device, gate, sizes.load_length, sizes.finger, "pmos")] * 2
    half = (len(nets) - 1) // 2
    mirror = Island([snap((index - half) * load) for index in range(len(nets))], nets, gates, pmos=True)
    pmos = {"inverter_a": Island([vss_a, q_b], ["VDD", "Q_B"],
                                 [Gate("MPA", "A", sizes.short_length, sizes.inverter_pmos, "middle")], True),
            "mirror": mirror,
            "inverter_b": Island([vss, q], ["VDD", "Q"],
                                 [Gate("MPB", "B", sizes.short_length, sizes.inverter_pmos, "middle")], True)}
    if mirror.columns[0] - ISLAND_GAP < q_b - 1e-9 or mirror.columns[-1] + ISLAND_GAP > vss + 1e-9:
        raise ValueError("the PMOS loads and mirrors are wider than the NMOS row")

    # Q_B on the first track that leaves the Activ margin at the left side
    least = template.ACTIVE_MARGIN + ACTIV_END + q_b - vss_a
    centre = snap(grid_up(least, template.vertical_track(0)) - q_b)
    right = centre + cross_right.columns[-1] + ACTIV_END + template.ACTIVE_MARGIN
    width = snap(math.ceil(right / template.SITE_WIDTH - 1e-9) * template.SITE_WIDTH)
    return Plan({role: island.moved(centre) for role, island in nmos.items()},
                {role: island.moved(centre) for role, island in pmos.items()},
                centre, {pin: snap(x + centre) for pin, x in pads.items()}, width)


def plan(sizes):
    """The narrower floor plan of the two ways the routing grid can lie under the input pair."""
    plans = [found for found in (plan_about(sizes, origin) for origin in (template.SITE_WIDTH / 2, 0.0)) if found]
    return min(plans, key=lambda found: found.width)

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------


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
    low: float          # centre of the low gate contacts (PHI, right dummy, tail)
    nmos: float         # bottom of the NMOS Activ
    high: float         # centre of the high gate contacts (TH, left dummy, cross pair, hold)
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
    if sizes.tail_width > sizes.finger:
        raise ValueError(f"tail of {sizes.tail_width} um is wider than the input fingers of {sizes.finger} um, "
                         f"with which it shares a diffusion")
    if sizes.tail_width < CONTACT + 2 * rule("Cnt.c") - 1e-9:
        raise ValueError(f"tail of {sizes.tail_width} um is too narrow for a contact")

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


def strap_spot(gates, middle):
    """Routing-grid x nearest middle for a pin landing on a gate strap.

    The landing either merges with a gate pad or clears it by M1.b, to avoid
    a Metal1 notch between the two.
    """
    merged, clear = PAD_HALF + VIA_SIDE, PAD_HALF + rule("M1.b") + VIA_SIDE
    spot = grid_down(min(gates) - merged, template.vertical_track(0))
    spots = []
    while spot <= max(gates) + merged + 1e-9:
        nearest = min(abs(spot - gate) for gate in gates)
        if nearest <= merged + 1e-9 or nearest >= clear - 1e-9:
            spots.append(spot)
        spot = snap(spot + template.SITE_WIDTH)
    return min(spots, key=lambda x: abs(x - middle))


def check_lengths(sizes):
    for name in ("input_length", "tail_length", "load_length", "cross_length", "short_length"):
        value = getattr(sizes, name)
        if value < rule("Gat.a") - 1e-9:
            raise ValueError(f"{name.replace('_', ' ')} of {value} um is below Gat.a ({rule('Gat.a')} um)")

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


def box_of(box):
    return box.x0, box.y0, box.x1, box.y1


class Sense:
    """The sense gate being drawn, with the columns and fingers it placed."""

    def __init__(self, name, sizes):
        check_lengths(sizes)
        self.rows = rows(sizes)
        self.plan = plan(sizes)
        self.drawing = Drawing(name, self.plan.width)
        self.drawing.fingers = []
        self.columns = {}       # (x, pmos): (net, Metal1 box over the diffusion contacts)
        self.contacts = set()   # (x, row) of every gate contact

    def rect(self, *args, **options):
        return self.drawing.rect(*args, **options)

    def activ_span(self, island, width):
        if island.pmos:
            return snap(self.rows.pmos_top - width), self.rows.pmos_top
        return self.rows.nmos, snap(self.rows.nmos + width)

    def island(self, island):
        for index, gate in enumerate(island.gates):
            y0, y1 = self.activ_span(island, gate.width)
            self.rect("Activ", island.columns[index] - ACTIV_END, y0, island.columns[index + 1] + ACTIV_END, y1)
            self.gate(island, index, gate)
        for index, (x, net) in enumerate(zip(island.columns, island.nets)):
            beside = [gate.width for position, gate in enumerate(island.gates) if position in (index - 1, index)]
            y0, y1 = self.activ_span(island, max(beside))
            self.drawing.cuts("Cont", x - CONTACT / 2, y0 + rule("Cnt.c"), x + CONTACT / 2, y1 - rule("Cnt.c"))
            low, high = column_metal(y0, y1)
            box = self.rect("Metal1", x - VIA_SIDE, low, x + VIA_SIDE, high)
            self.columns[(x, island.pmos)] = (net, box)

    def gate(self, island, index, gate):
        x = island.gate_x(index)
        contact_x = x if gate.contact is None else gate.contact
        y0, y1 = self.activ_span(island, gate.width)
        contact_y = self.row_y(gate.row)
        reach = CONTACT / 2 + rule("Cnt.d")
        bottom = min(y0 - rule("Gat.c"), contact_y - reach)
        top = max(y1 + rule("Gat.c"), contact_y + reach)
        self.rect("GatPoly", x - gate.length / 2, bottom, x + gate.length / 2, top)
        if gate.length < 2 * reach:
            self.rect("GatPoly", contact_x - reach, contact_y - reach, contact_x + reach, contact_y + reach)
        self.drawing.fingers.append(Finger(gate.device, gate.net, x, y0, y1, gate.length))
        if (contact_x, gate.row) not in self.contacts:
            self.rect("Cont", contact_x - CONTACT / 2, contact_y - CONTACT / 2,
                      contact_x + CONTACT / 2, contact_y + CONTACT / 2)
            self.contacts.add((contact_x, gate.row))

    def row_y(self, row):
        return {"low": self.rows.low, "high": self.rows.high, "middle": self.rows.middle,
                "pmos": self.rows.pmos_strap}[row]

    def column(self, x, pmos=False):
        return self.columns[(x, pmos)][1]

    def via(self, cut, x, y):
        self.rect(cut, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

    def metal2(self, x, y0, y1):
        """A vertical Metal2 wire over the via centres from y0 to y1, long enough for Mn.d."""
        y0, y1 = sorted((y0, y1))
        low, high = y0 - VIA_END, y1 + VIA_END
        least = least_length(rule("Mn.d"), 2 * WIRE_HALF)
        if high - low < least:
            low = snap((low + high - least) / 2)
            high = low + least
        self.rect("Metal2", x - WIRE_HALF, low, x + WIRE_HALF, high)

    def top_metal2(self, x, y0, y1):
        """Metal2 up to a via at y1 near the cell top, its pad long along x to keep Mn.b to the row above."""
        self.rect("Metal2", x - WIRE_HALF, y0, x + WIRE_HALF, y1 + WIRE_HALF)
        self.rect("Metal2", x - VIA_END, y1 - WIRE_HALF, x + VIA_END, y1 + WIRE_HALF)

    def metal3(self, y, first, last):
        """A horizontal Metal3 wire over the via centres from x first to x last."""
        self.rect("Metal3", first - VIA_END, y - WIRE_HALF, last + VIA_END, y + WIRE_HALF)

    def gate_pad(self, x, y0, y1):
        return self.rect("Metal1", x - PAD_HALF, y0, x + PAD_HALF, y1)

    def gate_strap(self, xs, y):
        return self.rect("Metal1", min(xs) - PAD_HALF, y - CONTACT / 2, max(xs) + PAD_HALF, y + CONTACT / 2)

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


def draw(name="sttl_sense_x1", sizes=None):
    """The sense gate on the row template; raises ValueError when a size cannot be drawn."""
    sizes = sizes or Sizes()
    sense = Sense(name, sizes)
    drawing, rows, layout = sense.drawing, sense.rows, sense.plan
    centre, pads = layout.centre, layout.pads
    inputs, mirror = layout.nmos["inputs"], layout.pmos["mirror"]
    pitch = template.TRACK_PITCH
    drawing.template()

    for island in list(layout.nmos.values()) + list(layout.pmos.values()):
        sense.island(island)
    first = sense.column(inputs.columns[0])
    nmos_middle = snap((first.y0 + first.y1) / 2)
    pmos_column = sense.column(mirror.columns[0], True)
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

    # Dummies tie to the outer columns, the left one on the TH row and the
    # right one on the PHI row, so that both straps can run out to their pins.
    dummies = [index for index, gate in enumerate(inputs.gates) if gate.device == "dummy"]
    for index, outer in zip(dummies, (inputs.columns[0], inputs.columns[dummies[-1] + 1])):
        dummy, y = inputs.gate_x(index), sense.row_y(inputs.gates[index].row)
        side = 1 if dummy > outer else -1
        drawing.rect("Metal1", outer - side * VIA_SIDE, y - CONTACT / 2, dummy + side * PAD_HALF, y + CONTACT / 2)
        box = sense.column(outer)
        drawing.rect("Metal1", box.x0, min(box.y0, y - CONTACT / 2), box.x1, max(box.y1, y + CONTACT / 2))

    # PHI and TH straps of equal length, each out to its pin past the end of the island
    fingers = inputs.gates_of("PHI") + inputs.gates_of("TH")
    phi_strap = sense.gate_strap([pads["PHI"], max(fingers)], rows.low)
    th_strap = sense.gate_strap([min(fingers), pads["TH"]], rows.high)
    drawing.pin("Metal1", "PHI", pads["PHI"] - PAD_HALF, phi_strap.y0,
                pads["PHI"] + PAD_HALF, first_track_above(phi_strap.y1 + VIA_END) + VIA_END)
    drawing.pin("Metal1", "TH", pads["TH"] - PAD_HALF, last_track_below(th_strap.y0 - VIA_END) - VIA_END,
                pads["TH"] + PAD_HALF, th_strap.y1)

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
    for x, net in zip(inputs.columns, inputs.nets):
        if net in lines:
            sense.via("Via1", x, nmos_middle)
            sense.metal2(x, nmos_middle, lines[net])
            sense.via("Via2", x, lines[net])
    for net in lines:
        sense.metal3(lines[net], min(inputs.columns_of(net)), max(inputs.columns_of(net)))

    # The VSS line is tied on the tail source column, well above the rail,
    # because vias at the rail would meet those of the row below.
    tail_source = inputs.columns_of("VSS")[0]
    drawing.rect("Metal3", inputs.columns[0] - VIA_END, floor_y - half_track,
                 tail_source + VIA_END, floor_y + half_track)
    column = sense.column(tail_source)
    sense.via("Via1", tail_source, snap(column.y0 + VIA_END))
    sense.metal2(tail_source, floor_y, snap(column.y0 + VIA_END))
    sense.via("Via2", tail_source, floor_y)

    drawing.pin("Metal1", "S", *box_of(sense.column(pads["S"])))

    # The Metal2 riser over the S column leaves no room for a Via1 from the
    # router, so the Metal3 line is part of the pin as well.
    line_ends = inputs.columns_of("S")
    drawing.pin("Metal3", "S", min(line_ends) - VIA_END, lines["S"] - WIRE_HALF,
                max(line_ends) + VIA_END, lines["S"] + WIRE_HALF)

    # E_B over the tail contact
    contact = next(gate.contact for gate in inputs.gates if gate.device == "MT")
    drawing.pin("Metal1", "E_B", min(pads["E_B"], contact) - PAD_HALF, rows.low - CONTACT / 2,
                max(pads["E_B"], contact) + PAD_HALF, first_track_above(rows.low + CONTACT / 2 + VIA_END) + VIA_END)

    # ------------------------------------------------------------------------
    # Loads and mirrors
    # ------------------------------------------------------------------------

    straps = {}
    for net in ("DP", "DT"):
        straps[net] = sense.gate_strap(mirror.gates_of(net), rows.pmos_strap)
        for x in mirror.columns_of(net):
            box = sense.column(x, True)
            drawing.rect("Metal1", box.x0, rows.pmos_strap - CONTACT / 2, box.x1, box.y0)

    # DP and DT risers on the drains next to the centre, the Via1 hung below
    # the strap to keep clear of the PMOS columns
    drain_risers = []
    for net, side in (("DP", -1), ("DT", 1)):
        drains = [x for x in inputs.columns_of(net) if side * (x - centre) > 0]
        if not drains:
            raise ValueError(f"input order {sizes.input_order!r} puts no {net} drain "
                             f"{'left' if side < 0 else 'right'} of the centre")
        x = min(drains, key=lambda drain: abs(drain - centre))
        if not straps[net].x0 + VIA_SIDE <= x <= straps[net].x1 - VIA_SIDE:
            raise ValueError(f"the {net} riser at {x} um misses the {net} strap of the PMOS row")
        y = snap(straps[net].y1 - VIA_END)
        drawing.rect("Metal1", x - VIA_SIDE, y - VIA_END, x + VIA_SIDE, straps[net].y1)
        sense.via("Via1", x, y)
        sense.metal2(x, lines[net], y)
        drain_risers.append(x)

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
        for x in mirror.columns_of(net):
            box = sense.column(x, True)
            landing = min(max(line[net], box.y0 + VIA_END), box.y1 - VIA_END)
            sense.via("Via1", x, landing)
            sense.metal2(x, landing, line[net])
            sense.via("Via2", x, line[net])

    # Every riser runs up to the B line, so that A and B carry equal Metal2.
    risers = {"A": [], "B": []}

    def riser(x, start, net):
        sense.via("Via1", x, start)
        sense.metal2(x, start, top)
        sense.via("Via2", x, line[net])
        risers[net].append(x)

    for role in ("cross_left", "cross_right", "hold"):
        island = layout.nmos[role]
        for x, net in zip(island.columns, island.nets):
            if net in line:
                riser(x, nmos_middle, net)
        for index, gate in enumerate(island.gates):
            x = island.gate_x(index)
            sense.gate_pad(x, *rows.high_pad)
            if gate.net in line:
                riser(x, rows.landing, gate.net)

    # hold gates, E pin nearest their common source
    holds = layout.nmos["hold"]
    sense.gate_strap(holds.gates_of("E"), rows.high)
    spot = strap_spot(holds.gates_of("E"), holds.columns[1])
    drawing.pin("Metal1", "E", spot - VIA_SIDE, rows.high_pad[0], spot + VIA_SIDE, rows.high_pad[1])

    # Inverter gates reach the nearest riser of their net on Metal2, both by
    # the same length; the Metal1 pad under the via grows away from the output.
    pad_length = least_length(rule("M1.d"), 2 * VIA_SIDE)
    for island, output in ((layout.nmos["inverter_a"], "Q_B"), (inputs, "Q")):
        index = len(island.gates) - 1
        gate = island.gates[index]
        x = island.gate_x(index)
        target = min(risers[gate.net], key=lambda other: abs(other - x))
        away = 1 if island.columns_of(output)[0] < x else -1
        drawing.rect("Metal1", x - away * VIA_END, rows.middle - VIA_SIDE,
                     x - away * VIA_END + away * pad_length, rows.middle + VIA_SIDE)
        sense.via("Via1", x, rows.middle)
        side = 1 if target > x else -1
        drawing.rect("Metal2", x - side * VIA_END, rows.middle - WIRE_HALF, target + side * WIRE_HALF,
                     rows.middle + WIRE_HALF)
        column = island.columns_of(output)[0]
        low, high = sense.column(column), sense.column(column, True)
        drawing.pin("Metal1", output, low.x0, low.y0, high.x1, high.y1)

    # A and B lines
    ends = risers["A"] + risers["B"] + mirror.columns_of("A") + mirror.columns_of("B")
    for y in line.values():
        sense.metal3(y, min(ends), max(ends))

    # VDD shields and their ties
    supplies = [x for x in mirror.columns_of("VDD") if x not in ends and strip.x0 < x < strip.x1
                and all(abs(x - other) >= RISER_PITCH - 1e-9 for other in drain_risers)]
    ties = [supplies[0], min(supplies, key=lambda x: abs(x - centre)), supplies[-1]]
    for x in ties:
        sense.via("Via1", x, strip_y)
        sense.via("Via1", x, shields[1])
        sense.metal2(x, strip_y, shields[1])
        sense.top_metal2(x, shields[1], shields[-1])
        for y in shields:
            sense.via("Via2", x, y)
    for y in shields:
        sense.metal3(y, min(ends + ties), max(ends + ties))

    # inner net names
    for net in LABELS:
        box = sense.column(mirror.columns_of(net)[0], True)
        drawing.label("Metal1", net, *box.centre)
    return drawing


def centroids(drawing):
    """Mean x of the fingers of every device."""
    placed = {}
    for finger in drawing.fingers:
        placed.setdefault(finger.device, []).append(finger.x)
    return {device: sum(xs) / len(xs) for device, xs in placed.items()}


def build():
    return draw()
