# ============================================================================
# sense_sizing_sweep.py   device size candidates of sttl_sense_x1
# ============================================================================

import argparse
import csv
import dataclasses
import io
import re
import sys
from pathlib import Path

from udtally.bench_figures import BenchError
from udtally.characterise.corners import corner, header
from udtally.characterise.simulate import Run, SimulationError, execute_all
from udtally.netlist import spice_text
from udtally.studies import sense_sizing
from udtally.studies.sense_sizing_report import ReportError, run_commit

ROOT    = Path(__file__).resolve().parents[2]
CELL    = "sttl_sense_x1"
CDL     = Path("cells/sttl_sense_x1.cdl")
DECK    = Path("benches/sense_sizing.sp")
OUTPUT  = Path("doc/cells/src/sttl_sense_x1.candidates.csv")
RUNS    = Path("build/sense_sizing/sweep")
MAX_JOBS = 3

# ----------------------------------------------------------------------------
# Candidates, W and L in um with the finger count
# ----------------------------------------------------------------------------

GROUPS = {
    "input":  ("MI1", "MI2"),
    "tail":   ("MT",),
    "diode":  ("MD1", "MD2"),
    "mirror": ("MM1", "MM2"),
    "cross":  ("MX1", "MX2"),
}

CANDIDATES = {
    "A": {"input": (4, 0.75, 2), "tail": (0.7, 0.5, 1), "diode": (4, 0.4, 4), "mirror": (4, 0.4, 4),
          "cross": (1.5, 0.5, 1)},
    "B": {"input": (8, 0.5, 4), "tail": (0.7, 0.5, 1), "diode": (4, 0.8, 4), "mirror": (4, 0.8, 4),
          "cross": (2, 0.6, 1)},
    "C": {"input": (8, 0.5, 4), "tail": (1, 0.5, 1), "diode": (4, 0.6, 4), "mirror": (8, 0.6, 8),
          "cross": (1.5, 0.5, 1)},
    "D": {"input": (8, 0.5, 8), "tail": (1, 0.5, 1), "diode": (4, 0.5, 4), "mirror": (8, 0.5, 8),
          "cross": (2, 0.5, 2)},
    "E": {"input": (16, 0.25, 16), "tail": (0.3, 1, 1), "diode": (4, 0.5, 4), "mirror": (4, 0.5, 4),
          "cross": (2, 0.5, 2)},
    "F": {"input": (16, 0.25, 16), "tail": (0.4, 1, 1), "diode": (4, 0.5, 4), "mirror": (4, 0.5, 4),
          "cross": (2, 0.3, 2)},
    "chosen": None,     # the committed CDL
}

# 22 mV with PHI above TH, at four common modes
INPUTS = (("phi", 22),)
MODES  = (600, 800, 950, 1050)


def sweep_corners():
    typical = corner("tt")
    slow = corner("ss")
    return {"tt_27": typical,
            "ss_m40": dataclasses.replace(slow, temp=-40.0),
            "ss_125": dataclasses.replace(slow, temp=125.0)}


class SweepError(Exception):
    """A candidate cannot be written or simulated."""


# ----------------------------------------------------------------------------
# Parameterised copies of the CDL
# ----------------------------------------------------------------------------

DEVICE = re.compile(r"^(?P<name>M\w+)\s.*?\bw=(?P<w>[\d.]+)u\s+l=(?P<l>[\d.]+)u\s+ng=(?P<ng>\d+)\b", re.I)


def cdl_sizes(text):
    """{group: (w, l, ng)} of the committed CDL; both devices of a pair must agree."""
    found = {}
    for line in text.splitlines():
        if match := DEVICE.match(line):
            found[match.group("name").upper()] = (float(match.group("w")), float(match.group("l")), int(match.group("ng")))
    sizes = {}
    for group, devices in GROUPS.items():
        missing = [device for device in devices if device not in found]
        if missing:
            raise SweepError(f"{CDL}: no device {', '.join(missing)} with w, l and ng")
        values = {found[device] for device in devices}
        if len(values) != 1:
            raise SweepError(f"{CDL}: the {group} devices {', '.join(devices)} differ in size")
        sizes[group] = values.pop()
    return sizes


def resized_cdl(text, sizes):
    """The CDL with every device of each group set to its candidate size."""
    devices = {device: group for group, names in GROUPS.items() for device in names}
    changed, lines = set(), []
    for line in text.splitlines():
        match = DEVICE.match(line)
        name = match.group("name").upper() if match else None
        if name in devices:
            width, length, fingers = sizes[devices[name]]
            line = re.sub(r"\bw=\S+", f"w={width:g}u", line, count=1)
            line = re.sub(r"\bl=\S+", f"l={length:g}u", line, count=1)
            line = re.sub(r"\bng=\S+", f"ng={fingers}", line, count=1)
            changed.add(name)
        lines.append(line)
    missing = sorted(set(devices) - changed)
    if missing:
        raise SweepError(f"{CDL}: no device {', '.join(missing)} with w, l and ng")
    return "\n".join(lines) + "\n"


