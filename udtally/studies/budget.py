# ============================================================================
# budget.py   decision budget, unit tile and reset switch sizing
# ============================================================================

import argparse
import csv
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from udtally import template
from udtally.cells import cw_unit, fn_reset
from udtally.checks.hand_check import HandError, Measured, deck_node_ff, input_capacitance_ff
from udtally.studies.sense_mc import run_commit

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------------
# Terms of the inequality
# ----------------------------------------------------------------------------

# The unit error, the steering and the kick residual are the shares that the
# specification gives them until the weights and pop73_timing benches measure
# the built macro. The node wiring is the one allowance left.
UNITS_PER_NODE    = 11
LIVE_INPUTS       = 5
WIRING_FF         = 20.0
UNIT_ERROR_SHARE  = 0.02 * 3.5
STEERING_SHARE    = 0.015 * 3.5
KICK_MV           = 2.0
SIGMAS            = 4.0
SIGMA_LIMIT_MV    = 3.5
RON_LIMIT_KOHM    = 1.0
SETTLE_LIMIT_NS   = 1.0

# ----------------------------------------------------------------------------
# Kit MIM model, capacitor corners of the ngspice models
# ----------------------------------------------------------------------------

# cap_cmim is an area term that the corner scales and a fixed perimeter term.
MIM_AREA_FF       = {"typ": 1.5, "bcs": 0.9 * 1.5, "wcs": 1.1 * 1.5}   # fF/um2
MIM_PERIMETER_FF  = 0.040                                              # fF/um
SQUARES           = 2

# The extracted tile at ss must follow the kit's wcs scaling of the tt tile
# this closely, or the scaling to other corners and sides is not trusted.
EXCESS_AGREEMENT_FF = 0.2

# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

# Sides stop where a TopMetal1 strip that covers the MIM keeps TM1.b to the
# strip of the next row, and sides where no Vmim array reaches MIM.d at every
# edge are listed but never chosen. Switch fingers come in pairs for the half
# dummies.
SIDES             = tuple(round(2.0 + 0.05 * step, 3) for step in range(26))
FINGER_COUNTS     = tuple(range(20, 62, 2))

# The closure is made at tt, at the CI slow corner and at the slow corner with
# the MIM at its smallest, where the unit is least. The gate and switch
# figures of a corner come from the named measured corner.
@dataclass(frozen=True)
class ClosureCorner:
    name:     str
    vdd:      float
    cap:      str
    measured: str


CLOSURE_CORNERS = (ClosureCorner("tt", 1.2, "typ", "tt"),
                   ClosureCorner("ss", 1.08, "wcs", "ss"),
                   ClosureCorner("ss_mim_bcs", 1.08, "bcs", "ss"))
BINDING           = "ss_mim_bcs"

# The input capacitance is PHI stepped alone with the tails on, as a plate
# step moves one node.
TAIL_ON_STATE     = "E & E_B, PHI alone"
UNIT_ROW          = "unit_capacitance_low"
RON_ROWS          = ("reset_on_resistance", "reset_on_resistance_cold")
SETTLE_ROWS       = ("reset_settling", "reset_settling_cold")
RESET_DECK        = Path("benches/fn_reset_dc.sp")
CLOSURE_OUT       = Path("doc/cells/src/sttl_sense_x1.budget.csv")
CANDIDATES_OUT    = Path("doc/cells/src/budget_candidates.csv")
GENERATOR         = "python3 -m udtally.studies.budget"

SIGMA_LINE   = re.compile(r"^#\s*(\w+): mean (\S+) mV, sigma_in (\S+) mV, hand figure (\S+) mV, limit \S+ mV"
                          r"(?:, nominal offset (\S+) mV)?\s*$")


class BudgetError(Exception):
    """The budget cannot be closed from its inputs."""


