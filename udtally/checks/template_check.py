# ============================================================================
# template_check.py   hold generated row cells to the row template
# ============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from udtally import template
from udtally.layers import METALS, PURPOSES, VIAS, gds
from udtally.readgds import LayoutError, read_layout


class TemplateError(LayoutError):
    """The layout cannot be read or judged."""


def load(path):
    layout = read_layout(path, TemplateError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TemplateError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


class Judge:
    """Template checks of one cell; problems are collected as text."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.unit = layout.dbu
        self.problems = []

    def region(self, name, purpose="drawing"):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*gds(name, purpose)))).merged()

    def box(self, x0, y0, x1, y1):
        return db.Box(round(x0 / self.unit), round(y0 / self.unit), round(x1 / self.unit), round(y1 / self.unit))

    def um(self, value):
        return round(value * self.unit, 4)

    def fail(self, text):
        self.problems.append(f"{self.cell.name}: {text}")

    def covers(self, region, name, x0, y0, x1, y1, what):
        missing = db.Region(self.box(x0, y0, x1, y1)) - region
        if not missing.is_empty():
            spot = missing.bbox()
            self.fail(f"{what}: {name} does not cover ({x0:g}, {y0:g}) to ({x1:g}, {y1:g}); "
                      f"gap at ({self.um(spot.left)}, {self.um(spot.bottom)})")
            return False
        return True

    def side_extent(self, region, x, y, reach):
        """y extent of the piece of a region that crosses the point (x, y) on a cell side."""
        sliver = db.Region(self.box(x - 0.001, y - reach, x + 0.001, y + reach)) & region
        for polygon in sliver.merged().each():
            box = polygon.bbox()
            if box.bottom <= round(y / self.unit) <= box.top:
                return self.um(box.bottom), self.um(box.top)
        return None

    def band(self, region, name, left, right, bottom, top, what):
        """A region crosses the cell as a band with exactly this y extent at both sides."""
        if not self.covers(region, name, left, bottom, right, top, what):
            return
        middle = (bottom + top) / 2
        reach = (top - bottom) / 2 + 1.0
        for side, x in (("left", left), ("right", right)):
            extent = self.side_extent(region, x, middle, reach)
            if extent != (round(bottom, 4), round(top, 4)):
                self.fail(f"{what}: {name} spans {extent} at the {side} side, expected ({bottom:g}, {top:g})")

    # ------------------------------------------------------------------------
    # Rail nets
    # ------------------------------------------------------------------------

    # Magic reads shapes and labels on the drawing, pin and text purposes of a
    # metal as that metal, so every purpose is merged into one conductor here.
    def metal(self, name):
        region = db.Region()
        for purpose in PURPOSES:
            region.insert(self.cell.begin_shapes_rec(self.layout.layer(*gds(name, purpose))))
        return region.merged()

    def texts(self, name, string):
        points = []
        for purpose in PURPOSES:
            iterator = self.cell.begin_shapes_rec(self.layout.layer(*gds(name, purpose)))
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text() and shape.text_string == string:
                    points.append(iterator.trans() * (db.Point() + shape.text.trans.disp))
                iterator.next()
        return points

    def rail_nets(self, width):
        """Pieces of each metal joined to the VSS and VDD rails through the via stack."""
        pieces = {name: self.metal(name) for name in METALS}
        cuts = {name: self.region(name) for name in VIAS}
        half = template.RAIL_WIDTH / 2
        nets = {}
        for rail, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
            net = {name: db.Region() for name in METALS}
            net["Metal1"] = pieces["Metal1"].interacting(db.Region(self.box(0, y - half, width, y + half)))
            grown = True
            while grown:
                grown = False
                for lower, cut, upper in zip(METALS, VIAS, METALS[1:]):
                    for source, target in ((lower, upper), (upper, lower)):
                        joined = pieces[target].interacting(cuts[cut].interacting(net[source]))
                        joined = (joined + net[target]).merged()
                        if joined.area() > net[target].area():
                            net[target] = joined
                            grown = True
            nets[rail] = net
        return nets

    # ------------------------------------------------------------------------
    # Checks
    # ------------------------------------------------------------------------

    def outline(self):
        boundary = self.region("prBoundary")
        if boundary.is_empty():
            self.fail("no prBoundary")
            return None
        box = boundary.bbox()
        width, height = self.um(box.width()), self.um(box.height())
        if box.left != 0 or box.bottom != 0:
            self.fail(f"prBoundary starts at ({self.um(box.left)}, {self.um(box.bottom)}), not at the origin")
        if abs(height - template.HEIGHT) > 1e-6:
            self.fail(f"height {height} um, expected {template.HEIGHT} um")
        sites = round(width / template.SITE_WIDTH)
        if sites < 1 or abs(sites * template.SITE_WIDTH - width) > 1e-6:
            self.fail(f"width {width} um is not a multiple of the {template.SITE_WIDTH} um site")
        return width

    def rails(self, width):
        metal = self.region("Metal1")
        half = template.RAIL_WIDTH / 2
        for name, y in (("VSS", template.VSS_Y), ("VDD", template.VDD_Y)):
            self.band(metal, "Metal1", 0, width, y - half, y + half, f"{name} rail")

    def track(self, width):
        metal = self.region(template.T_TRACK_LAYER)
        half = template.T_TRACK_WIDTH / 2
        y = template.T_TRACK_Y
        self.band(metal, template.T_TRACK_LAYER, 0, width, y - half, y + half, "T track")
        labels = [shape for shape in self.cell.shapes(self.layout.layer(*gds(template.T_TRACK_LAYER, "text"))).each()
                  if shape.is_text() and shape.text_string == "T"]
        inside = [shape for shape in labels
                  if self.box(0, y - half, width, y + half).contains(db.Point() + shape.text.trans.disp)]
        if not inside:
            self.fail("T track: no label T on the track")

    def t_off_rails(self, width):
        nets = self.rail_nets(width)
        for metal in METALS:
            for point in self.texts(metal, "T"):
                for rail, net in nets.items():
                    if any(piece.inside(point) for piece in net[metal].each()):
                        self.fail(f"T on the {rail} rail: {metal} shape labelled T at "
                                  f"({self.um(point.x)}, {self.um(point.y)}) is joined to the {rail} rail")

    def wells(self, width):
        nwell = self.region("NWell")
        expected = db.Region(self.box(-template.NWELL_SIDE, template.NWELL_BOTTOM,
                                      width + template.NWELL_SIDE, template.NWELL_TOP))
        if not (nwell ^ expected).is_empty():
            self.fail(f"NWell is not exactly ({-template.NWELL_SIDE:g}, {template.NWELL_BOTTOM:g}) to "
                      f"({width + template.NWELL_SIDE:g}, {template.NWELL_TOP:g})")
        psd = self.region("pSD")
        self.band(psd, "pSD", 0, width, template.PSD_PMOS_BOTTOM, template.PSD_PMOS_TOP, "PMOS pSD")
        self.band(psd, "pSD", -template.PSD_TAP_SIDE, width + template.PSD_TAP_SIDE,
                  template.PSD_TAP_BOTTOM, template.PSD_TAP_TOP, "tap pSD")

    def taps(self, width):
        active, contact = self.region("Activ"), self.region("Cont")
        psd, nwell = self.region("pSD"), self.region("NWell")
        for name, y, well, implant in (("VSS", template.VSS_Y, False, True), ("VDD", template.VDD_Y, True, False)):
            line = db.Region(self.box(0, y - 0.001, width, y + 0.001))
            tap = active.interacting(line)
            tap = tap & psd if implant else tap - psd
            if well:
                tap = tap & nwell
            if tap.is_empty() or (contact & tap).is_empty():
                kind = "ntap" if well else "ptap"
                self.fail(f"no contacted {kind} under the {name} rail")

    def run(self):
        width = self.outline()
        if width is None:
            return self.problems
        self.rails(width)
        self.track(width)
        self.t_off_rails(width)
        self.wells(width)
        self.taps(width)
        return self.problems


def check(path):
    """Template problems of the one cell in a GDS file; raises TemplateError if it cannot be judged."""
    layout, cell = load(path)
    return Judge(layout, cell).run()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold generated row cells to the udtally row template.")
    parser.add_argument("layouts", nargs="+", type=Path)
    options = parser.parse_args(argv)
    failed = False
    for path in options.layouts:
        try:
            problems = check(path)
        except TemplateError as error:
            print(f"template: ERROR {error}")
            failed = True
            continue
        for problem in problems:
            print(f"template: FAIL {problem}")
        if problems:
            failed = True
        else:
            print(f"template: pass {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