def size_text(size):
    width, length, fingers = size
    return f"{width:g}/{length:g} ng {fingers}"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

GRID = ("senses", "differences", "signs", "inputs", "modes")


def grid_lines(inputs, modes):
    return {
        "senses":      " ".join(side for side, _ in inputs),
        "differences": " ".join(str(difference) for _, difference in inputs),
        "signs":       " ".join("1" if side == "phi" else "-1" for side, _ in inputs),
        "inputs":      " ".join(str(index) for index in range(1, len(inputs) + 1)),
        "modes":       " ".join(str(mode) for mode in modes),
    }


def bench_deck(corner, netlist, inputs=INPUTS, modes=MODES, parameters=None, deck=ROOT / DECK):
    """The bench deck at one corner on its own grid, with .param lines overridden."""
    title, body = deck.read_text().split("\n", 1)
    for name, words in grid_lines(inputs, modes).items():
        body, count = re.subn(rf"^set {name}\s*=.*$", f"set {name} = ( {words} )", body, flags=re.M)
        if count != 1:
            raise SweepError(f"{deck}: {count} lines set {name}, not one")
    for name, value in (parameters or {}).items():
        body, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", body, flags=re.M)
        if count != 1:
            raise SweepError(f"{deck}: {count} lines give .param {name}, not one")
    return f"{title}\n{header(corner)}.include {Path(netlist).resolve()}\n{body}"


# ----------------------------------------------------------------------------
# Runs and table
# ----------------------------------------------------------------------------

def candidate_sizes(committed):
    return {name: sizes or committed for name, sizes in CANDIDATES.items()}


def sweep(jobs, root=ROOT):
    text = (root / CDL).read_text()
    sizes = candidate_sizes(cdl_sizes(text))
    runs = []
    for name, candidate in sizes.items():
        for label, where in sweep_corners().items():
            folder = root / RUNS / f"{name}_{label}"
            folder.mkdir(parents=True, exist_ok=True)
            for stale in (sense_sizing.POINTS_FILE, "measures.log"):
                (folder / stale).unlink(missing_ok=True)
            netlist = folder / f"{CELL}.spice"
            netlist.write_text(spice_text(resized_cdl(text, candidate)))
            runs.append((name, where, Run(f"{name} {label}", folder, bench_deck(where, netlist), [])))
    execute_all([run for _, _, run in runs], jobs)

    table = []
    for name, where, run in runs:
        try:
            values = sense_sizing.figures(run.folder, INPUTS, MODES)
        except BenchError as error:
            raise SweepError(f"{run.label}: {error}") from None
        for point, _, _, mode in sense_sizing.points(INPUTS, MODES):
            row = {"candidate": name, "process": where.process, "vdd_v": f"{where.vdd:g}",
                   "temp_c": f"{where.temp:g}", "common_mode_mv": mode}
            for figure in sense_sizing.FIGURES:
                row[figure] = f"{values[f'{point}_{figure}']:.6g}"
            table.append(row)
    return sizes, table


def write_table(path, sizes, table, commit):
    text = io.StringIO()
    text.write(f"# {CELL} size candidates at 22 mV, generated by python3 -m udtally.studies.sense_sizing_sweep; "
               "do not edit\n")
    text.write(f"# commit {commit}, schematic copies of {CDL} with the kit's models, deck {DECK}\n")
    for name, candidate in sizes.items():
        devices = ", ".join(f"{group} {size_text(size)}" for group, size in candidate.items())
        text.write(f"# candidate {name}: {devices}\n")
    for name, about in sense_sizing.FIGURES.items():
        text.write(f"# {name}: {about}\n")
    columns = ["candidate", "process", "vdd_v", "temp_c", "common_mode_mv", *sense_sizing.FIGURES]
    writer = csv.DictWriter(text, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="size candidates of sttl_sense_x1 at tt 27 C, ss -40 C and ss 125 C")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs, at most {MAX_JOBS}")
    parser.add_argument("--output", type=Path, default=None, help=f"table to write (default {OUTPUT})")
    options = parser.parse_args(arguments)
    if not 1 <= options.jobs <= MAX_JOBS:
        parser.error(f"--jobs must lie between 1 and {MAX_JOBS}")
    output = options.output or ROOT / OUTPUT
    try:
        commit = run_commit(output=OUTPUT)
        sizes, table = sweep(options.jobs)
        write_table(output, sizes, table, commit)
    except (SweepError, ReportError, SimulationError, OSError) as error:
        print(f"sense_sizing_sweep: {error}", file=sys.stderr)
        return 1
    print(f"{output}: {len(table)} rows, commit {commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
