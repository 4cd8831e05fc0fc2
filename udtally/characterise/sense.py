# ============================================================================
# sense.py   characterisation of the STTL sense gates
# ============================================================================

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from udtally.characterise.corners import header
from udtally.characterise.simulate import (DELAY_THRESHOLD, LEAKAGE_GMIN, OPTIONS, SETTLED, SLEW_LOWER, SLEW_UPPER,
                                           Cell, Run, execute, node)
from udtally.characterise.summary import common_figures

# ----------------------------------------------------------------------------
# Operating levels
# ----------------------------------------------------------------------------

# PHI and TH swing 22 mV about T, the smallest difference that the macro
# resolves (a half unit at ss), so every figure is taken at that input.
# signoff's levels of the cell state the same swing.
HELD_SHARE         = 0.75
HALF_SWING         = 0.011

# S, the common source, is left to the cell as in the macro; T is held.
OPEN_PINS          = ("S",)

# E_B rises from 0 at QUIET_NS and E falls TAIL_LEAD_NS later, as the TAIL
# and RESET steps of the macro give it. The lead is the largest that the
# tail_lead bench asks for, at E1 or E2 and at any of its corners, rounded
# up; hand_check holds it there.
# E stays low for SETTLE_NS, because the diode loads settle slowly at ss and
# the precharge delay moves by 8 % when E rises after 3 ns. A decision with
# the data at a setup or hold limit is judged DECIDE_NS after the later edge.
QUIET_NS           = 0.2
TAIL_LEAD_NS       = 3.5
LEAD_NS            = QUIET_NS + TAIL_LEAD_NS
SETTLE_NS          = 5.0
DECIDE_NS          = 4.0
MARGIN_NS          = 0.1
MAX_STEP_PS        = 5.0

# Setup and hold are taken at the slew that signoff gives the edges which
# lead up to a measurement, at the lightest load. Each bounds a push-out of
# the decision by PUSH_OUT of its delay with the data far from the edge; the
# setup of E_B to E falling bounds it against a tail that rose TAIL_SPAN_NS
# before E fell.
CONSTRAINT_SLEW_NS = 0.05
PUSH_OUT           = 0.10
SEARCH_STEPS       = 9
SEARCH_SPAN_NS     = (-0.2, 0.6)
TAIL_SPAN_NS       = (0.0, 6.0)

# ----------------------------------------------------------------------------
# Liberty view
# ----------------------------------------------------------------------------

# E high precharges both nodes; E falling stores the comparison. PHI and TH
# are complements at every legal input, so IQB is the inverse of IQ once
# stored.
STATETABLE_INPUTS  = "E PHI TH"
STATETABLE_NODES   = "IQ IQB"
STATETABLE         = ("H - - : - - : H H", "F H L : - - : H L", "F L H : - - : L H", "L - - : - - : N N")
FUNCTIONS          = {"Q": "IQ", "Q_B": "IQB"}
LEGAL              = "(PHI ^ TH) & (E | E_B)"
LEGAL_ENABLES      = ((1, 0), (1, 1), (0, 1))          # (E, E_B): precharge, TAIL lead, evaluation


class SenseError(Exception):
    """A sense gate cannot be characterised."""


def input_volts(corner, level):
    """Volts of PHI or TH at logic level 0 or 1."""
    middle = HELD_SHARE * corner.vdd
    return round(middle + (HALF_SWING if level else -HALF_SWING), 9)


def ramp_ns(slew_ns):
    return slew_ns / (SLEW_UPPER - SLEW_LOWER)


def pwl(start, events):
    """PWL text of a source at start volts, then each (middle time ns, volts, slew ns) in order."""
    points, level = [(0.0, start)], start
    for middle, volts, slew in events:
        ramp = ramp_ns(slew)
        begin = middle - ramp / 2
        if begin <= points[-1][0]:
            raise SenseError(f"an edge at {middle:g} ns overlaps the one before it")
        points += [(begin, level), (begin + ramp, volts)]
        level = volts
    return " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)


