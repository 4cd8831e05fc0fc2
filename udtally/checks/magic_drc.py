# ============================================================================
# magic_drc.py   Magic full DRC of the MIM tiles
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "flow/magic_drc.tcl"

# A guard against a hung run only, which then fails: a row of four tiles
# takes a few seconds.
TIMEOUT = 600

CELL_LINE  = re.compile(r"^MAGIC_DRC cell (\S+) style (\S+)$")
RULE_LINE  = re.compile(r'^MAGIC_DRC rule "(.*)" count (\d+)$')
BOX_LINE   = re.compile(r"^MAGIC_DRC   box( -?[\d.]+){4}$")
TOTAL_LINE = re.compile(r"^MAGIC_DRC total (\d+)$")
RULE_NAME  = re.compile(r"\(([A-Za-z0-9]+\.[A-Za-z0-9]+)[^)]*\)\s*$")


class MagicError(Exception):
    """Magic did not give a whole report."""


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not path.is_file():
        raise MagicError(f"{path}: no Magic start-up file of the kit")
    return path


def parse(text, cell):
    """{rule text: marker count} of one report; every line that names MAGIC_DRC must be understood."""
    markers, seen_cell, total = {}, False, None
    for line in text.splitlines():
        if not line.startswith("MAGIC_DRC"):
            continue
        if total is not None:
            raise MagicError(f"{cell}: a line after the total: {line!r}")
        if line.startswith("MAGIC_DRC error:"):
            raise MagicError(f"{cell}: {line[len('MAGIC_DRC error:'):].strip()}")
        if match := CELL_LINE.match(line):
            if match.group(1) != cell or match.group(2) != "drc(full)":
                raise MagicError(f"{cell}: the report is of {match.group(1)} in {match.group(2)}")
            seen_cell = True
        elif match := RULE_LINE.match(line):
            if not seen_cell:
                raise MagicError(f"{cell}: a rule before the cell line")
            markers[match.group(1)] = markers.get(match.group(1), 0) + int(match.group(2))
        elif match := TOTAL_LINE.match(line):
            total = int(match.group(1))
        elif not BOX_LINE.match(line):
            raise MagicError(f"{cell}: unread line {line!r}")
    if not seen_cell:
        raise MagicError(f"{cell}: no report of the cell")
    if total is None:
        raise MagicError(f"{cell}: no total; Magic stopped before the end of the check")
    if total != sum(markers.values()):
        raise MagicError(f"{cell}: total {total} against {sum(markers.values())} markers by rule")
    return markers


def rule_name(text):
    match = RULE_NAME.search(text)
    return match.group(1) if match else text


def check(gds, cell=None):
    """{rule text: marker count} of Magic's full DRC of one GDS cell."""
    gds = Path(gds)
    cell = cell or gds.stem
    if not gds.is_file():
        raise MagicError(f"{gds}: no layout")
    with tempfile.TemporaryDirectory(prefix="magic_drc_") as folder:
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(SCRIPT)]
        environment = {**os.environ, "GDS": str(gds.resolve()), "CELL": cell}
        try:
            done = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True,
                                  timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise MagicError("magic is not installed") from None
        except subprocess.TimeoutExpired:
            raise MagicError(f"{cell}: Magic took more than {TIMEOUT} s") from None
    markers = parse(done.stdout, cell)
    if done.returncode != 0:
        raise MagicError(f"{cell}: Magic exited with {done.returncode}")
    return markers


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic's full DRC of GDS cells; any marker fails.")
    parser.add_argument("gds", nargs="+", type=Path, help="layouts, each holding a cell of its own name")
    options = parser.parse_args(argv)
    clean = True
    for gds in options.gds:
        try:
            markers = check(gds)
        except MagicError as error:
            print(f"magic drc: ERROR {error}")
            return 1
        if markers:
            clean = False
            found = ", ".join(f"{rule_name(rule)} {count}" for rule, count in sorted(markers.items()))
            print(f"magic drc: FAIL {gds}: {found}")
        else:
            print(f"magic drc: pass {gds}")
    return 0 if clean else 1


if __name__ == "__main__":
    sys.exit(main())
