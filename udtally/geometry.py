# ============================================================================
# geometry.py   gdstk drawing helpers on the rule table
# ============================================================================

import math
from dataclasses import dataclass

import gdstk

from udtally import template
from udtally.layers import METALS, VIAS, gds
from udtally.rules import rule, snap

# ----------------------------------------------------------------------------
# Cut and landing sizes
# ----------------------------------------------------------------------------

CUTS = {
    # cut        size      space     lower      upper
    "Cont":    ("Cnt.a",  "Cnt.b",  None,      "Metal1"),
    "Via1":    ("V1.a",   "V1.b",   "Metal1",  "Metal2"),
    "Via2":    ("Vn.a",   "Vn.b",   "Metal2",  "Metal3"),
    "Via3":    ("Vn.a",   "Vn.b",   "Metal3",  "Metal4"),
    "Via4":    ("Vn.a",   "Vn.b",   "Metal4",  "Metal5"),
    "TopVia1": ("TV1.a",  "TV1.b",  "Metal5",  "TopMetal1"),
    "Vmim":    ("TV1.a",  "TV1.b",  "MIM",     "TopMetal1"),
}

# Upper pads take the endcap of the metal below, because the deck has no Mn.c1.
ENCLOSURE = {
    # cut         lower      upper
    "Via1":     ("V1.c1",   "Vn.c1"),
    "Via2":     ("Vn.c1",   "Vn.c1"),
    "Via3":     ("Vn.c1",   "Vn.c1"),
    "Via4":     ("Vn.c1",   "Vn.c1"),
    "TopVia1":  ("TV1.c",   "TV1.d"),
}
MIN_WIDTH = {"Metal1": "M1.a", "Metal2": "Mn.a", "Metal3": "Mn.a", "Metal4": "Mn.a", "Metal5": "Mn.a",
             "TopMetal1": "TM1.a"}
MIN_AREA = {"Metal1": "M1.d", "Metal2": "Mn.d", "Metal3": "Mn.d", "Metal4": "Mn.d", "Metal5": "Mn.d"}


def cut_count(span, size, space):
    """Cuts of one size and space that fit in a span."""
    return max(0, math.floor((span - size) / (size + space) + 1e-9) + 1)


def centred_cuts(low, high, size, space):
    """Lower edges of the cuts that fit between low and high, centred."""
    count = cut_count(high - low, size, space)
    used = count * size + (count - 1) * space
    start = snap(low + (high - low - used) / 2)
    return [snap(start + index * (size + space)) for index in range(count)]


def edge_cuts(low, high, size, space, reach):
    """Lower edges of cuts from low to high with the outer cuts on the ends and gaps from space to reach.

    Returns None where no such array fits the span.
    """
    span = snap(high - low)
    count = max(1, math.ceil((span - size) / (size + reach) - 1e-9) + 1)
    if count == 1:
        return [snap(low)] if abs(span - size) < 1e-9 else None
    steps = round((span - count * size) / rule("grid"))
    base, extra = divmod(steps, count - 1)
    gaps = [(base + (1 if index < extra else 0)) * rule("grid") for index in range(count - 1)]
    if min(gaps) < space - 1e-9 or max(gaps) > reach + 1e-9:
        return None
    edges = [snap(low)]
    for gap in gaps:
        edges.append(snap(edges[-1] + size + gap))
    return edges


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

