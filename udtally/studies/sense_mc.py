# ============================================================================
# sense_mc.py   Monte Carlo offset and error rate of sttl_sense_x1
# ============================================================================

import argparse
import csv
import math
import statistics
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from udtally import provenance
from udtally.characterise.corners import ROOT, CornerError, corner, read_corners
from udtally.characterise.simulate import Run, SimulationError, execute
from udtally.netlist import spice_copy
from udtally.studies import mismatch
from udtally.studies.sense_bench import (APPLIED_MV, BRACKET_MV, CELL, COMMON_SHARE, E_B_RISE_NS, E_FALL_NS,
                                         LOAD_FF, RESOLUTION_MV, STEPS, BenchError, decision_deck,
                                         read_decisions, sample_offset, sweep_outcomes)

SAMPLES        = 200
FIRST_SEED     = 1
JOBS           = 2
SIGMA_LIMIT_MV = 3.5            # decision budget, udtally architecture, section 3
AGREEMENT_MV   = RESOLUTION_MV  # a direct run this close to a bisected offset may fall either way
RATE_FLOOR     = 1e-6

SCHEMATIC = Path("cells") / f"{CELL}.cdl"
EXTRACTED = Path("extracted") / f"{CELL}.spice"
GENERATOR = "python3 -m udtally.studies.sense_mc"


class StudyError(Exception):
    """The study cannot give a figure."""


@dataclass
class Sample:
    corner:    str
    seed:      int
    offset_mv: float
    outcomes:  dict     # applied mV: phi, th or none

    def error(self, applied):
        return self.outcomes[applied] != "phi"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def netlist_of(schematic, build, root=ROOT):
    """(netlist, description) of the gate, the extracted one unless schematic is asked for."""
    if schematic:
        path = root / SCHEMATIC
        if not path.is_file():
            raise StudyError(f"{path}: no hand CDL of {CELL}")
        return path, f"hand CDL {SCHEMATIC} (--schematic)"
    path = Path(build) / EXTRACTED
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist of {CELL}. Extract the cell, or give --schematic "
                         f"to simulate the hand CDL")
    return path, f"extracted netlist {path}"


def sample_runs(where, netlist, seeds, folder):
    return [Run(f"{CELL} at {where.name}, seed {seed}", Path(folder) / where.name / f"seed{seed:04d}",
                decision_deck(where, netlist, seed), []) for seed in seeds]


def nominal_run(where, netlist, folder):
    """The gate without mismatch, for its systematic offset."""
    return Run(f"{CELL} at {where.name}, nominal devices", Path(folder) / where.name / "nominal",
               decision_deck(where, netlist, None), [])


def read_nominal(run, where):
    decisions = read_decisions(run.folder / "run.log", run.label)
    return sample_offset(decisions, where.vdd, run.label)