# ----------------------------------------------------------------------------
# Measured inputs
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    """Figures of the built cells at their drawn sizes."""

    side:          float        # MIM square of cw_unit, um
    fingers:       int          # switch fingers of fn_reset
    finger_width:  float        # um
    unit_ff:       dict         # extracted tile by measured corner
    strip_ff:      dict         # node strip of a tile to every net but its plate
    input_ff:      dict         # one live input by measured corner
    switch_ff:     dict         # open switch on a node by measured corner
    ron_kohm:      float        # worst over the rows and temperatures
    settle_ns:     float        # worst over the rows and temperatures
    bench_node_ff: float        # node of the settling bench, the switch's own excluded
    sigma_mv:      dict         # Monte Carlo sigma_in by corner
    nominal_mv:    dict         # offset without mismatch by corner

    @property
    def width(self):
        return self.fingers * self.finger_width

    @property
    def sigma_measured(self):
        return worst(self.sigma_mv, "sigma_in")[1]

    @property
    def offset_mv(self):
        return worst({name: abs(value) for name, value in self.nominal_mv.items()}, "nominal offset")[1]


def worst(figures, what):
    """(name, value) of the largest figure."""
    if not figures:
        raise BudgetError(f"no {what} of any corner")
    return max(figures.items(), key=lambda item: item[1])


def read_monte_carlo(path):
    """({corner: sigma_in}, {corner: nominal offset}) in mV from the header of the Monte Carlo table."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path}: no Monte Carlo table; run make mc")
    sigmas, nominals = {}, {}
    for line in path.read_text().splitlines():
        if not line.startswith("#") or "sigma_in" not in line:
            continue
        match = SIGMA_LINE.match(line)
        if not match:
            raise BudgetError(f"{path}: garbled sigma line {line!r}")
        corner = match.group(1)
        try:
            sigmas[corner] = float(match.group(3))
        except ValueError:
            raise BudgetError(f"{path}: sigma_in of {corner} reads {match.group(3)!r}") from None
        if match.group(5) is None:
            raise BudgetError(f"{path}: no nominal offset of {corner}; run make mc")
        try:
            nominals[corner] = float(match.group(5))
        except ValueError:
            raise BudgetError(f"{path}: nominal offset of {corner} reads {match.group(5)!r}") from None
    if not sigmas:
        raise BudgetError(f"{path}: no sigma_in line")
    return sigmas, nominals


def read_input_capacitance(path):
    """One live input in fF from a characterisation summary."""
    try:
        return input_capacitance_ff(path, TAIL_ON_STATE)
    except HandError as error:
        raise BudgetError(str(error)) from None


def read_bench_node(path=ROOT / RESET_DECK):
    """The node capacitance of the reset bench in fF, the switch's own excluded."""
    try:
        return deck_node_ff(path)
    except HandError as error:
        raise BudgetError(str(error)) from None


def spice_sizes(line):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in line.split() if "=" in word)}


def micrometres(text, where):
    match = re.fullmatch(r"([-+\d.eE]+)u", text)
    if not match:
        raise BudgetError(f"{where}: size {text!r} is not in um")
    return float(match.group(1))


def simulated_sizes(folder):
    """(MIM side, switch width) in um of the netlists that signoff simulated."""
    folder = Path(folder)
    tile, switch = folder / "cw_unit.spice", folder / "fn_reset.spice"
    for path in (tile, switch):
        if not path.is_file():
            raise BudgetError(f"{path}: no simulated netlist; run make signoff")
    sides = set()
    for line in tile.read_text().splitlines():
        if " cap_cmim " in f" {line} ":
            sizes = spice_sizes(line)
            if "w" not in sizes or "l" not in sizes:
                raise BudgetError(f"{tile}: cap_cmim without w and l")
            sides |= {micrometres(sizes["w"], tile), micrometres(sizes["l"], tile)}
    if len(sides) != 1:
        raise BudgetError(f"{tile}: MIM sides {sorted(sides)}, not one square")
    width = 0.0
    for line in switch.read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_lv_pmos" and re.fullmatch(r"R_B(__\w+)?", words[2]):
            width += micrometres(spice_sizes(line).get("w", ""), switch)
    if width <= 0:
        raise BudgetError(f"{switch}: no PMOS gated by R_B")
    return sides.pop(), width


def rows_of(values, names):
    """Every value of the named rows of values.csv, at every corner and temperature."""
    found = [value for (row, _), value in values.items() if row in names]
    if not found:
        raise BudgetError(f"no {' or '.join(names)} in the bench figures")
    return found