def decision(phi):
    """(falling output, standing output) once the gate has stored PHI at level phi."""
    return ("Q_B", "Q") if phi else ("Q", "Q_B")


def liberty_state(phi, enables):
    e, e_b = enables
    words = ["E" if e else "!E", "E_B" if e_b else "!E_B", "PHI" if phi else "!PHI", "!TH" if phi else "TH"]
    return " & ".join(words)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Deck:
    """One transient of the gate, each input from its own source, Q and Q_B loaded alike."""

    def __init__(self, cell, corner, title, load_ff, stop_ns):
        self.cell, self.corner, self.stop, self.measures = cell, corner, stop_ns, []
        self.lines = [f"* {cell.name}: {title}", header(corner).rstrip(), f".include {cell.netlist.resolve()}",
                      f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"]
        for port, volts in {**cell.supplies, **cell.held}.items():
            self.lines.append(f"v{node(port)} {node(port)} 0 {volts:.6g}")
        for port in cell.outputs:
            self.lines.append(f"c{node(port)} {node(port)} 0 {load_ff:g}f")

    def source(self, pin, text):
        self.lines.append(f"v{node(pin)} {node(pin)} 0 {text}")

    def tail(self, vdd, rise_at):
        """E_B rising from 0 with its middle at rise_at ns, at the constraint slew."""
        self.source("E_B", f"pwl({pwl(0.0, [(rise_at, vdd, CONSTRAINT_SLEW_NS)])})")

    def measure(self, name, text):
        self.measures.append(name)
        self.lines.append(f".meas tran {name} {text}")

    def crossing(self, name, trigger, trigger_edge, target, target_edge, after_ns, levels):
        self.measure(name, f"trig v({node(trigger)}) val={levels[0]:.6g} {trigger_edge}=1 td={after_ns:.6g}n "
                           f"targ v({node(target)}) val={levels[1]:.6g} {target_edge}=1 td={after_ns:.6g}n")

    def charge(self, name, port, opens, closes):
        self.measure(f"charge_{name}", f"integ i(v{node(port)}) from={opens:.6g}n to={closes:.6g}n")
        self.measure(f"current_{name}", f"find i(v{node(port)}) at={closes:.6g}n")

    def text(self):
        return "\n".join(self.lines + [OPTIONS, f".tran 1p {self.stop:.6g}n 0 {MAX_STEP_PS:g}p", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Plan
# ----------------------------------------------------------------------------

class SensePlan:
    """The runs that characterise one sense gate at one corner."""

    def __init__(self, name, corner, module, ports, netlist, size, folder, slews, loads):
        self.name, self.corner, self.module, self.slews, self.loads = name, corner, module, slews, loads
        self.width, self.height = size
        self.folder = Path(folder) / corner.name / name
        pins = module.PINS
        supplies = {pin: (corner.vdd if use == "POWER" else 0.0) for pin, (_, use) in pins.items() if use in ("POWER", "GROUND")}
        inputs = [pin for pin, (direction, _) in pins.items() if direction == "INPUT"]
        outputs = [pin for pin, (direction, _) in pins.items() if direction == "OUTPUT"]
        passive = [pin for pin, (direction, use) in pins.items() if direction == "INOUT" and use == "SIGNAL"]
        held = {pin: round(HELD_SHARE * corner.vdd, 9) for pin in passive if pin not in OPEN_PINS}
        self.cell = Cell(name, netlist, ports, supplies, inputs, outputs, passive, held)
        if sorted(inputs) != ["E", "E_B", "PHI", "TH"] or sorted(outputs) != ["Q", "Q_B"]:
            raise SenseError(f"{name}: a sense gate has the inputs PHI TH E E_B and the outputs Q Q_B, "
                             f"not {' '.join(inputs)} and {' '.join(outputs)}")
        self.functions = dict(FUNCTIONS)
        self.supply = next(port for port, volts in supplies.items() if volts > 0)
        self.edges, self.swaps, self.step, self.tail, self.leakage, self.constraints = {}, {}, None, None, None, {}

    def common_figures(self):
        return common_figures(self.cell, self.width, self.height)

    # ------------------------------------------------------------------------
    # E falls with the tail on, the gate decides, E rises
    # ------------------------------------------------------------------------

    def edge_run(self, phi, slew, load, tag):
        vdd, ramp = self.corner.vdd, ramp_ns(slew)
        fall_at = LEAD_NS + ramp / 2
        rise_at = fall_at + ramp + SETTLE_NS
        windows = {"fall": (fall_at - ramp / 2 - MARGIN_NS, rise_at - ramp / 2 - MARGIN_NS),
                   "rise": (rise_at - ramp / 2 - MARGIN_NS, rise_at + ramp / 2 + SETTLE_NS)}
        falling, standing = decision(phi)
        deck = Deck(self.cell, self.corner, f"E falls and rises, PHI={phi}, slew {slew:g} ns, load {load:g} fF",
                    load, windows["rise"][1] + MARGIN_NS)
        deck.source("PHI", f"{input_volts(self.corner, phi):.6g}")
        deck.source("TH", f"{input_volts(self.corner, 1 - phi):.6g}")
        deck.tail(vdd, fall_at - TAIL_LEAD_NS)
        deck.source("E", f"pwl({pwl(vdd, [(fall_at, 0.0, slew), (rise_at, vdd, slew)])})")
        middle, lower, upper = (vdd * share for share in (DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER))
        for edge, (opens, closes) in windows.items():
            deck.crossing(f"delay_{edge}", "E", edge, falling, edge, opens, (middle, middle))
            first, last = (lower, upper) if edge == "rise" else (upper, lower)
            deck.crossing(f"slew_{edge}", falling, edge, falling, edge, opens, (first, last))
            for output in (falling, standing):
                deck.measure(f"end_{node(output)}_{edge}", f"find v({node(output)}) at={closes:.6g}n")
            deck.measure(f"least_{edge}", f"min v({node(standing)}) from={opens:.6g}n to={closes:.6g}n")
            deck.charge(f"supply_{edge}", self.supply, opens, closes)
            deck.charge(f"e_{edge}", "E", opens, closes)
        run = Run(f"{self.name} at {self.corner.name}, E edges with PHI={phi}, slew {slew:g} ns, load {load:g} fF",
                  self.folder / tag, deck.text(), deck.measures)
        run.phi, run.slew, run.load, run.falling, run.standing = phi, slew, load, falling, standing
        run.windows = {edge: (opens * 1e-9, closes * 1e-9) for edge, (opens, closes) in windows.items()}
        return run

    def edge_figures(self, run, edge):
        """Delay and slew in ns and energy in fJ of the falling output on one E edge; a wrong result raises."""
        values, vdd = run.values, self.corner.vdd
        where = f"{run.label}, E {edge}, in {run.folder}"
        low = values[f"end_{node(run.falling)}_{edge}"]
        high = values[f"end_{node(run.standing)}_{edge}"]
        if edge == "fall" and (low > SETTLED * vdd or high < (1 - SETTLED) * vdd):
            raise SenseError(f"{where}: {run.falling} ends at {low:.3g} V and {run.standing} at {high:.3g} V, "
                             f"so the gate did not store PHI={run.phi}")
        if edge == "rise" and min(low, high) < (1 - SETTLED) * vdd:
            raise SenseError(f"{where}: Q and Q_B end at {low:.3g} and {high:.3g} V, not both high")
        if values[f"least_{edge}"] < 0.5 * vdd:
            raise SenseError(f"{where}: {run.standing} dips to {values[f'least_{edge}']:.3g} V, past half the swing")
        delay, slew = values[f"delay_{edge}"], values[f"slew_{edge}"]
        if delay <= 0 or slew <= 0:
            raise SenseError(f"{where}: delay {delay * 1e12:.4g} ps and slew {slew * 1e12:.4g} ps must be positive")
        opens, closes = run.windows[edge]
        delivered = -(values[f"charge_supply_{edge}"] - values[f"current_supply_{edge}"] * (closes - opens))
        energy = vdd * delivered - (run.load * 1e-15 * vdd ** 2 if edge == "rise" else 0.0)
        return delay * 1e9, slew * 1e9, energy * 1e15

    # ------------------------------------------------------------------------
    # Setup and hold: PHI and TH swap at a gap from E falling
    # ------------------------------------------------------------------------

    def swap_run(self, kind, phi_after, gap_ns, tag):
        """PHI and TH swap so that PHI ends at phi_after, gap ns before (setup) or after (hold) E falls."""
        vdd, slew = self.corner.vdd, CONSTRAINT_SLEW_NS
        ramp = ramp_ns(slew)
        early = gap_ns if kind == "setup" else -gap_ns
        fall_at = LEAD_NS + ramp + max(0.0, early)
        swap_at = fall_at - early
        stop = max(fall_at, swap_at) + ramp + DECIDE_NS
        phi_before = 1 - phi_after
        deck = Deck(self.cell, self.corner, f"{kind}, PHI to {phi_after} {gap_ns * 1000:.1f} ps from E falling",
                    self.loads[0], stop)
        deck.tail(vdd, fall_at - TAIL_LEAD_NS)
        deck.source("E", f"pwl({pwl(vdd, [(fall_at, 0.0, slew)])})")
        for pin, before in (("PHI", phi_before), ("TH", phi_after)):
            deck.source(pin, f"pwl({pwl(input_volts(self.corner, before), [(swap_at, input_volts(self.corner, 1 - before), slew)])})")
        stored = phi_after if kind == "setup" else phi_before
        falling, standing = decision(stored)
        opens = fall_at - ramp / 2 - MARGIN_NS
        middle = vdd * DELAY_THRESHOLD
        deck.crossing("delay", "E", "fall", falling, "fall", opens, (middle, middle))
        closes = stop - MARGIN_NS
        deck.measure("falling_end", f"find v({node(falling)}) at={closes:.6g}n")
        deck.measure("standing_end", f"find v({node(standing)}) at={closes:.6g}n")
        deck.measure("standing_least", f"min v({node(standing)}) from={opens:.6g}n to={closes:.6g}n")
        run = Run(f"{self.name} at {self.corner.name}, {kind} of PHI to {phi_after} at {gap_ns * 1000:.1f} ps",
                  self.folder / tag, deck.text(), deck.measures, optional=("delay",))
        return run

    def stored(self, run):
        """(whether the gate stored the wanted level with no glitch past half the swing, delay in ns or None)."""
        vdd, values = self.corner.vdd, run.values
        right = values["falling_end"] < SETTLED * vdd and values["standing_end"] > (1 - SETTLED) * vdd
        glitch = (vdd - values["standing_least"]) / vdd
        delay = values["delay"]
        return right and glitch < 0.5 and delay is not None, None if delay is None else delay * 1e9

    def lead_run(self, phi, lead_ns, tag):
        """E_B rises lead ns before E falls, PHI held at phi: the TAIL lead of one decision."""
        vdd, slew = self.corner.vdd, CONSTRAINT_SLEW_NS
        ramp = ramp_ns(slew)
        fall_at = QUIET_NS + ramp + lead_ns
        stop = fall_at + ramp + DECIDE_NS
        deck = Deck(self.cell, self.corner, f"E_B rises {lead_ns * 1000:.1f} ps before E falls, PHI={phi}",
                    self.loads[0], stop)
        deck.tail(vdd, fall_at - lead_ns)
        deck.source("E", f"pwl({pwl(vdd, [(fall_at, 0.0, slew)])})")
        deck.source("PHI", f"{input_volts(self.corner, phi):.6g}")
        deck.source("TH", f"{input_volts(self.corner, 1 - phi):.6g}")
        falling, standing = decision(phi)
        opens, closes = fall_at - ramp / 2 - MARGIN_NS, stop - MARGIN_NS
        middle = vdd * DELAY_THRESHOLD
        deck.crossing("delay", "E", "fall", falling, "fall", opens, (middle, middle))
        deck.measure("falling_end", f"find v({node(falling)}) at={closes:.6g}n")
        deck.measure("standing_end", f"find v({node(standing)}) at={closes:.6g}n")
        deck.measure("standing_least", f"min v({node(standing)}) from={opens:.6g}n to={closes:.6g}n")
        return Run(f"{self.name} at {self.corner.name}, TAIL lead with PHI={phi} at {lead_ns * 1000:.1f} ps",
                   self.folder / tag, deck.text(), deck.measures, optional=("delay",))

    def bounded_search(self, attempt, span, what):
        """Least gap in ns within span at which attempt stores the wanted level, pushed out by at most PUSH_OUT."""
        low, high = span
        settled, reference = attempt(high)
        if not settled:
            raise SenseError(f"{self.name} at {self.corner.name}: {what} fails even at {high:g} ns")
        limit = reference * (1 + PUSH_OUT)

        def passes(gap):
            ok, delay = attempt(gap)
            return ok and delay <= limit

        if passes(low):
            raise SenseError(f"{self.name} at {self.corner.name}: {what} holds even at {low:g} ns")
        for _ in range(SEARCH_STEPS):
            middle = (low + high) / 2
            if passes(middle):
                high = middle
            else:
                low = middle
        return high

    def search(self, kind, phi_after):
        """Setup or hold of PHI to phi_after against E falling, in ns."""
        count = 0

        def attempt(gap):
            nonlocal count
            count += 1
            return self.stored(execute(self.swap_run(kind, phi_after, gap, f"{kind}.phi{phi_after}.{count:02d}")))

        return self.bounded_search(attempt, SEARCH_SPAN_NS, f"{kind} of PHI to {phi_after}")

    def tail_search(self, phi):
        """Least time in ns from E_B rising to E falling that keeps the decision of PHI=phi within PUSH_OUT."""
        count = 0

        def attempt(lead):
            nonlocal count
            count += 1
            return self.stored(execute(self.lead_run(phi, lead, f"tail.phi{phi}.{count:02d}")))

        return self.bounded_search(attempt, TAIL_SPAN_NS, f"the TAIL lead with PHI={phi}")

    # ------------------------------------------------------------------------
    # Input charge: PHI and TH swap in each legal enable state
    # ------------------------------------------------------------------------

    def swap_charge_run(self, enables, tag):
        vdd, slew = self.corner.vdd, self.slews[1]
        e, e_b = enables
        start = LEAD_NS + 2 * MARGIN_NS
        swaps = {"rise": start + SETTLE_NS / 3, "fall": start + 2 * SETTLE_NS / 3}
        stop = swaps["fall"] + SETTLE_NS / 3
        deck = Deck(self.cell, self.corner, f"PHI and TH swap with E={e} E_B={e_b}", self.loads[0], stop)
        deck.source("E_B", f"{vdd * e_b:.6g}")
        deck.source("E", f"{vdd:.6g}" if e else f"pwl({pwl(vdd, [(LEAD_NS, 0.0, self.slews[0])])})")
        for pin, first in (("PHI", 0), ("TH", 1)):
            events = [(swaps["rise"], input_volts(self.corner, 1 - first), slew),
                      (swaps["fall"], input_volts(self.corner, first), slew)]
            deck.source(pin, f"pwl({pwl(input_volts(self.corner, first), events)})")
        third = SETTLE_NS / 3
        for edge, at in swaps.items():
            deck.charge(f"phi_{edge}", "PHI", at - third / 2, at + third / 2)
            deck.charge(f"th_{edge}", "TH", at - third / 2, at + third / 2)
        run = Run(f"{self.name} at {self.corner.name}, PHI and TH swap with E={e} E_B={e_b}",
                  self.folder / tag, deck.text(), deck.measures)
        run.span = third * 1e-9
        return run

    def step_run(self, tag):
        """PHI steps up and down by the input swing with TH at T, E and E_B high: one node moving, as a plate step moves it."""
        vdd, slew = self.corner.vdd, self.slews[1]
        start = LEAD_NS + 2 * MARGIN_NS
        steps = {"rise": start + SETTLE_NS / 3, "fall": start + 2 * SETTLE_NS / 3}
        deck = Deck(self.cell, self.corner, "PHI steps with TH at T, E and E_B high", self.loads[0],
                    steps["fall"] + SETTLE_NS / 3)
        deck.source("E", f"{vdd:.6g}")
        deck.source("E_B", f"{vdd:.6g}")
        deck.source("TH", f"{HELD_SHARE * vdd:.6g}")
        events = [(steps["rise"], input_volts(self.corner, 1), slew), (steps["fall"], input_volts(self.corner, 0), slew)]
        deck.source("PHI", f"pwl({pwl(input_volts(self.corner, 0), events)})")
        third = SETTLE_NS / 3
        for edge, at in steps.items():
            deck.charge(f"phi_{edge}", "PHI", at - third / 2, at + third / 2)
        run = Run(f"{self.name} at {self.corner.name}, PHI steps alone", self.folder / tag, deck.text(), deck.measures)
        run.span = third * 1e-9
        return run

    def tail_run(self, tag):
        """E_B rises and falls with E high: the TAIL step and its return."""
        vdd, slew = self.corner.vdd, self.slews[1]
        rise_at, fall_at = LEAD_NS, LEAD_NS + SETTLE_NS
        closes = fall_at + SETTLE_NS
        deck = Deck(self.cell, self.corner, "E_B rises and falls with E high", self.loads[0], closes + MARGIN_NS)
        deck.source("E", f"{vdd:.6g}")
        deck.source("PHI", f"{input_volts(self.corner, 1):.6g}")
        deck.source("TH", f"{input_volts(self.corner, 0):.6g}")
        deck.source("E_B", f"pwl({pwl(0.0, [(rise_at, vdd, slew), (fall_at, 0.0, slew)])})")
        deck.charge("e_b_rise", "E_B", rise_at - MARGIN_NS, fall_at - MARGIN_NS)
        deck.charge("e_b_fall", "E_B", fall_at - MARGIN_NS, closes)
        run = Run(f"{self.name} at {self.corner.name}, E_B rises and falls", self.folder / tag, deck.text(), deck.measures)
        run.windows = {"rise": (rise_at - MARGIN_NS, fall_at - MARGIN_NS), "fall": (fall_at - MARGIN_NS, closes)}
        return run

    def leakage_run(self):
        """Standing power of every legal state, evaluation states included, from one operating point each."""
        vdd = self.corner.vdd
        lines = [f"* {self.name}: standing power of {2 * len(LEGAL_ENABLES)} states", header(self.corner).rstrip(),
                 f".include {self.cell.netlist.resolve()}"]
        measures, prints = [], []
        self.states = [(phi, enables) for enables in LEGAL_ENABLES for phi in (0, 1)]
        for at, (phi, (e, e_b)) in enumerate(self.states):
            nets = {port: f"s{at}_{node(port)}" for port in self.cell.ports}
            lines.append(f"xs{at} {' '.join(nets[port] for port in self.cell.ports)} {self.name}")
            sources = {**self.cell.supplies, **self.cell.held, "E": vdd * e, "E_B": vdd * e_b,
                       "PHI": input_volts(self.corner, phi), "TH": input_volts(self.corner, 1 - phi)}
            for port, volts in sources.items():
                lines.append(f"v{nets[port]} {nets[port]} 0 {volts:.6g}")
            if not e:
                # a resolved latch has two stable states; start it in the one that PHI chose
                falling, standing = decision(phi)
                winner, loser = ("a", "b") if phi else ("b", "a")
                lines += [f".nodeset v(xs{at}.{winner})={vdd:.6g} v(xs{at}.{loser})=0",
                          f".nodeset v({nets[falling]})=0 v({nets[standing]})={vdd:.6g}"]
            prints.append(f"let leakage_{at} = -({vdd:.6g} * i(v{nets[self.supply]}))")
            measures.append(f"leakage_{at}")
            for output in self.cell.outputs:
                prints.append(f"let level_{at}_{node(output)} = v({nets[output]})")
                measures.append(f"level_{at}_{node(output)}")
        lines += [f".option gmin={LEAKAGE_GMIN:g}", ".control", "op"]
        lines += prints + [f"print {name}" for name in measures] + ["quit", ".endc", ".end"]
        self.leakage = Run(f"{self.name} at {self.corner.name}, standing power", self.folder / "leakage",
                           "\n".join(lines) + "\n", measures)
        return self.leakage

    # ------------------------------------------------------------------------
    # Runs and figures
    # ------------------------------------------------------------------------

    def runs(self):
        """The runs that need no search; searches run afterwards in constraints()."""
        for i, slew in enumerate(self.slews):
            for j, load in enumerate(self.loads):
                for phi in (0, 1):
                    run = self.edge_run(phi, slew, load, f"E.phi{phi}.s{i}l{j}")
                    self.edges[phi, i, j] = run
                    yield run
        for enables in LEGAL_ENABLES:
            run = self.swap_charge_run(enables, f"swap.e{enables[0]}{enables[1]}")
            self.swaps[enables] = run
            yield run
        self.step = self.step_run("PHI.step")
        yield self.step
        self.tail = self.tail_run("E_B.ramp")
        yield self.tail
        yield self.leakage_run()

    def constraints_search(self, jobs):
        """Setup and hold of PHI (TH swaps with it) to E falling, both levels, and the TAIL lead, in ns."""
        keys = [(kind, phi) for kind in ("setup", "hold") for phi in (1, 0)] + [("tail", 1), ("tail", 0)]

        def find(key):
            kind, phi = key
            return self.tail_search(phi) if kind == "tail" else self.search(kind, phi)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            found = list(pool.map(find, keys))
        self.constraints = dict(zip(keys, found))
        return self.constraints

    def figures(self):
        vdd = self.corner.vdd
        figures = self.common_figures() | {"arcs": [], "input_energy": [], "constraints": [],
                                                "statetable": {"inputs": STATETABLE_INPUTS, "nodes": STATETABLE_NODES,
                                                               "table": list(STATETABLE)}}

        # E to Q and Q_B, the output that falls on E falling
        for output, phi in (("Q", 0), ("Q_B", 1)):
            entry = {"from": "E", "to": output, "sense": "positive_unate", "side_states": [{"PHI": phi, "TH": 1 - phi, "E_B": 1}]}
            for edge, moves in (("rise", "rise"), ("fall", "fall")):
                tables = [[[None] * len(self.loads) for _ in self.slews] for _ in range(3)]
                for i in range(len(self.slews)):
                    for j in range(len(self.loads)):
                        for table, value in zip(tables, self.edge_figures(self.edges[phi, i, j], edge)):
                            table[i][j] = value
                entry[f"cell_{moves}"], entry[f"{moves}_transition"], entry[f"{moves}_energy_fj"] = tables
            figures["arcs"].append(entry)

        # setup and hold, PHI and TH alike since they swap together
        for pin in ("PHI", "TH"):
            for kind in ("setup", "hold"):
                # PHI rising stores 1 on PHI; TH rising stores 0 on PHI
                rise = self.constraints[kind, 1 if pin == "PHI" else 0]
                fall = self.constraints[kind, 0 if pin == "PHI" else 1]
                figures["constraints"].append({"pin": pin, "related": "E", "type": f"{kind}_falling",
                                               "rise_ns": rise, "fall_ns": fall})

        # E_B rising before E falls, whichever level PHI stores
        lead = max(self.constraints["tail", 1], self.constraints["tail", 0])
        figures["constraints"].append({"pin": "E_B", "related": "E", "type": "setup_falling", "rise_ns": lead,
                                       "fall_ns": None})

        # pin capacitance, charge over swing; the Liberty takes the mean of the
        # enable states and the summary keeps each state for the decision budget
        swing = 2 * HALF_SWING
        figures["input_capacitance_pf"] = {}
        for enables, run in self.swaps.items():
            state = " & ".join(["E" if enables[0] else "!E", "E_B" if enables[1] else "!E_B"])
            charges = [abs(self.charge(run, f"{name}_{edge}", run.span)) for name in ("phi", "th") for edge in ("rise", "fall")]
            figures["input_capacitance_pf"][state] = sum(charges) / len(charges) / swing * 1e12
        charges = [abs(self.charge(self.step, f"phi_{edge}", self.step.span)) for edge in ("rise", "fall")]
        figures["input_capacitance_pf"]["E & E_B, PHI alone"] = sum(charges) / len(charges) / swing * 1e12
        for pin in ("PHI", "TH"):
            for edge in ("rise", "fall"):
                # PHI rises on the first swap and TH on the second
                which = edge if pin == "PHI" else {"rise": "fall", "fall": "rise"}[edge]
                charges = [abs(self.charge(run, f"{node(pin)}_{which}", run.span)) for run in self.swaps.values()]
                figures[f"{edge}_capacitance_pf"][pin] = sum(charges) / len(charges) / swing * 1e12
        charges = {edge: [abs(self.charge(run, f"e_{edge}", run.windows[edge][1] - run.windows[edge][0]))
                          for run in self.edges.values() if (run.slew, run.load) == (self.slews[1], self.loads[0])]
                   for edge in ("rise", "fall")}
        for edge, values in charges.items():
            figures[f"{edge}_capacitance_pf"]["E"] = sum(values) / len(values) / vdd * 1e12
        for edge in ("rise", "fall"):
            opens, closes = self.tail.windows[edge]
            figures[f"{edge}_capacitance_pf"]["E_B"] = abs(self.charge(self.tail, f"e_b_{edge}", (closes - opens) * 1e-9)) / vdd * 1e12
        for pin in figures["rise_capacitance_pf"]:
            figures["capacitance_pf"][pin] = (figures["rise_capacitance_pf"][pin] + figures["fall_capacitance_pf"][pin]) / 2

        # standing power of each legal state
        figures["leakage_nw"] = {}
        values = self.leakage.values
        for at, (phi, enables) in enumerate(self.states):
            wanted = {"Q": 1, "Q_B": 1} if enables[0] else {decision(phi)[0]: 0, decision(phi)[1]: 1}
            for output, level in wanted.items():
                volts = values[f"level_{at}_{node(output)}"]
                if abs(volts - level * vdd) > SETTLED * vdd:
                    raise SenseError(f"{self.leakage.label}, {liberty_state(phi, enables)}: {output} is at {volts:.3g} V "
                                     f"in {self.leakage.folder}")
            figures["leakage_nw"][liberty_state(phi, enables)] = values[f"leakage_{at}"] * 1e9
        figures["cell_leakage_nw"] = sum(figures["leakage_nw"].values()) / len(figures["leakage_nw"])
        return figures

    @staticmethod
    def charge(run, name, span):
        """Charge in C through a source over a window, less its standing current at the close."""
        return run.values[f"charge_{name}"] - run.values[f"current_{name}"] * span
