# ============================================================================
# simulate.py   ngspice decks, runs and measurements of one cell
# ============================================================================

import math
import os
import re
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from udtally.characterise.corners import KIT, header, spiceinit

# ----------------------------------------------------------------------------
# Thresholds and timeline
# ----------------------------------------------------------------------------

SLEW_LOWER      = 0.2       # share of the swing
SLEW_UPPER      = 0.8
DELAY_THRESHOLD = 0.5
SETTLED         = 0.1       # an output may end this share of the swing off its rail

LEAD_NS         = 0.2       # quiet time before the first ramp
SETTLE_NS       = 3.0       # after each ramp, before the next one
MARGIN_NS       = 0.1       # an energy window opens this long before its ramp
MAX_STEP_PS     = 2.0

OPTIONS         = ".option method=gear reltol=1e-4 chgtol=1e-16 itl1=500 itl4=50"
LEAKAGE_GMIN    = 1e-15

MEASURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED    = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!", re.I)
FATAL     = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                       r"Unable to open|no such command|could not find|singular matrix|is not a valid .* line", re.I)


class SimulationError(Exception):
    """A run left no usable measurement."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def subckt_ports(path, cell):
    """Port order of the cell's .subckt in a netlist, continuation lines included."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no netlist of {cell}")
    lines = path.read_text(errors="replace").splitlines()
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[at + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationError(f"{path}: no .subckt {cell}")


def node(pin):
    return pin.lower()


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    """One ngspice run in its own folder; label names it in every error."""

    label:    str
    folder:   Path
    deck:     str
    measures: list
    values:   dict = field(default_factory=dict)
    optional: tuple = ()      # measures that may fail; their value is then None


@dataclass
class Cell:
    name:     str
    netlist:  Path
    ports:    list
    supplies: dict        # port: volts
    inputs:   list
    outputs:  list
    passive:  list        # signal ports with no logic (T, N)
    held:     dict = field(default_factory=dict)    # passive port: volts when not driven


def held_volts(cell, corner, port, levels):
    """Volts of a port that no ramp drives: its side level, else its held level, else 0."""
    if port in levels:
        return corner.vdd * levels[port]
    return cell.held.get(port, 0.0)


def edge_deck(cell, corner, pin, side, slew_ns, load_ff, watched, opposite=(), side_loads=None):
    """The pin rises and falls once, the other inputs held at the side state.

    watched maps each output that the pin toggles to its level after the
    rising edge. The ports in opposite ramp the other way at the same time,
    as the other half of a complementary pair. side_loads gives some outputs
    a load of their own in fF, in place of load_ff. Returns the deck, the
    names of its measures and the energy window of each edge in s.
    """
    side_loads = side_loads or {}
    unknown = set(side_loads) - set(cell.outputs)
    if unknown:
        raise ValueError(f"{cell.name} has no output {', '.join(sorted(unknown))}")
    vdd = corner.vdd
    ramp = slew_ns / (SLEW_UPPER - SLEW_LOWER)
    windows = {}
    start = LEAD_NS
    for edge in ("rise", "fall"):
        windows[edge] = (start - MARGIN_NS, start + ramp + SETTLE_NS, start + ramp / 2)
        start += ramp + SETTLE_NS + MARGIN_NS
    stop = windows["fall"][1] + MARGIN_NS

    rise_start, fall_start = (windows[edge][2] - ramp / 2 for edge in ("rise", "fall"))
    points = [(0, 0), (rise_start, 0), (rise_start + ramp, vdd), (fall_start, vdd), (fall_start + ramp, 0)]
    wave = " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)
    mirror = " ".join(f"{time:.6g}n {vdd - volts:.6g}" for time, volts in points)

    levels = dict(side)
    title = f"* {cell.name}: {pin} rises and falls, {side_text(side)}, slew {slew_ns:g} ns"
    if opposite:
        title += f", {' '.join(opposite)} opposite"
    if cell.outputs:
        title += f", load {load_ff:g} fF"
    for port, ff in side_loads.items():
        title += f", {port} {ff:g} fF"
    lines = [title,
             header(corner).rstrip(),
             f".include {cell.netlist.resolve()}",
             f"xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"]
    for port, volts in cell.supplies.items():
        lines.append(f"v{node(port)} {node(port)} 0 {volts:.6g}")
    for port in cell.inputs + cell.passive:
        if port == pin:
            lines.append(f"v{node(port)} {node(port)} 0 pwl({wave})")
        elif port in opposite:
            lines.append(f"v{node(port)} {node(port)} 0 pwl({mirror})")
        else:
            lines.append(f"v{node(port)} {node(port)} 0 {held_volts(cell, corner, port, levels):.6g}")
    for port in cell.outputs:
        ff = side_loads.get(port, load_ff)
        if ff > 0:
            lines.append(f"c{node(port)} {node(port)} 0 {ff:g}f")
    lines += [OPTIONS, f".tran 1p {stop:.6g}n 0 {MAX_STEP_PS:g}p"]

    measures = []

    def measure(name, text):
        measures.append(name)
        lines.append(f".meas tran {name} {text}")

    supply = next(port for port, volts in cell.supplies.items() if volts > 0)
    middle, lower, upper = (vdd * share for share in (DELAY_THRESHOLD, SLEW_LOWER, SLEW_UPPER))
    for edge, (opens, closes, _) in windows.items():
        after = {"rise": lambda level: level, "fall": lambda level: 1 - level}[edge]
        for output, level in watched.items():
            moves = "rise" if after(level) else "fall"
            tag = f"{node(output)}_{edge}"
            measure(f"delay_{tag}", f"trig v({node(pin)}) val={middle:.6g} {edge}=1 td={opens:.6g}n "
                                    f"targ v({node(output)}) val={middle:.6g} {moves}=1 td={opens:.6g}n")
            first, last = (lower, upper) if moves == "rise" else (upper, lower)
            measure(f"slew_{tag}", f"trig v({node(output)}) val={first:.6g} {moves}=1 td={opens:.6g}n "
                                   f"targ v({node(output)}) val={last:.6g} {moves}=1 td={opens:.6g}n")
        for output in cell.outputs:
            measure(f"end_{node(output)}_{edge}", f"find v({node(output)}) at={closes:.6g}n")
        for source in (supply, pin):
            measure(f"charge_{node(source)}_{edge}", f"integ i(v{node(source)}) from={opens:.6g}n to={closes:.6g}n")
            measure(f"current_{node(source)}_{edge}", f"find i(v{node(source)}) at={closes:.6g}n")
    lines.append(".end")
    timing = {edge: {"opens": opens * 1e-9, "closes": closes * 1e-9} for edge, (opens, closes, _) in windows.items()}
    return "\n".join(lines) + "\n", measures, timing


def leakage_deck(cell, corner, states, every_source=False):
    """One DC operating point of every input state, each a copy of the cell with its own sources.

    Leakage is the power from the positive supply, or with every_source the
    power delivered by all sources of the copy.
    """
    lines = [f"* {cell.name}: leakage in {len(states)} input states",
             header(corner).rstrip(),
             f".include {cell.netlist.resolve()}"]
    measures, prints = [], []
    supply = next(port for port, volts in cell.supplies.items() if volts > 0)
    for at, levels in enumerate(states):
        nets = {port: f"s{at}_{node(port)}" for port in cell.ports}
        lines.append(f"xs{at} {' '.join(nets[port] for port in cell.ports)} {cell.name}")
        sources = dict(cell.supplies)
        for port in cell.inputs + cell.passive:
            sources[port] = held_volts(cell, corner, port, levels)
        for port, volts in sources.items():
            lines.append(f"v{nets[port]} {nets[port]} 0 {volts:.6g}")
        counted = [port for port, volts in sources.items() if volts and (every_source or port == supply)]
        power = " + ".join(f"{volts:.6g} * i(v{nets[port]})" for port, volts in sources.items() if port in counted)
        prints.append(f"let leakage_{at} = -({power})")
        measures.append(f"leakage_{at}")
        for output in cell.outputs:
            prints.append(f"let level_{at}_{node(output)} = v({nets[output]})")
            measures.append(f"level_{at}_{node(output)}")
    lines += [f".option gmin={LEAKAGE_GMIN:g}", ".control", "op"]
    lines += prints + [f"print {name}" for name in measures] + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def side_text(side):
    return ", ".join(f"{pin}={level}" for pin, level in side) or "no side input"


# ----------------------------------------------------------------------------
# Execution
# ----------------------------------------------------------------------------

def environment(folder):
    return dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


def execute(run):
    """Run one deck in its folder and read its measures into run.values."""
    run.folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.log", "deck.sp"):
        (run.folder / stale).unlink(missing_ok=True)
    (run.folder / ".spiceinit").write_text(spiceinit())
    (run.folder / "deck.sp").write_text(run.deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=run.folder, env=environment(run.folder),
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run.folder / "console.log").write_text(done.stdout)
    if done.returncode != 0:
        raise SimulationError(f"{run.label}: ngspice exited with {done.returncode}; see {run.folder / 'console.log'}")
    run.values = read_log(run.folder / "run.log", run.measures, run.label, run.optional)
    return run


def read_log(path, names, label, optional=()):
    """{name: value} of the named measures in an ngspice log; any gap or fault raises.

    A failed measure among optional reads as None.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{label}: no ngspice output {path}")
    text = path.read_text(errors="replace")
    failed, found, fatal = set(), {}, []
    for line in text.splitlines():
        if match := FAILED.match(line):
            failed.add(match.group(1).lower())
        elif line.lstrip().lower().startswith("error: measure"):
            continue
        elif FATAL.search(line):
            fatal.append(line.strip())
        elif match := MEASURE.match(line):
            found.setdefault(match.group(1).lower(), match.group(2))
    if fatal:
        raise SimulationError(f"{label}: ngspice reports {fatal[0]!r} in {path}")
    values = {}
    for name in names:
        if name in failed and name in optional:
            values[name] = None
            continue
        if name in failed:
            raise SimulationError(f"{label}: measure {name} failed in {path}")
        if name not in found:
            raise SimulationError(f"{label}: no value of {name} in {path}")
        try:
            value = float(found[name])
        except ValueError:
            raise SimulationError(f"{label}: {name} reads {found[name]!r} in {path}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{label}: {name} is {found[name]} in {path}")
        values[name] = value
    return values


def execute_all(runs, jobs):
    """Every run, at most jobs at a time. The first failure cancels the runs not yet started."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(execute, run) for run in runs]
        done, _ = wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future in done and future.exception()]
        if failed:
            pool.shutdown(cancel_futures=True)
            raise failed[0].exception()
    return runs
