# ============================================================================
# hand_delay.py   hand-written delay deck against the tt Liberty
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from udtally.characterise.corners import KIT, CornerError, pdk_root
from udtally.characterise.liberty import DELAY_TEMPLATE, LibertyError, index_of, read_library, values_of
from udtally.characterise.simulate import SimulationError, read_log

DECK      = Path("benches/engen_delay_hand.sp")
LIBRARY   = Path("build/lib/udtally_tt.lib")
FOLDER    = Path("build/hand_delay")
CELL      = "sttl_engen"
RELATED   = "Q"
OUTPUT    = "EO"
TABLE     = "cell_fall"
FIGURE    = "delay_fall_ps"
TOLERANCE = 0.03

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


class HandDelayError(Exception):
    """The hand deck and the Liberty cannot be compared."""


def deck_params(path):
    """{name: value} of the deck's .param lines, suffixes applied."""
    path = Path(path)
    if not path.is_file():
        raise HandDelayError(f"{path}: no deck")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+\d.eE]+)([fpnu]?)\s*$", line, re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2)) * UNITS[match.group(3).lower()]
    return found


def table_entry(library, cell, output, related, kind, slew_ns, load_ff):
    """The table entry at exactly this grid point, in ns."""
    slews, loads = index_of(library, DELAY_TEMPLATE, 1), index_of(library, DELAY_TEMPLATE, 2)
    try:
        i = next(at for at, value in enumerate(slews) if abs(value - slew_ns) < 1e-9)
        j = next(at for at, value in enumerate(loads) if abs(value - load_ff) < 1e-9)
    except StopIteration:
        raise HandDelayError(f"slew {slew_ns:g} ns and load {load_ff:g} fF are no grid point of "
                             f"{', '.join(map(str, slews))} ns by {', '.join(map(str, loads))} fF") from None
    pin = library.one("cell", cell).one("pin", output)
    timings = [timing for timing in pin.all("timing") if timing.attributes.get("related_pin") == related]
    if len(timings) != 1:
        raise HandDelayError(f"{cell}/{output}: {len(timings)} timing groups related to {related}")
    return values_of(timings[0].one(kind))[i][j]


def judge(hand_ps, table_ps, tolerance=TOLERANCE):
    """(whether they agree, the table's error against the hand run)."""
    error = table_ps / hand_ps - 1
    return abs(error) <= tolerance, error


def simulate(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1",
                       SPICE_USERINIT_DIR=str(pdk_root() / KIT / "libs.tech/ngspice"))
    done = subprocess.run(["ngspice", "-b", str(deck.resolve()), "-o", "run.log"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise HandDelayError(f"ngspice exited with {done.returncode} on {deck}: {done.stdout.strip()[-300:]}")
    return read_log(log, [FIGURE], f"hand deck {deck}")[FIGURE]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the hand-written delay deck with the tt Liberty.")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--lib", type=Path, default=LIBRARY)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    options = parser.parse_args(argv)
    try:
        params = deck_params(options.deck)
        if not {"slew", "load"} <= set(params):
            raise HandDelayError(f"{options.deck}: no .param slew and load")
        library = read_library(options.lib)
        table_ps = 1e3 * table_entry(library, CELL, OUTPUT, RELATED, TABLE, params["slew"] * 1e9, params["load"] * 1e15)
        hand_ps = simulate(options.deck, options.folder)
    except (HandDelayError, LibertyError, SimulationError, CornerError) as error:
        print(f"hand_delay: {error}", file=sys.stderr)
        return 1
    agree, error = judge(hand_ps, table_ps)
    print(f"{CELL} {RELATED}->{OUTPUT} {TABLE} at {params['slew'] * 1e12:g} ps, {params['load'] * 1e15:g} fF: "
          f"hand deck {hand_ps:.2f} ps, {options.lib} {table_ps:.2f} ps ({100 * error:+.2f} %, "
          f"allowed {100 * TOLERANCE:g} %): {'agree' if agree else 'DIFFER'}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