def read_inputs(values_path, mc_path, tt_summary, ss_summary, deck=ROOT / RESET_DECK):
    side, width = simulated_sizes(Path(values_path).parent.parent / "netlists")
    drawn = (cw_unit.MIM_SIDE, fn_reset.SWITCH_WIDTH)
    if abs(side - drawn[0]) > 1e-6 or abs(width - drawn[1]) > 1e-6:
        raise BudgetError(f"the bench figures are of a {side:g} um MIM square and a {width:g} um switch, the "
                          f"generators draw {drawn[0]:g} um and {drawn[1]:g} um; rebuild and run make signoff")
    try:
        measured = Measured(values_path)
        unit = {corner: measured(UNIT_ROW, corner) for corner in ("tt", "ss")}
        strip = {corner: measured("cw_unit_ac.strip_ff", corner) for corner in ("tt", "ss")}
        switch = {corner: measured("fn_reset_dc.node_ff", corner) for corner in ("tt", "ss")}
    except HandError as error:
        raise BudgetError(str(error)) from None
    sigmas, nominals = read_monte_carlo(mc_path)
    return Inputs(side=cw_unit.MIM_SIDE, fingers=fn_reset.FINGERS, finger_width=fn_reset.PMOS_FINGER,
                  unit_ff=unit, strip_ff=strip,
                  input_ff={"tt": read_input_capacitance(tt_summary), "ss": read_input_capacitance(ss_summary)},
                  switch_ff=switch,
                  ron_kohm=max(rows_of(measured.values, RON_ROWS)),
                  settle_ns=max(rows_of(measured.values, SETTLE_ROWS)),
                  bench_node_ff=read_bench_node(deck),
                  sigma_mv=sigmas, nominal_mv=nominals)


# ----------------------------------------------------------------------------
# Scaling of the tile and the switch
# ----------------------------------------------------------------------------

def mim_pair_ff(side, cap):
    """Two MIM squares of the kit's model at a capacitor corner."""
    return SQUARES * (MIM_AREA_FF[cap] * side * side + MIM_PERIMETER_FF * 4 * side)


def tile_excess_ff(inputs):
    """Capacitance of the extracted tile beyond its two MIM squares, checked at ss."""
    excess = inputs.unit_ff["tt"] - mim_pair_ff(inputs.side, "typ")
    predicted = mim_pair_ff(inputs.side, "wcs") + excess
    if abs(inputs.unit_ff["ss"] - predicted) > EXCESS_AGREEMENT_FF:
        raise BudgetError(f"the extracted tile gives {inputs.unit_ff['ss']:.3f} fF at ss against {predicted:.3f} fF "
                          f"from the kit's wcs scaling of its tt value; the scaling is not trusted")
    return excess


def tile_area(side):
    return cw_unit.tile_width(SQUARES, side) * template.HEIGHT


def scaled_settle_ns(inputs, width, node_ff):
    """Settling of a node, the switch's own capacitance included, scaled from the measured width and node."""
    measured = inputs.bench_node_ff + inputs.switch_ff["ss"]
    return inputs.settle_ns * (inputs.width / width) * (node_ff / measured)


def switch_area(fingers):
    return fn_reset.cell_width(fingers) * template.HEIGHT


# ----------------------------------------------------------------------------
# Closure of one candidate
# ----------------------------------------------------------------------------