def execute_with_progress(runs, jobs, title):
    """Every run, at most jobs at a time. The first failure cancels the runs not yet started."""
    started, step = time.monotonic(), max(1, len(runs) // 10)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(execute, run) for run in runs]
        pending, done_count = set(futures), 0
        while pending:
            done, pending = wait(pending, return_when=FIRST_COMPLETED)
            failed = [future for future in done if future.exception()]
            if failed:
                pool.shutdown(cancel_futures=True)
                raise failed[0].exception()
            for _ in done:
                done_count += 1
                if done_count % step == 0 or done_count == len(runs):
                    print(f"  {title}: {done_count}/{len(runs)} samples, {time.monotonic() - started:.0f} s", flush=True)
    return runs


def read_sample(run, where, seed):
    decisions = read_decisions(run.folder / "run.log", run.label)
    return Sample(where.name, seed, sample_offset(decisions, where.vdd, run.label),
                  sweep_outcomes(decisions, where.vdd, run.label))


# ----------------------------------------------------------------------------
# Statistics and error rates
# ----------------------------------------------------------------------------

def spread(offsets):
    """(mean, sigma) in mV, sigma with n - 1."""
    offsets = list(offsets)
    if len(offsets) < 2:
        raise StudyError(f"{len(offsets)} offsets give no spread")
    return statistics.fmean(offsets), statistics.stdev(offsets)


def direct_errors(samples, applied=APPLIED_MV):
    """{applied mV: samples whose Q_B did not fall}."""
    if not samples:
        raise StudyError("no samples")
    return {value: sum(sample.error(value) for sample in samples) for value in applied}


def implied_errors(offsets, applied=APPLIED_MV):
    """{applied mV: samples whose bisected offset lies above it}."""
    return {value: sum(offset > value for offset in offsets) for value in applied}


def check_agreement(offsets, direct, window=AGREEMENT_MV):
    """Direct error counts against those of the bisected offsets.

    At each applied offset the two counts may differ only by the samples whose
    bisected offset lies within the window of it. Returns the implied counts.
    """
    implied = implied_errors(offsets, direct)
    differ = []
    for value, count in direct.items():
        near = sum(abs(offset - value) <= window for offset in offsets)
        if abs(count - implied[value]) > near:
            differ.append(f"{value:g} mV: {count} direct, {implied[value]} from the offsets, "
                          f"{near} within {window:g} mV")
    if differ:
        raise StudyError("the direct error counts disagree with the bisected offsets at " + "; ".join(differ))
    return implied


def gaussian_rate(applied, mean, sigma):
    """Share of a normal offset population that lies above the applied offset."""
    return 0.5 * math.erfc((applied - mean) / (sigma * math.sqrt(2)))


# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

def run_commit(root=ROOT, outputs=()):
    """Short commit of the checkout, with -dirty when tracked files other than the outputs have changed."""
    try:
        return provenance.run_commit(root, provenance.relative_patterns(root, outputs))
    except provenance.ProvenanceError as failure:
        raise StudyError(str(failure)) from None


def write_samples(samples, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "seed", "offset_mv", *(f"at_{value:g}_mv" for value in APPLIED_MV)])
        for sample in samples:
            writer.writerow([sample.corner, sample.seed, f"{sample.offset_mv:.3f}",
                             *(sample.outcomes[value] for value in APPLIED_MV)])
    return path


def seed_span(provenance):
    first = provenance.get("first_seed", 1)
    return f"seeds {first} to {first + provenance['samples'] - 1}"


