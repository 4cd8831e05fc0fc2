# ============================================================================
# sense_bench.py   decision testbench of the sense gate
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from udtally.bench_figures import BenchError, number
from udtally.characterise.corners import header
from udtally.characterise.simulate import OPTIONS, SETTLED, SimulationError, subckt_ports

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

CELL          = "sttl_sense_x1"
COMMON_SHARE  = 0.75        # PHI, TH and T, as a share of VDD
LOAD_FF       = 4.0         # on Q and on Q_B
EDGE_NS       = 0.05
E_B_RISE_NS   = 0.1         # the tail settles for 2 ns before E falls, as the TAIL lead of the macro allows
E_FALL_NS     = 2.1
MAX_STEP_PS   = 5.0

# Within 0.05 mV of its offset the gate holds A and B near 0.68 V at ss, 125 C,
# so that Q and Q_B both fall for a while, and it took 1.5 ns to resolve. Every
# run therefore lasts 4 ns past the fall of E.
STOP_NS       = 6.1

BRACKET_MV    = 51.2
STEPS         = 11
RESOLUTION_MV = 2 * BRACKET_MV / 2 ** STEPS
APPLIED_MV    = tuple(2.5 * step for step in range(13))
MATCH_MV      = 1e-5        # a logged differential against the one asked for

NODES = {"PHI": "phi", "TH": "th", "E": "e", "E_B": "e_b", "Q": "q", "Q_B": "q_b",
         "S": "s", "T": "t", "VDD": "vdd", "VSS": "0"}