@dataclass
class Candidate:
    side:      float
    fingers:   int
    inputs:    Inputs = field(repr=False)
    excess_ff: float = field(repr=False)
    scale:     float = 1.0

    @property
    def width(self):
        return self.fingers * self.inputs.finger_width

    def unit_ff(self, where):
        return self.scale * (mim_pair_ff(self.side, where.cap) + self.excess_ff)

    def switch_ff(self, where):
        return self.inputs.switch_ff[where.measured] * self.width / self.inputs.width

    def strip_ff(self, where):
        return self.inputs.strip_ff[where.measured]

    def node_ff(self, where):
        return (UNITS_PER_NODE * (self.unit_ff(where) + self.strip_ff(where))
                + LIVE_INPUTS * self.inputs.input_ff[where.measured] + self.switch_ff(where) + WIRING_FF)

    def unit_mv(self, where):
        return 1000 * where.vdd * self.unit_ff(where) / self.node_ff(where)

    def margin_mv(self, where):
        unit = self.unit_mv(where)
        return (0.5 - UNIT_ERROR_SHARE - STEERING_SHARE) * unit - KICK_MV - self.inputs.offset_mv

    def least_margin(self):
        """(corner, margin in mV) of the corner with the least margin."""
        return min(((where.name, self.margin_mv(where)) for where in CLOSURE_CORNERS), key=lambda item: item[1])

    @property
    def largest_node_ff(self):
        return max(self.node_ff(where) for where in CLOSURE_CORNERS)

    @property
    def ron_kohm(self):
        return self.inputs.ron_kohm * self.inputs.width / self.width

    @property
    def settle_ns(self):
        return scaled_settle_ns(self.inputs, self.width, self.largest_node_ff)

    @property
    def area_um2(self):
        return UNITS_PER_NODE * tile_area(self.side) + switch_area(self.fingers)

    @property
    def drawable(self):
        return cw_unit.drawable(self.side)

    def meets(self):
        return (self.drawable and self.least_margin()[1] >= SIGMAS * SIGMA_LIMIT_MV
                and self.ron_kohm <= RON_LIMIT_KOHM and self.settle_ns <= SETTLE_LIMIT_NS)


def least_unit_ff(candidate, steps=40):
    """The tile at tt below which the candidate's margin falls under the limit, every corner scaled alike."""
    low, high = 0.5, 2.0
    for _ in range(steps):
        middle = (low + high) / 2
        trial = Candidate(candidate.side, candidate.fingers, candidate.inputs, candidate.excess_ff, middle)
        if trial.least_margin()[1] >= SIGMAS * SIGMA_LIMIT_MV:
            high = middle
        else:
            low = middle
    tt = next(where for where in CLOSURE_CORNERS if where.name == "tt")
    return Candidate(candidate.side, candidate.fingers, candidate.inputs, candidate.excess_ff, high).unit_ff(tt)


def least_switch(side, inputs, excess, counts=FINGER_COUNTS):
    """The candidate of a side with the fewest fingers that meets the switch limits, else the most fingers."""
    trials = [Candidate(side, count, inputs, excess) for count in counts]
    for trial in trials:
        if trial.ron_kohm <= RON_LIMIT_KOHM and trial.settle_ns <= SETTLE_LIMIT_NS:
            return trial
    return trials[-1]


def candidates(inputs, sides=SIDES, counts=FINGER_COUNTS):
    excess = tile_excess_ff(inputs)
    return [least_switch(side, inputs, excess, counts) for side in sides]


