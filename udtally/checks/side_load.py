# ============================================================================
# side_load.py   delay of one output against the other output's load
# ============================================================================

import argparse
import sys
from pathlib import Path

from udtally.characterise.corners import CornerError, corner, read_corners
from udtally.characterise.measure import CharacteriseError, SLEWS_NS, LOADS_FF, MIDDLE_POINT, plan_of
from udtally.characterise.simulate import SimulationError, execute_all

CELLS = ["sttl_engen", "sttl_join3"]
RUNS  = Path("build/side_load")

# An output's delay may move by this much while its neighbour output goes
# from no load to the largest load of the grid.
SHARE = 0.05
FLOOR_PS = 2.0

SLEW_NS = SLEWS_NS[MIDDLE_POINT[0]]
LOAD_FF = LOADS_FF[MIDDLE_POINT[1]]
SIDE_FF = (0.0, max(LOADS_FF))


class SideLoadError(Exception):
    """The side load of a cell cannot be judged."""


def allowed_ps(delay_ps):
    return max(SHARE * delay_ps, FLOOR_PS)


def judge(delays):
    """Lines and whether every delay holds with the other output unloaded and at the largest load.

    delays maps (output, arc text, edge) to the delays in ps at each side load
    of SIDE_FF, in that order.
    """
    lines, good = [], True
    if not delays:
        raise SideLoadError("no delay to judge")
    for (output, arc, edge), values in sorted(delays.items()):
        if len(values) != len(SIDE_FF) or any(value is None or value <= 0 for value in values):
            raise SideLoadError(f"{arc} {edge}: delays {values} are not one positive value per side load")
        light, heavy = values
        change = heavy - light
        holds = abs(change) < allowed_ps(light)
        good = good and holds
        lines.append(f"{'pass' if holds else 'FAIL'} {arc}, input {edge}: {light:.1f} ps with the other output "
                     f"at {SIDE_FF[0]:g} fF, {heavy:.1f} ps at {SIDE_FF[1]:g} fF, {change:+.1f} ps "
                     f"({100 * change / light:+.1f} %, at most {allowed_ps(light):.1f} ps)")
    return lines, good


def cell_delays(name, where, build, jobs):
    """Delays in ps of every arc of a cell at the middle slew and load, for each side load."""
    plan = plan_of(name, where, Path(build), Path(build) / RUNS.name)
    if len(plan.cell.outputs) < 2:
        raise SideLoadError(f"{name} has one output, so no side load")
    runs = []
    for arc in plan.arcs:
        others = [output for output in plan.cell.outputs if output != arc.output]
        for side in arc.sides:
            bits = "".join(str(level) for _, level in side) or "x"
            for index, ff in enumerate(SIDE_FF):
                run = plan.edge_run(arc.related, side, SLEW_NS, LOAD_FF,
                                    f"{arc.related}.{arc.output}.{bits}.side{index}",
                                    side_loads={other: ff for other in others})
                run.arc, run.index = arc, index
                runs.append(run)
    execute_all(runs, jobs)

    delays = {}
    for run in runs:
        for edge in ("rise", "fall"):
            measured = plan.edge(run, edge)["outputs"].get(run.arc.output)
            if measured is None:
                continue
            bits = "".join(f"{pin}={level}" for pin, level in run.side)
            key = (run.arc.output, f"{name} {run.arc.related}->{run.arc.output} ({bits or 'alone'}) at {where.name}",
                   edge)
            delays.setdefault(key, [None] * len(SIDE_FF))[run.index] = measured["delay"] * 1e12
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description="Delay of each output of the completion cells against the "
                                                 "load of the other output.")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corners", nargs="*", help="corners of the limits file (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        names = options.corners or list(read_corners())
        delays = {}
        for name in names:
            for cell in options.cells:
                delays.update(cell_delays(cell, corner(name), options.build, options.jobs))
        lines, good = judge(delays)
    except (SideLoadError, CharacteriseError, SimulationError, CornerError) as error:
        print(f"side load: ERROR {error}")
        return 1
    for line in lines:
        print(f"side load: {line}")
    print(f"side load: {'pass' if good else 'FAIL'}, {len(lines)} delays")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
