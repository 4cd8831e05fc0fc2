# ============================================================================
# __main__.py   characterise the row cells into Liberty
# ============================================================================

import argparse
import sys
import time
from pathlib import Path

from udtally.characterise.corners import CornerError, corner, read_corners
from udtally.characterise.liberty import write_library
from udtally.characterise.logic import LogicError
from udtally.characterise.measure import LOADS_FF, SLEWS_NS, CharacteriseError, plan_of
from udtally.characterise.sense import SenseError
from udtally.characterise.simulate import SimulationError, execute_all
from udtally.characterise.summary import summary, write_summary


def characterise(corner_name, names, jobs, out, build):
    where = corner(corner_name)
    plans = [plan_of(name, where, build, Path(build) / "characterise") for name in names]
    runs = [run for plan in plans for run in plan.runs()]
    started = time.monotonic()
    execute_all(runs, jobs)
    for plan in plans:
        if hasattr(plan, "constraints_search"):
            plan.constraints_search(jobs)
    cells = {}
    for plan in plans:
        cells[plan.name] = plan.figures() | {
            "pins":      {pin: list(kind) for pin, kind in plan.module.PINS.items()},
            "functions": dict(plan.functions),
        }
    data = summary(where, SLEWS_NS, LOADS_FF, cells)
    library = write_library(data, Path(out) / f"{data['library']}.lib")
    write_summary(data, Path(out) / f"{data['library']}.json")
    print(f"{library}: {len(names)} cells, {len(runs)} ngspice runs in {time.monotonic() - started:.0f} s on {jobs} jobs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m udtally.characterise",
                                     description="Characterise library cells from their extracted netlists.")
    parser.add_argument("cells", nargs="+", help="cells of the library; those without FUNCTIONS get no arcs")
    parser.add_argument("--corner", action="append", help="corner of signoff/udtally.limits.toml (default: all)")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (default 2)")
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder of extracted/ and lef/")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        corners = options.corner or list(read_corners())
        for name in corners:
            characterise(name, options.cells, options.jobs, options.out, options.build)
    except (CornerError, CharacteriseError, SimulationError, LogicError, SenseError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
