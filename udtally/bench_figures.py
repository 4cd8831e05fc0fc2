# ============================================================================
# bench_figures.py   figures that a bench deck wrote to file
# ============================================================================

import math
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    """A run left no usable output."""


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def logged_figures(folder, names):
    """The named 'name = value' lines that the deck echoed into run.log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise BenchError(f"{log}: no run log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = number(match.group(2), f"{log}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{log}: no line for {', '.join(missing)}")
    return found


def named_figures(path, names):
    """The named 'name = value' lines of a file that a deck wrote; each must be there once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    wanted = set(names)
    found = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.replace("=", " = ").split()
        if not words or words[0] not in wanted:
            continue
        match = FIGURE.match(line)
        if not match:
            raise BenchError(f"{path}:{index}: garbled line {line.strip()!r}")
        name = match.group(1)
        if name in found:
            raise BenchError(f"{path}:{index}: {name} given twice")
        found[name] = number(match.group(2), f"{path}:{index}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        raise BenchError(f"{path}: no line for {shown}")
    return found


def table(path):
    """Rows of numbers that ngspice's wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no data file")
    rows = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip():
            rows.append([number(field, f"{path}:{index}") for field in line.split()])
    if not rows:
        raise BenchError(f"{path}: no data")
    if len({len(row) for row in rows}) != 1:
        raise BenchError(f"{path}: rows of unequal length")
    return rows