def choose(found):
    """The candidate of least node area that meets every limit; the smaller tile on a tie."""
    passing = [candidate for candidate in found if candidate.meets()]
    if not passing:
        best = max(found, key=lambda candidate: candidate.least_margin()[1])
        raise BudgetError(f"no candidate meets the budget; the best leaves {best.least_margin()[1]:.2f} mV at "
                          f"{best.side:g} um, against {SIGMAS * SIGMA_LIMIT_MV:g} mV")
    return min(passing, key=lambda candidate: (candidate.area_um2, candidate.side))


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def closure_rows(chosen):
    """(quantity, value, unit, source) of the inequality at the chosen point."""
    inputs = chosen.inputs
    tt, slow = (next(where for where in CLOSURE_CORNERS if where.name == name) for name in ("tt", BINDING))
    corner, least = chosen.least_margin()
    return [
        ("MIM square of the unit tile", chosen.side, "um", f"chosen; {inputs.side:g} um drawn"),
        ("reset switch width", chosen.width, "um", f"chosen; {inputs.width:g} um drawn"),
        ("unit tile Cu at tt", chosen.unit_ff(tt), "fF", "kit cap_cmim at the side, with the extracted tile's wiring"),
        ("unit tile Cu at ss, MIM bcs", chosen.unit_ff(slow), "fF", "the same at cap_bcs"),
        ("least unit tile Cu at tt that closes", least_unit_ff(chosen), "fF", "every corner scaled alike"),
        ("one live input with the tails on, tt", inputs.input_ff["tt"], "fF", "characterisation, PHI stepped alone"),
        ("one live input with the tails on, ss", inputs.input_ff["ss"], "fF", "characterisation, PHI stepped alone"),
        ("node strip of one tile, ss", chosen.strip_ff(slow), "fF", "cw_unit_ac, node to every net but its plate"),
        ("open switch on the node, ss", chosen.switch_ff(slow), "fF",
         f"fn_reset_dc node_ff at ss, scaled from {inputs.width:g} um"),
        ("node wiring", WIRING_FF, "fF", "allowance until the routed slice measures the node routes"),
        ("node capacitance Ctot at tt", chosen.node_ff(tt), "fF",
         f"{UNITS_PER_NODE} tiles, {LIVE_INPUTS} inputs, switch and wiring"),
        ("node capacitance Ctot at ss, MIM bcs", chosen.node_ff(slow), "fF", "the same at ss with the MIM at bcs"),
        ("largest node capacitance", chosen.largest_node_ff, "fF", "largest of the three corners; the reset benches' node"),
        ("unit u at tt", chosen.unit_mv(tt), "mV", "VDD Cu / Ctot at 1.2 V"),
        ("unit u at ss, MIM bcs", chosen.unit_mv(slow), "mV", "VDD Cu / Ctot at 1.08 V"),
        ("half a unit at ss, MIM bcs", chosen.unit_mv(slow) / 2, "mV", "0.5 u"),
        ("unit error", UNIT_ERROR_SHARE * chosen.unit_mv(slow), "mV", "2 % of 3.5 u, until the weights bench"),
        ("gate-load steering", STEERING_SHARE * chosen.unit_mv(slow), "mV", "1.5 % of 3.5 u, until pop73_timing"),
        ("kick residual", KICK_MV, "mV", "2 mV, until pop73_timing"),
        ("systematic offset", inputs.offset_mv, "mV", "extracted gate without mismatch, larger of tt and ss"),
        ("margin left", least, "mV", f"least over tt, ss and ss with the MIM at bcs ({corner})"),
        ("sigma_in at the limit", SIGMA_LIMIT_MV, "mV", "decision budget"),
        ("margin left over sigma_in at the limit", least / SIGMA_LIMIT_MV, "", f"at least {SIGMAS:g}"),
        ("sigma_in measured", inputs.sigma_measured, "mV", "make mc, larger of tt and ss"),
        ("margin left over sigma_in measured", least / inputs.sigma_measured, "", ""),
        ("switch on-resistance", chosen.ron_kohm, "kOhm",
         f"worst fn_reset_dc row, scaled from {inputs.width:g} um; at most {RON_LIMIT_KOHM:g}"),
        ("switch settling to 0.1 mV", chosen.settle_ns, "ns",
         f"worst fn_reset_dc row, scaled to the largest node; at most {SETTLE_LIMIT_NS:g}"),
    ]


CANDIDATE_COLUMNS = ["side_um", "fingers", "width_um", "unit_tt_ff", "unit_ss_mim_bcs_ff", "node_tt_ff",
                     "node_largest_ff", "unit_tt_mv", "unit_ss_mim_bcs_mv", "margin_mv", "margin_sigmas",
                     "ron_kohm", "settle_ns", "area_um2", "verdict"]


def candidate_row(candidate, chosen):
    tt, slow = (next(where for where in CLOSURE_CORNERS if where.name == name) for name in ("tt", BINDING))
    margin = candidate.least_margin()[1]
    verdict = ("chosen" if candidate is chosen else "meets" if candidate.meets()
               else "misses" if candidate.drawable else "no Vmim array on MIM.d")
    return [f"{candidate.side:g}", candidate.fingers, f"{candidate.width:g}", f"{candidate.unit_ff(tt):.2f}",
            f"{candidate.unit_ff(slow):.2f}", f"{candidate.node_ff(tt):.1f}", f"{candidate.largest_node_ff:.1f}",
            f"{candidate.unit_mv(tt):.2f}", f"{candidate.unit_mv(slow):.2f}", f"{margin:.2f}",
            f"{margin / SIGMA_LIMIT_MV:.3f}", f"{candidate.ron_kohm:.3f}", f"{candidate.settle_ns:.3f}",
            f"{candidate.area_um2:.1f}", verdict]


