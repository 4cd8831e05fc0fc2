# ============================================================================
# sense_sizing_report.py   sizing table of sttl_sense_x1 at four corners
# ============================================================================

import argparse
import csv
import io
import re
import subprocess
import sys
from pathlib import Path

from udtally import provenance
from udtally.bench_figures import BenchError
from udtally.studies import sense_sizing

ROOT      = Path(__file__).resolve().parents[2]
CONFIG    = "signoff/udtally.toml"
BENCH     = "sense_sizing"
CELL      = "sttl_sense_x1"
OUTPUT    = Path("doc/cells/src/sttl_sense_x1.sizing.csv")
EXTRACTED = Path("build/extracted/sttl_sense_x1.spice")
RUNS      = Path("build/sense_sizing")

# tt and ss at the temperatures of the limits, then both at -40 C
CALLS = {
    "rated": [],
    "cold":  ["--at", "temp=-40"],
}
CASES = [("tt", 27.0), ("ss", 125.0), ("tt", -40.0), ("ss", -40.0)]

HEADER  = re.compile(r"^\*\s*run at (\w+), ([-\d.]+) V, ([-\d.]+) C", re.I)
COLUMNS = ["corner", "process", "vdd_v", "temp_c", "point", "higher", "difference_mv", "common_mode_mv",
           *sense_sizing.FIGURES]


class ReportError(Exception):
    """The runs left no table."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def sim_command(netlist, call, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt,ss", "-j", str(jobs), "--out", str(out)]
    if netlist == "schematic":
        command.append("--schematic")
    return command + CALLS[call]


def run_corners(netlist, jobs, root=ROOT):
    if netlist == "extracted" and not (root / EXTRACTED).is_file():
        raise ReportError(f"{EXTRACTED}: no extracted netlist; run signoff extract {CONFIG} {CELL} once the layout exists")
    folders = []
    for call in CALLS:
        out = RUNS / f"{netlist}_{call}"
        command = sim_command(netlist, call, jobs, out)
        print(" ".join(command), flush=True)
        done = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (root / out).mkdir(parents=True, exist_ok=True)
        (root / out / "sim.log").write_text(done.stdout)
        if done.returncode != 0:
            raise ReportError(f"{' '.join(command)} exited with {done.returncode}; see {out / 'sim.log'}")
        check_netlist(root / out, netlist)
        folders += sorted(path for path in (root / out / "spec" / BENCH).iterdir() if path.is_dir())
    return folders


def check_netlist(out, netlist):
    """The run simulated the netlist that was asked for."""
    used = sorted(path.name for path in (out / "netlists").glob(f"{CELL}.*"))
    if not used:
        raise ReportError(f"{out}: no netlist of {CELL} in netlists/")
    schematic = any("schematic" in name for name in used)
    if schematic != (netlist == "schematic"):
        raise ReportError(f"{out}: asked for the {netlist} netlist, simulated {', '.join(used)}")


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def run_conditions(folder):
    """(process, vdd, temp) from the first line of the deck that signoff wrote."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise ReportError(f"{deck}: no deck")
    first = deck.read_text(errors="replace").splitlines()[:1]
    match = HEADER.match(first[0]) if first else None
    if not match:
        raise ReportError(f"{deck}: first line names no corner: {first[0] if first else ''!r}")
    return match.group(1).lower(), float(match.group(2)), float(match.group(3))


def rows(folders):
    table, seen = [], []
    for folder in folders:
        process, vdd, temp = run_conditions(folder)
        try:
            values = sense_sizing.figures(folder)
        except BenchError as error:
            raise ReportError(f"{folder.name}: {error}") from None
        seen.append((process, temp))
        for point, side, difference, mode in sense_sizing.points():
            row = {"corner": folder.name, "process": process, "vdd_v": f"{vdd:g}", "temp_c": f"{temp:g}",
                   "point": point, "higher": side, "difference_mv": difference, "common_mode_mv": mode}
            for name in sense_sizing.FIGURES:
                row[name] = f"{values[f'{point}_{name}']:.6g}"
            table.append(row)
    missing = [case for case in CASES if case not in seen]
    extra = [case for case in seen if case not in CASES or seen.count(case) > 1]
    if missing or extra:
        raise ReportError(f"runs cover {sorted(seen)}, not {CASES}")
    order = {case: index for index, case in enumerate(CASES)}
    return sorted(table, key=lambda row: order[(row["process"], float(row["temp_c"]))])


