# ============================================================================
# tail_setup.py   E_B to E setup of the sense gate against ngspice
# ============================================================================

import argparse
import sys
from pathlib import Path

from udtally.characterise import liberty
from udtally.characterise.corners import CornerError, corner, read_corners
from udtally.characterise.measure import plan_of
from udtally.characterise.sense import PUSH_OUT, TAIL_SPAN_NS, SenseError
from udtally.characterise.simulate import SimulationError, execute_all

CELL   = "sttl_sense_x1"
RUNS   = Path("build/tail_setup")

# signoff's arcs check takes a constraint as right when the cell works at it
# and is disturbed 30 % short of it; the same is asked of the setup of E_B,
# with the push-out of the decision that defines it.
SHORT  = 0.7


class TailSetupError(Exception):
    """The setup of E_B cannot be judged."""


def read_setup(path, cell=CELL):
    """setup_falling of E_B to E in ns, its rise_constraint."""
    path = Path(path)
    if not path.is_file():
        raise TailSetupError(f"{path}: no Liberty; run make characterise")
    try:
        pin = liberty.read_library(path).one("cell", cell).one("pin", "E_B")
        timings = [timing for timing in pin.all("timing")
                   if timing.attributes.get("timing_type") == "setup_falling"
                   and timing.attributes.get("related_pin", "").strip('"') == "E"]
    except (liberty.LibertyError, KeyError) as error:
        raise TailSetupError(f"{path}: {error}") from None
    if len(timings) != 1:
        raise TailSetupError(f"{path}: {len(timings)} setup_falling groups of E_B to E in {cell}, not one")
    groups = timings[0].all("rise_constraint")
    if len(groups) != 1 or timings[0].all("fall_constraint"):
        raise TailSetupError(f"{path}: the setup of E_B to E must have one rise_constraint and no fall_constraint")
    try:
        value = float(liberty.values_of(groups[0])[0][0])
    except (liberty.LibertyError, IndexError):
        raise TailSetupError(f"{path}: the setup of E_B to E has no value") from None
    if not 0 < value < TAIL_SPAN_NS[1]:
        raise TailSetupError(f"{path}: a setup of E_B of {value:g} ns lies outside 0 to {TAIL_SPAN_NS[1]:g} ns")
    return value


def verdict(plan, runs, setup):
    """Lines and whether the gate holds the push-out at the setup and misses it 30 % short of it."""
    lines, good = [], True
    for phi in (1, 0):
        settled = plan.stored(runs[phi, "far"])
        if not settled[0]:
            raise TailSetupError(f"{plan.name} at {plan.corner.name}: no decision of PHI={phi} with E_B "
                                 f"{TAIL_SPAN_NS[1]:g} ns early")
        limit = settled[1] * (1 + PUSH_OUT)
        for case, lead, wanted in (("at", setup, True), ("short", SHORT * setup, False)):
            stored, delay = plan.stored(runs[phi, case])
            holds = stored and delay <= limit
            good = good and holds == wanted
            shown = "no decision" if delay is None else f"{delay * 1000:.1f} ps"
            lines.append(f"{'pass' if holds == wanted else 'FAIL'} {plan.corner.name} PHI={phi}, E_B {lead:.3f} ns "
                         f"early: {shown} against {limit * 1000:.1f} ps, "
                         f"{'holds' if holds else 'pushed out'}, {'must hold' if wanted else 'must not'}")
    return lines, good


def check_corner(name, build, jobs):
    where = corner(name)
    setup = read_setup(Path(build) / "lib" / f"udtally_{name}.lib")
    plan = plan_of(CELL, where, Path(build), Path(build) / RUNS.name)
    runs = {}
    for phi in (1, 0):
        for case, lead in (("far", TAIL_SPAN_NS[1]), ("at", setup), ("short", SHORT * setup)):
            runs[phi, case] = plan.lead_run(phi, lead, f"check.phi{phi}.{case}")
    execute_all(list(runs.values()), jobs)
    return verdict(plan, runs, setup)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the setup of E_B to E of the sense gate with ngspice.")
    parser.add_argument("--corner", action="append", help="corner of signoff/udtally.limits.toml (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder of extracted/ and lib/")
    options = parser.parse_args(argv)
    good = True
    try:
        for name in options.corner or list(read_corners()):
            lines, within = check_corner(name, options.build, options.jobs)
            good = good and within
            for line in lines:
                print(f"tail setup: {line}")
    except (TailSetupError, CornerError, SenseError, SimulationError) as error:
        print(f"tail setup: ERROR {error}")
        return 1
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