def write_table(path, title, provenance, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        stream.write("\n".join([f"# {title}, generated by {GENERATOR}; do not edit", *provenance]) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)
    return path


def write_closure(chosen, path, provenance):
    rows = [[name, f"{value:.4g}", unit, source] for name, value, unit, source in closure_rows(chosen)]
    return write_table(path, "sttl_sense_x1 decision budget", provenance, ["quantity", "value", "unit", "source"],
                       rows)


def write_candidates(found, chosen, path, provenance):
    rows = [candidate_row(candidate, chosen) for candidate in found]
    return write_table(path, "unit tile and reset switch candidates", provenance, CANDIDATE_COLUMNS, rows)


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def report(chosen):
    tt, slow = (next(where for where in CLOSURE_CORNERS if where.name == name) for name in ("tt", BINDING))
    least = chosen.least_margin()[1]
    inputs = chosen.inputs
    print(f"chosen: MIM square {chosen.side:g} um ({inputs.side:g} um drawn), switch {chosen.fingers} fingers, "
          f"{chosen.width:g} um ({inputs.width:g} um drawn)")
    print(f"  Cu {chosen.unit_ff(tt):.2f} fF at tt, {chosen.unit_ff(slow):.2f} fF at ss with the MIM at bcs, "
          f"at least {least_unit_ff(chosen):.2f} fF at tt to close; "
          f"node {chosen.node_ff(tt):.1f} fF at tt, {chosen.largest_node_ff:.1f} fF at most")
    print(f"  u {chosen.unit_mv(tt):.2f} mV at tt, {chosen.unit_mv(slow):.2f} mV at ss with the MIM at bcs")
    print(f"  margin {least:.2f} mV = {least / SIGMA_LIMIT_MV:.2f} sigma_in at the limit, "
          f"{least / inputs.sigma_measured:.2f} at the measured {inputs.sigma_measured:.3f} mV "
          f"(at least {SIGMAS:g}); systematic offset {inputs.offset_mv:.3f} mV")
    print(f"  switch {chosen.ron_kohm:.3f} kOhm, settles in {chosen.settle_ns:.3f} ns")
    print(f"  reset benches' node without the switch: {chosen.largest_node_ff - chosen.switch_ff(slow):.0f} fF")
    if (chosen.side, chosen.fingers) != (inputs.side, inputs.fingers):
        print("  the drawn cells differ from the chosen point: redraw cw_unit and fn_reset and run the study again")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Close the decision budget and size tile and switch.")
    parser.add_argument("--mc", type=Path, default=Path("doc/cells/sttl_sense_x1_mc.csv"))
    parser.add_argument("--tt", type=Path, default=Path("build/lib/udtally_tt.json"))
    parser.add_argument("--ss", type=Path, default=Path("build/lib/udtally_ss.json"))
    parser.add_argument("--values", type=Path, default=Path("build/signoff/udtally/spec/values.csv"))
    parser.add_argument("--closure", type=Path, default=CLOSURE_OUT)
    parser.add_argument("--candidates", type=Path, default=CANDIDATES_OUT)
    options = parser.parse_args(argv)
    try:
        inputs = read_inputs(options.values, options.mc, options.tt, options.ss)
        found = candidates(inputs)
        chosen = choose(found)
        commit = run_commit(ROOT, (options.closure, options.candidates))
        provenance = [f"# commit {commit}; sigma_in and nominal offset of {options.mc}, input capacitance of "
                      f"{options.tt} and {options.ss}, tile and switch figures of {options.values}"]
        write_closure(chosen, options.closure, provenance)
        write_candidates(found, chosen, options.candidates, provenance)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    report(chosen)
    print(f"written: {options.closure}, {options.candidates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