class Drawing:
    """One leaf cell on the row template, drawn as gdstk rectangles."""

    def __init__(self, name, width, row=True):
        if row:
            template.sites(width)
        self.name = name
        self.width = snap(width)
        self.height = template.HEIGHT
        self.cell = gdstk.Cell(name)
        self.children = []

    def rect(self, layer, x0, y0, x1, y1, purpose="drawing"):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty rectangle on {layer} at ({x0}, {y0})")
        number, datatype = gds(layer, purpose)
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return Box(x0, y0, x1, y1)

    def label(self, layer, text, x, y):
        number, texttype = gds(layer, "text")
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))

    def pin(self, layer, name, x0, y0, x1, y1):
        box = self.rect(layer, x0, y0, x1, y1)
        self.rect(layer, x0, y0, x1, y1, purpose="pin")
        self.label(layer, name, *box.centre)
        return box

    # ------------------------------------------------------------------------
    # Cuts and via stacks
    # ------------------------------------------------------------------------

    def cuts(self, cut, x0, y0, x1, y1):
        """A centred array of cuts inside a box; returns the cut boxes."""
        size_rule, space_rule, _, _ = CUTS[cut]
        size, space = rule(size_rule), rule(space_rule)
        placed = []
        for y in centred_cuts(y0, y1, size, space):
            for x in centred_cuts(x0, x1, size, space):
                placed.append(self.rect(cut, x, y, x + size, y + size))
        if not placed:
            raise ValueError(f"{self.name}: no {cut} fits in ({x0}, {y0}, {x1}, {y1})")
        return placed

    def via(self, cut, x, y, lower_long="x", upper_long="x"):
        """One via centred on (x, y) with landing pads; the long side of each pad is named."""
        size_rule, _, lower, upper = CUTS[cut]
        size = rule(size_rule)
        half = size / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        self.pad(lower, cut, x, y, lower_long)
        self.pad(upper, cut, x, y, upper_long)

    def pad(self, metal, cut, x, y, long="x"):
        """A landing pad on one metal around a cut, large enough for the metal's area rule."""
        size = rule(CUTS[cut][0])
        lower, upper = ENCLOSURE[cut]
        enclosure = rule(lower if metal == CUTS[cut][2] else upper)
        side = max(size + 2 * enclosure, rule(MIN_WIDTH[metal]))
        length = side
        if metal in MIN_AREA:
            length = max(side, snap(math.ceil(rule(MIN_AREA[metal]) / side / rule("grid")) * rule("grid")))
        width_x, width_y = (length, side) if long == "x" else (side, length)
        return self.rect(metal, x - width_x / 2, y - width_y / 2, x + width_x / 2, y + width_y / 2)

    def via_stack(self, bottom, top, x, y, long="x"):
        """Vias from one metal up to another at (x, y)."""
        first, last = METALS.index(bottom), METALS.index(top)
        if last <= first:
            raise ValueError(f"{self.name}: no via stack from {bottom} up to {top}")
        for index in range(first, last):
            self.via(VIAS[index], x, y, long, long)

    # ------------------------------------------------------------------------
    # Row template
    # ------------------------------------------------------------------------

    def template(self):
        """Boundary, wells, implants, rails, taps and the T track of the row template."""
        width, height = self.width, self.height
        self.rect("prBoundary", 0, 0, width, height)

        # wells and implants
        self.rect("NWell", -template.NWELL_SIDE, template.NWELL_BOTTOM,
                  width + template.NWELL_SIDE, template.NWELL_TOP)
        self.rect("pSD", 0, template.PSD_PMOS_BOTTOM, width, template.PSD_PMOS_TOP)
        self.rect("pSD", -template.PSD_TAP_SIDE, template.PSD_TAP_BOTTOM,
                  width + template.PSD_TAP_SIDE, template.PSD_TAP_TOP)

        # rails and taps
        for name, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
            half = template.RAIL_WIDTH / 2
            self.pin("Metal1", name, 0, y - half, width, y + half)
            tap = template.TAP_HEIGHT / 2
            self.rect("Activ", 0, y - tap, width, y + tap)
            size = rule("Cnt.a")
            for index in range(int(width / template.SITE_WIDTH + 1e-9)):
                x = template.vertical_track(index)
                self.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

        # T track
        half = template.T_TRACK_WIDTH / 2
        self.pin(template.T_TRACK_LAYER, "T", 0, template.T_TRACK_Y - half, width, template.T_TRACK_Y + half)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def write(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for cell in (self.cell, *self.children):
            library.add(cell)
        library.write_gds(str(path))


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

@dataclass
class Mos:
    """Where the terminals of a drawn MOS device lie."""
    columns: list          # x centres of the source and drain contact columns, left to right
    column_bottom: float   # y extent of the Metal1 over every column
    column_top: float
    gate: Box              # Metal1 strip over the gate contacts
    active: Box


def gate_pitch(length):
    return snap(length + rule("Cnt.a") + 2 * rule("Cnt.f"))


def mos_length(length, fingers):
    """Activ length of a device with the given gate length and fingers."""
    end = rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c")
    return snap(2 * end + fingers * length + (fingers - 1) * (gate_pitch(length) - length))


def mos(drawing, x, y, finger_width, length, fingers, gate_below=True):
    """A multi-finger MOS device with its lower left Activ corner at (x, y).

    The fingers join in a GatPoly bar below (or above) the Activ, which carries
    the gate contacts and a Metal1 strip. The well and implant come from the
    row template: an NMOS lies in the lower half of the row and a PMOS in the
    upper half, under the template's pSD.
    """
    if finger_width < rule("Act.a") or length < rule("Gat.a"):
        raise ValueError(f"{drawing.name}: device {finger_width} x {length} um is below the kit minimum")
    end = snap(rule("Cnt.f") + rule("Cnt.a") + rule("Cnt.c"))
    pitch = gate_pitch(length)
    total = mos_length(length, fingers)
    active = drawing.rect("Activ", x, y, x + total, y + finger_width)

    # gate fingers and bar
    bar_height = rule("Cnt.a") + 2 * rule("Cnt.d")
    cap = rule("Gat.c")
    if gate_below:
        bar_y0, bar_y1 = y - cap - bar_height, y - cap
        finger_y0, finger_y1 = bar_y0, y + finger_width + cap
    else:
        bar_y0, bar_y1 = y + finger_width + cap, y + finger_width + cap + bar_height
        finger_y0, finger_y1 = y - cap, bar_y1
    gates = []
    for index in range(fingers):
        gx = x + end + index * pitch
        drawing.rect("GatPoly", gx, finger_y0, gx + length, finger_y1)
        gates.append(gx)
    bar_x0, bar_x1 = gates[0], gates[-1] + length
    drawing.rect("GatPoly", bar_x0, bar_y0, bar_x1, bar_y1)
    contact = drawing.cuts("Cont", bar_x0 + rule("Cnt.d"), bar_y0 + rule("Cnt.d"),
                           bar_x1 - rule("Cnt.d"), bar_y1 - rule("Cnt.d"))
    endcap = rule("M1.c1")
    gate = drawing.rect("Metal1", contact[0].x0 - endcap, contact[0].y0 - endcap,
                        contact[-1].x1 + endcap, contact[-1].y1 + endcap)

    # source and drain columns
    column_width = max(rule("Cnt.a"), rule("V1.a") + 2 * rule("V1.c"))
    via_height = rule("V1.a") + 2 * rule("V1.c1")
    columns = []
    bottom = top = None
    for index in range(fingers + 1):
        cx = snap(x + end - rule("Cnt.f") - rule("Cnt.a") / 2 + index * pitch)
        cuts = drawing.cuts("Cont", cx - rule("Cnt.a") / 2, y + rule("Cnt.c"),
                            cx + rule("Cnt.a") / 2, y + finger_width - rule("Cnt.c"))
        low = cuts[0].y0 - endcap
        high = cuts[-1].y1 + endcap
        if high - low < via_height:
            middle = (low + high) / 2
            low, high = middle - via_height / 2, middle + via_height / 2
        drawing.rect("Metal1", cx - column_width / 2, low, cx + column_width / 2, high)
        columns.append(cx)
        bottom, top = snap(low), snap(high)
    return Mos(columns, bottom, top, gate, active)


# Magic reads Vmim as its MIM contact, the cuts grown by 0.42 um and shrunk by
# 0.06 um. Outer cuts on MIM.d and gaps of at most 0.84 um make that contact
# cover the whole MIM, so that Magic's full DRC finds no bare MIM for its
# MIM.e and MIM.i checks.
VMIM_REACH = 0.84


def vmim_rows(side):
    """Lower edges of the Vmim cuts across a MIM side, from its edge, or None where no array reaches MIM.d."""
    inset = rule("MIM.d")
    return edge_cuts(inset, side - inset, rule("TV1.a"), rule("TV1.b"), VMIM_REACH)


def mim(drawing, x, y, side):
    """A square MIM with its Metal5 plate and the Vmim cuts under TopMetal1.

    Returns the boxes of the MIM and of the TopMetal1 that covers the cuts.
    """
    if side < rule("MIM.a") or side * side < rule("MIM.f"):
        raise ValueError(f"{drawing.name}: MIM side {side} um is below the kit minimum")
    rows = vmim_rows(side)
    if rows is None:
        raise ValueError(f"{drawing.name}: no Vmim array reaches MIM.d on every edge of a {side} um MIM")
    square = drawing.rect("MIM", x, y, x + side, y + side)
    enclosure = rule("MIM.c")
    drawing.rect("Metal5", x - enclosure, y - enclosure, x + side + enclosure, y + side + enclosure)
    size = rule("TV1.a")
    cuts = [drawing.rect("Vmim", snap(x + column), snap(y + row), snap(x + column + size), snap(y + row + size))
            for row in rows for column in rows]
    cover = rule("TV1.d")
    top = Box(cuts[0].x0 - cover, cuts[0].y0 - cover, cuts[-1].x1 + cover, cuts[-1].y1 + cover)
    return square, top


# ----------------------------------------------------------------------------
# Static CMOS on the routing grid
# ----------------------------------------------------------------------------

def contact_column(drawing, x, y0, y1):
    """Contacts down one diffusion between y0 and y1 with their Metal1 column."""
    cuts = drawing.cuts("Cont", x - rule("Cnt.a") / 2, y0 + rule("Cnt.c"), x + rule("Cnt.a") / 2, y1 - rule("Cnt.c"))
    half = max(rule("Cnt.a"), rule("V1.a") + 2 * rule("V1.c")) / 2
    endcap = rule("M1.c1")
    return drawing.rect("Metal1", x - half, cuts[0].y0 - endcap, x + half, cuts[-1].y1 + endcap)


def diffusion(drawing, first_track, nets, y, finger_width):
    """One Activ strip with diffusions on every other vertical track from first_track.

    nets holds one entry per diffusion, None where it carries no contact (the
    middle of a series stack). The gates lie on the tracks in between.
    Returns the Metal1 column of every contacted diffusion by its index.
    """
    if finger_width < rule("Act.a"):
        raise ValueError(f"{drawing.name}: finger {finger_width} um is below Act.a")
    end = rule("Cnt.a") / 2 + rule("Cnt.c")
    left = template.vertical_track(first_track)
    right = template.vertical_track(first_track + 2 * (len(nets) - 1))
    drawing.rect("Activ", left - end, y, right + end, y + finger_width)
    columns = {}
    for index, net in enumerate(nets):
        if net is not None:
            x = template.vertical_track(first_track + 2 * index)
            columns[index] = contact_column(drawing, x, y, y + finger_width)
    return columns


def poly_gate(drawing, track, y0, y1, length, contact_y):
    """A vertical gate line on a track from y0 to y1 with one contact at contact_y.

    Returns the Metal1 box that just covers the contact, with its endcap along x.
    """
    x = template.vertical_track(track)
    drawing.rect("GatPoly", x - length / 2, y0, x + length / 2, y1)
    pad = rule("Cnt.a") / 2 + rule("Cnt.d")
    drawing.rect("GatPoly", x - pad, contact_y - pad, x + pad, contact_y + pad)
    drawing.cuts("Cont", x - pad, contact_y - pad, x + pad, contact_y + pad)
    half = rule("Cnt.a") / 2
    endcap = half + rule("M1.c1")
    return Box(snap(x - endcap), snap(contact_y - half), snap(x + endcap), snap(contact_y + half))


def device_width(device):
    """Least cell width of whole sites that holds a device row with the Activ margin at both sides."""
    least = device + 2 * template.ACTIVE_MARGIN
    return template.whole_sites(least)


def track_width(last_track):
    """Least cell width whose last diffusion track keeps the Activ margin to the side."""
    end = rule("Cnt.a") / 2 + rule("Cnt.c")
    least = template.vertical_track(last_track) + end + template.ACTIVE_MARGIN
    return template.whole_sites(least)