# The common-mode window of the comparisons, and the point at which the
# decision time is summed into E falling to DONE, at the CI corners.
WINDOW_MV      = (600, 1050)
WINDOW_POINT   = ("phi", 22)
WINDOW_CORNERS = ("tt", "ss")


def window_edges(table, corner="tt"):
    """{common mode in mV: decision in ps} of 22 mV with PHI above TH at the two edges of the window."""
    side, difference = WINDOW_POINT
    found = {}
    for row in table:
        if (row["corner"], row["higher"], int(row["difference_mv"])) != (corner, side, difference):
            continue
        mode = int(row["common_mode_mv"])
        if mode in WINDOW_MV:
            if mode in found:
                raise ReportError(f"{corner}: two rows of {side}{difference} at {mode} mV")
            found[mode] = float(row["decision_ps"])
    missing = [mode for mode in WINDOW_MV if mode not in found]
    if missing:
        raise ReportError(f"{corner}: no decision of {side}{difference} at {', '.join(map(str, missing))} mV")
    return {mode: found[mode] for mode in WINDOW_MV}


def window_line(table, corner="tt"):
    edges = window_edges(table, corner)
    text = ", ".join(f"{value:.1f} ps at {mode} mV" for mode, value in edges.items())
    return f"window edges at {corner}: {WINDOW_POINT[1]} mV with PHI above TH decides in {text}"


def run_commit(root=ROOT, output=OUTPUT):
    """Short commit, with -dirty when tracked files other than the table have changed."""
    try:
        return provenance.run_commit(root, (str(output),))
    except provenance.ProvenanceError as failure:
        raise ReportError(str(failure)) from None


def write_table(path, table, commit, netlist, jobs):
    calls = "; ".join(" ".join(sim_command(netlist, call, jobs, RUNS / f"{netlist}_{call}")) for call in CALLS)
    source = f"cells/{CELL}.cdl" if netlist == "schematic" else str(EXTRACTED)
    text = io.StringIO()
    text.write(f"# {CELL} sizing grid, generated by python3 -m udtally.studies.sense_sizing_report; do not edit\n")
    text.write(f"# commit {commit}, {netlist} netlist {source}\n")
    text.write(f"# runs: {calls}\n")
    for corner in WINDOW_CORNERS:
        text.write(f"# {window_line(table, corner)}\n")
    for name, about in sense_sizing.FIGURES.items():
        text.write(f"# {name}: {about}\n")
    writer = csv.DictWriter(text, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(table)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sizing table of sttl_sense_x1 at tt and ss, rated and -40 C")
    parser.add_argument("--extracted", action="store_true", help="simulate build/extracted/sttl_sense_x1.spice")
    parser.add_argument("--jobs", type=int, default=2, help="cores for each signoff sim (two corners a call)")
    parser.add_argument("--output", type=Path, default=None, help=f"table to write (default {OUTPUT})")
    options = parser.parse_args(arguments)
    netlist = "extracted" if options.extracted else "schematic"
    output = options.output or ROOT / OUTPUT
    try:
        commit = run_commit()
        table = rows(run_corners(netlist, options.jobs))
        write_table(output, table, commit, netlist, options.jobs)
    except (ReportError, OSError) as error:
        print(f"sense_sizing_report: {error}", file=sys.stderr)
        return 1
    print(f"{output}: {len(table)} rows, {netlist} netlist, commit {commit}")
    for corner in WINDOW_CORNERS:
        print(window_line(table, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