def write_rates(path, results, provenance):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# {path.name}   error rate of {CELL} against the PHI-TH offset",
             f"# generator: {provenance['generator']}",
             f"# commit: {provenance['commit']}",
             f"# netlist: {provenance['netlist']}",
             f"# samples: {provenance['samples']} per corner, {seed_span(provenance)}"]
    for name, result in results.items():
        lines.append(f"# {name}: mean {result['mean']:.3f} mV, sigma_in {result['sigma']:.3f} mV, "
                     f"hand figure {result['hand']:.3f} mV, limit {SIGMA_LIMIT_MV:g} mV, "
                     f"nominal offset {result['nominal']:.3f} mV")
    with path.open("w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.writer(stream)
        writer.writerow(["corner", "offset_mv", "errors", "samples", "error_rate"])
        for name, result in results.items():
            for value, count in result["direct"].items():
                writer.writerow([name, f"{value:g}", count, result["count"], f"{count / result['count']:.4g}"])
    return path


def plot(path, results, provenance):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        raise StudyError("matplotlib is not installed (make deps installs requirements.txt)") from None
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.4), dpi=120)
    styles = [("#1f5fbf", "o"), ("#c0392b", "s"), ("#2e8b57", "D"), ("#8e44ad", "^")]
    fine = [APPLIED_MV[-1] * step / 300 for step in range(301)]
    for (colour, marker), (name, result) in zip(styles, results.items()):
        count = result["count"]
        seen = [(value, errors / count) for value, errors in result["direct"].items() if errors]
        none = [value for value, errors in result["direct"].items() if not errors]
        if seen:
            axes.plot(*zip(*seen), marker, color=colour, markersize=5, linestyle="none",
                      label=f"{name}: direct runs, {count} samples")
        if none:
            axes.plot(none, [1 / count] * len(none), "v", color=colour, markerfacecolor="none", markersize=5,
                      linestyle="none", label=f"{name}: no error in {count} (drawn at 1/{count})")
        curve = [max(gaussian_rate(value, result["mean"], result["sigma"]), RATE_FLOOR / 10) for value in fine]
        axes.plot(fine, curve, "-", color=colour, linewidth=1,
                  label=f"{name}: Gaussian, mean {result['mean']:.2f} mV, sigma {result['sigma']:.2f} mV")
    axes.set_yscale("log")
    axes.set_ylim(RATE_FLOOR, 1)
    axes.set_xlim(0, APPLIED_MV[-1])
    axes.set_xlabel("PHI above TH (mV)")
    axes.set_ylabel("error rate (Q_B does not fall)")
    axes.set_title(f"{CELL}, {provenance['kind']}, commit {provenance['commit']}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)
    return path


def report(results, provenance):
    print(f"\n{CELL}: {provenance['netlist']}, {provenance['samples']} samples per corner, "
          f"{seed_span(provenance)}, commit {provenance['commit']}")
    print(f"PHI and TH about {COMMON_SHARE:g}·VDD, E_B rises at {E_B_RISE_NS:g} ns, E falls at {E_FALL_NS:g} ns, "
          f"{LOAD_FF:g} fF on Q and Q_B; offset bisected over ±{BRACKET_MV:g} mV in {STEPS} steps "
          f"to {RESOLUTION_MV:g} mV")

    print("\nInput-referred offset, nominal devices and mismatch samples")
    print(f"  {'corner':<8}{'nominal':>10}{'mean':>10}{'sigma_in':>11}{'hand':>9}{'limit':>8}")
    for name, result in results.items():
        verdict = "MISS" if result["sigma"] > SIGMA_LIMIT_MV else "meets"
        print(f"  {name:<8}{result['nominal']:>7.3f} mV{result['mean']:>7.3f} mV{result['sigma']:>8.3f} mV"
              f"{result['hand']:>6.3f} mV{SIGMA_LIMIT_MV:>5g} mV  {verdict}")

    for name, result in results.items():
        print(f"\nHand figure at {name}, threshold terms from the kit's mismatch parameters and a .op "
              f"of the hand CDL, cross-coupled pair left out")
        print(f"  {'device':<8}{'role':<12}{'W·L um2':>9}{'sigma_vt':>12}{'ratio':>8}{'at input':>12}")
        for term in result["terms"]:
            print(f"  {term.device.name:<8}{term.role:<12}{term.device.area:>9.2f}{term.spread:>9.3f} mV"
                  f"{term.ratio:>8.3f}{term.referred:>9.3f} mV")
        print(f"  {'total':<58}{result['hand']:.3f} mV")

    print("\nError rate with PHI above TH by the applied offset, from direct runs and implied by the bisected offsets")
    heading = "".join(f"{name + ' errors':>14}{'rate':>9}{'implied':>9}" for name in results)
    print(f"  {'offset':>8}{heading}")
    for value in APPLIED_MV:
        row = "".join(f"{result['direct'][value]:>10}/{result['count']:<3}{result['direct'][value] / result['count']:>9.4f}"
                      f"{result['implied'][value]:>9}" for result in results.values())
        print(f"  {value:>5.1f} mV{row}")

    misses = [name for name, result in results.items() if result["sigma"] > SIGMA_LIMIT_MV]
    if misses:
        print(f"\nmiss: sigma_in above {SIGMA_LIMIT_MV:g} mV at {', '.join(misses)}")


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

def study(options):
    netlist, described = netlist_of(options.schematic, options.build)
    names = options.corner or list(read_corners())
    corners = [corner(name) for name in names]
    spreads = mismatch.coefficients()
    found = mismatch.devices(ROOT / SCHEMATIC)
    seeds = range(options.first_seed, options.first_seed + options.samples)
    folder = Path(options.build) / "mc"
    schematic = spice_copy(ROOT / SCHEMATIC, folder)
    if options.schematic:
        netlist = schematic
    print(f"{CELL}: {described}, corners {', '.join(names)}, {options.samples} samples per corner, "
          f"seeds {seeds[0]} to {seeds[-1]}, {options.jobs} jobs", flush=True)

    started = time.monotonic()
    results, samples = {}, []
    for where in corners:
        gm = mismatch.transconductances(where, schematic, found, folder / "op" / where.name)
        hand, parts = mismatch.sigma_in(found, gm, spreads)
        nominal = nominal_run(where, netlist, folder / "runs")
        runs = sample_runs(where, netlist, seeds, folder / "runs")
        execute_with_progress([nominal, *runs], options.jobs, where.name)
        own = [read_sample(run, where, seed) for run, seed in zip(runs, seeds)]
        samples += own
        mean, sigma = spread(sample.offset_mv for sample in own)
        results[where.name] = {"mean": mean, "sigma": sigma, "hand": hand, "terms": parts, "count": len(own),
                               "direct": direct_errors(own), "offsets": [sample.offset_mv for sample in own],
                               "nominal": read_nominal(nominal, where)}
    elapsed = time.monotonic() - started
    write_samples(samples, folder / "sense_mc.csv")

    for name, result in results.items():
        try:
            result["implied"] = check_agreement(result["offsets"], result["direct"])
        except StudyError as error:
            raise StudyError(f"{name}: {error}") from None

    outputs = [Path(options.doc) / f"{CELL}_mc.csv", Path(options.doc) / f"{CELL}_mc.png"]
    flags = (" --schematic" if options.schematic else "") + \
            (f" --first-seed {options.first_seed}" if options.first_seed != FIRST_SEED else "")
    provenance = {"generator": GENERATOR + flags, "commit": run_commit(outputs=outputs), "netlist": described,
                  "samples": options.samples, "first_seed": options.first_seed,
                  "kind": "hand CDL" if options.schematic else "extracted netlist"}
    report(results, provenance)
    write_rates(outputs[0], results, provenance)
    plot(outputs[1], results, provenance)
    print(f"\n{len(samples)} samples in {elapsed:.0f} s on {options.jobs} jobs")
    print(f"written: {folder / 'sense_mc.csv'}, {outputs[0]}, {outputs[1]}")


def first_seed(text):
    """A whole number from 1, as the kit's seed takes it."""
    try:
        value = int(text, 10)
    except ValueError:
        raise argparse.ArgumentTypeError(f"first seed {text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"first seed {value} is below 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description=f"Monte Carlo offset and error rate of {CELL}.")
    parser.add_argument("--schematic", action="store_true", help="simulate the hand CDL, not the extracted netlist")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples per corner (default {SAMPLES})")
    parser.add_argument("--first-seed", type=first_seed, default=FIRST_SEED,
                        help=f"seed of the first sample (default {FIRST_SEED}); the table of another first seed "
                             f"is written under the build folder unless --doc is given")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice processes at a time (default {JOBS})")
    parser.add_argument("--corner", action="append", help="corner of signoff/udtally.limits.toml (default: all)")
    parser.add_argument("--build", type=Path, default=Path("build"), help="folder of extracted/ and the runs")
    parser.add_argument("--doc", type=Path, default=None, help="folder of the table and plot (default doc/cells)")
    options = parser.parse_args(argv)
    if options.doc is None:
        options.doc = Path("doc/cells") if options.first_seed == FIRST_SEED else \
            options.build / "mc" / f"from_seed{options.first_seed}"
    if options.jobs < 1:
        parser.error("--jobs must be 1 or more")
    if options.samples < 2:
        parser.error("--samples must be 2 or more")
    try:
        study(options)
    except (StudyError, BenchError, SimulationError, CornerError, mismatch.MismatchError) as error:
        print(f"sense_mc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
