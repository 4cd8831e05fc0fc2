# ============================================================================
# midpoints.py   interpolation error of the tables between grid points
# ============================================================================

import argparse
import sys
from bisect import bisect_right
from pathlib import Path

from udtally.characterise.corners import CornerError, corner
from udtally.characterise.liberty import femtofarads
from udtally.characterise.logic import LogicError
from udtally.characterise.measure import CharacteriseError, Plan, logic_cells
from udtally.characterise.simulate import SimulationError, execute_all
from udtally.characterise.summary import read_summary

TABLES = {"delay": "cell_{}", "slew": "{}_transition"}


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation of a table, as a timing tool reads it."""
    def bracket(index, value):
        low = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])

    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def halves(index):
    """The grid with the midpoint of every interval added."""
    found = [index[0]]
    for low, high in zip(index, index[1:]):
        found += [round((low + high) / 2, 6), high]
    return tuple(found)


def errors(plan, cell, slews, loads):
    """[(arc, kind, moves, slew, load, table ns, ngspice ns)] at every point off the grid."""
    rows = []
    for arc in plan.arcs:
        entry = next(item for item in cell["arcs"] if (item["from"], item["to"]) == (arc.related, arc.output))
        for moves in ("rise", "fall"):
            for i, j in plan.points:
                found = plan.worst(arc, moves, i, j)
                if not found:
                    continue
                for at, (kind, form) in enumerate(TABLES.items()):
                    table = entry[form.format(moves)]
                    stated = interpolate(slews, loads, table, plan.slews[i], plan.loads[j])
                    rows.append((arc.name, kind, moves, plan.slews[i], plan.loads[j], stated, found[at]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m udtally.characterise.midpoints",
                                     description="Simulate halfway between grid points and compare with the tables.")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--lib", type=Path, default=Path("build/lib"))
    parser.add_argument("--build", type=Path, default=Path("build"))
    options = parser.parse_args(argv)
    try:
        where = corner(options.corner)
        data = read_summary(options.lib / f"udtally_{where.name}.json")
        slews, loads = data["slews_ns"], femtofarads(data["loads_pf"])
        plans = []
        for name in options.cells or logic_cells():
            plan = Plan(name, where, options.build, options.build / "characterise" / "midpoints",
                        halves(slews), halves(loads))
            plan.points = [(i, j) for i, j in plan.grid() if i % 2 or j % 2]
            plans.append(plan)
        runs = [run for plan in plans for run in plan.runs(plan.points, timing_only=True)]
        execute_all(runs, options.jobs)
        rows = [(plan.name, *row) for plan in plans for row in errors(plan, data["cells"][plan.name], slews, loads)]
    except (CornerError, CharacteriseError, SimulationError, LogicError, FileNotFoundError, KeyError) as error:
        print(f"midpoints: {error}", file=sys.stderr)
        return 1

    print(f"{'cell':12} {'arc':10} {'table':16} {'slew ns':>8} {'load fF':>8} {'table ps':>9} {'ngspice ps':>10} {'error':>7}")
    for name, arc, kind, moves, slew, load, stated, measured in rows:
        table = TABLES[kind].format(moves)
        error = 100 * (stated / measured - 1)
        print(f"{name:12} {arc:10} {table:16} {slew:8g} {load:8g} {stated * 1e3:9.2f} {measured * 1e3:10.2f} {error:+6.2f}%")
    worst = max(rows, key=lambda row: abs(row[6] / row[7] - 1))
    outside = [row for row in rows if abs(row[6] - row[7]) > max(0.05 * row[7], 0.002)]
    print(f"{len(rows)} entries at {len(plans[0].points)} points off the grid; largest error "
          f"{100 * (worst[6] / worst[7] - 1):+.2f}% ({worst[0]} {worst[1]} {TABLES[worst[2]].format(worst[3])} "
          f"at {worst[4]:g} ns, {worst[5]:g} fF); {len(outside)} beyond both 5 % and 2 ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