DECISION = re.compile(r"^decision\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
KINDS    = ("bracket", "bisect", "sweep")


def instance(netlist, cell=CELL):
    """The gate's instance line, its ports taken in the netlist's order."""
    ports = subckt_ports(netlist, cell)
    names = [port.upper() for port in ports]
    unknown = [port for port in ports if port.upper() not in NODES]
    missing = [port for port in NODES if port not in names]
    if unknown or missing:
        raise SimulationError(f"{netlist}: the ports of {cell} are {' '.join(ports)}; "
                              f"expected {' '.join(NODES)}")
    return f"xdut {' '.join(NODES[name] for name in names)} {cell}"


def bias(corner):
    """VDD and T. S is left to the cell."""
    return [f"vvdd vdd 0 {corner.vdd:.6g}",
            f"vt t 0 {COMMON_SHARE * corner.vdd:.6g}"]


# ----------------------------------------------------------------------------
# Decision deck
# ----------------------------------------------------------------------------

def probe(corner, differential, kind):
    """Control lines of one decision, PHI above TH by the differential (an expression in V)."""
    common = COMMON_SHARE * corner.vdd
    return [f"alter vphi dc = {common:.6g} + ({differential}) / 2",
            f"alter vth dc = {common:.6g} - ({differential}) / 2",
            f"tran 1p {STOP_NS:g}n 0 {MAX_STEP_PS:g}p",
            "let last = length(v(q)) - 1",
            "let q_end = v(q)[last]",
            "let q_b_end = v(q_b)[last]",
            f"let probe = {differential}",
            f'echo "decision {kind} $&index $&probe $&q_end $&q_b_end"',
            "destroy all"]


def decision_deck(corner, netlist, seed, cell=CELL):
    """One sample: the bracket ends, the bisection and the sweep of applied offsets, one process.

    A seed of None runs the nominal devices, for the systematic offset.
    """
    vdd, common = corner.vdd, COMMON_SHARE * corner.vdd
    e_wave = f"pwl(0 {vdd:.6g} {E_FALL_NS:g}n {vdd:.6g} {E_FALL_NS + EDGE_NS:g}n 0)"
    e_b_wave = f"pwl(0 0 {E_B_RISE_NS:g}n 0 {E_B_RISE_NS + EDGE_NS:g}n {vdd:.6g})"
    title = "nominal devices" if seed is None else f"mismatch sample {seed}"
    lines = [f"* {cell}: offset and decisions of {title}",
             header(corner, mismatch_seed=seed).rstrip(),
             f".include {Path(netlist).resolve()}",
             instance(netlist, cell),
             *bias(corner),
             f"vphi phi 0 {common:.6g}",
             f"vth th 0 {common:.6g}",
             f"ve e 0 {e_wave}",
             f"ve_b e_b 0 {e_b_wave}",
             f"cq q 0 {LOAD_FF:g}f",
             f"cq_b q_b 0 {LOAD_FF:g}f",
             OPTIONS,
             ".control"]

    # A vector made by let while a transient's plot is current is lost with
    # that plot, so every variable is made here, in the constant plot.
    lines += [f"let {name} = 0" for name in ("index", "middle", "probe", "last", "q_end", "q_b_end")]

    # bracket ends
    lines += [f"let low = {-BRACKET_MV / 1e3:.6g}", f"let high = {BRACKET_MV / 1e3:.6g}"]
    for index, end in enumerate(("low", "high")):
        lines += [f"let index = {index}", *probe(corner, end, "bracket")]

    # bisection
    # Python replays the logged steps and checks that the loop took its path.
    body = ["let middle = (low + high) / 2", *probe(corner, "middle", "bisect"),
            "if q_b_end < q_end", "  let high = middle", "else", "  let low = middle", "end",
            "let index = index + 1"]
    lines += ["let index = 0", f"while index < {STEPS}", *(f"  {line}" for line in body), "end"]

    # applied offsets
    # ngspice's compose leaves no vector that a loop can index, so the sweep is unrolled.
    for index, applied in enumerate(APPLIED_MV):
        lines += [f"let index = {index}", *probe(corner, f"{applied / 1e3:.6g}", "sweep")]

    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Decision:
    kind:         str
    index:        int
    differential: float     # mV, PHI above TH
    q:            float     # V at the end of the run
    q_b:          float


def read_decisions(path, label):
    """{(kind, index): Decision} of the decision lines in a run log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{label}: no ngspice output {path}")
    found = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("decision"):
            continue
        where = f"{label}: {path}:{line_number}"
        match = DECISION.match(line)
        if not match or match.group(1) not in KINDS:
            raise BenchError(f"{where}: garbled decision line {line.strip()!r}")
        kind = match.group(1)
        index = number(match.group(2), where)
        if index != int(index) or index < 0:
            raise BenchError(f"{where}: decision index {match.group(2)!r}")
        key = (kind, int(index))
        if key in found:
            raise BenchError(f"{where}: second {kind} decision {int(index)}")
        found[key] = Decision(kind, int(index), 1e3 * number(match.group(3), where),
                              number(match.group(4), where), number(match.group(5), where))
    return found


def outcome(decision, vdd):
    """phi when Q_B fell and Q stayed, th for the reverse, none otherwise."""
    low, high = SETTLED * vdd, (1 - SETTLED) * vdd
    if decision.q_b < low and decision.q > high:
        return "phi"
    if decision.q < low and decision.q_b > high:
        return "th"
    return "none"


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

def bisect(decide, low=-BRACKET_MV, high=BRACKET_MV, steps=STEPS):
    """Differential in mV at which the decision turns from th to phi, to (high - low) / 2**steps."""
    ends = decide(low), decide(high)
    if ends != ("th", "phi"):
        raise BenchError(f"the decision does not turn between {low:+g} and {high:+g} mV "
                         f"(it is {ends[0]} and {ends[1]})")
    for _ in range(steps):
        middle = (low + high) / 2
        result = decide(middle)
        if result == "phi":
            high = middle
        elif result == "th":
            low = middle
        else:
            raise BenchError(f"no decision at {middle:+.3f} mV (it is {result})")
    return (low + high) / 2


def logged(decisions, kind, index, asked):
    decision = decisions.get((kind, index))
    if decision is None:
        raise BenchError(f"no {kind} decision {index} in the run log")
    if abs(decision.differential - asked) > MATCH_MV:
        raise BenchError(f"{kind} decision {index} was run at {decision.differential:+.4f} mV, "
                         f"not at {asked:+.4f} mV")
    return decision


def sample_offset(decisions, vdd, label):
    """The sample's input-referred offset in mV, replayed from its logged bracket and bisection."""
    order = iter([("bracket", 0), ("bracket", 1), *(("bisect", index) for index in range(STEPS))])

    def decide(differential):
        decision = logged(decisions, *next(order), differential)
        result = outcome(decision, vdd)
        if result == "none":
            raise BenchError(f"the gate does not resolve at {differential:+.3f} mV "
                             f"(Q {decision.q:.3g} V, Q_B {decision.q_b:.3g} V at {STOP_NS:g} ns)")
        return result

    try:
        return bisect(decide)
    except BenchError as error:
        raise BenchError(f"{label}: {error}") from None


def sweep_outcomes(decisions, vdd, label):
    """{applied mV: outcome} of the direct runs."""
    try:
        return {applied: outcome(logged(decisions, "sweep", index, applied), vdd)
                for index, applied in enumerate(APPLIED_MV)}
    except BenchError as error:
        raise BenchError(f"{label}: {error}") from None
