# ============================================================================
# slice_function.py   decisions, margins and unit of the routed slice
# ============================================================================

import math
import sys
from pathlib import Path

from post import BenchError, main, named_figures

# ----------------------------------------------------------------------------
# Cases and names
# ----------------------------------------------------------------------------

POINTS_FILE = "slice_points.txt"
CASES       = ("phi", "th", "none")
RAW         = ("supply_mv", "open_ns", "release_ns", "diff_before_mv", "phi_mv", "th_mv", "a_mv", "b_mv",
               "q_window_mv", "q_b_window_mv", "q_after_mv", "q_b_after_mv", "q_fall_ns", "q_b_fall_ns")

# stepped node, the output that must fall and the one that must stay high
DECISIONS = {
    # case:  (node, falls, holds)
    "phi":   ("phi", "q_b", "q"),
    "th":    ("th",  "q",   "q_b"),
}

# One plate of a node's tiles stepped by VDD/2 moves the node by half a unit.
PLATE_SHARE = 0.5


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_cases(path):
    """The cases that the points file's first line names, which must be those of the deck."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    head = lines[0].strip().strip('"') if lines else ""
    name, _, text = head.partition("=")
    if name.strip() != "cases" or tuple(text.split()) != CASES:
        raise BenchError(f"{path}: the first line does not name the cases {' '.join(CASES)}")
    return CASES


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def wrong(values, case):
    """Whether a plate case decided wrong or not at all."""
    _, falls, holds = DECISIONS[case]
    half = values[f"{case}_supply_mv"] / 2
    return values[f"{case}_{falls}_window_mv"] >= half or values[f"{case}_{holds}_after_mv"] < half


def delay_ps(values, case):
    """E through VDD/2 to the falling output through VDD/2, or nan where it never fell after release."""
    _, falls, _ = DECISIONS[case]
    release, fall = values[f"{case}_release_ns"], values[f"{case}_{falls}_fall_ns"]
    return 1000 * (fall - release) if fall > release else math.nan


def figures(folder):
    path = Path(folder) / POINTS_FILE
    cases = read_cases(path)
    values = named_figures(path, [f"{case}_{name}" for case in cases for name in RAW])

    for case in cases:
        supply = values[f"{case}_supply_mv"]
        if supply <= 0:
            raise BenchError(f"{path}: case {case} gives a supply of {supply:g} mV")
        if values[f"{case}_release_ns"] <= values[f"{case}_open_ns"]:
            raise BenchError(f"{path}: in case {case} E fell before RESET opened")

    def differential(case):
        return values[f"{case}_phi_mv"] - values[f"{case}_th_mv"]

    margin_phi = differential("phi")
    margin_th = -differential("th")
    result = {
        "wrong_decisions": sum(wrong(values, case) for case in DECISIONS),
        "margin_phi_mv":   margin_phi,
        "margin_th_mv":    margin_th,
        "margin_mv":       min(margin_phi, margin_th),
        "ab_phi_mv":       values["phi_a_mv"] - values["phi_b_mv"],
        "ab_th_mv":        values["th_b_mv"] - values["th_a_mv"],
        "release_mv":      differential("none") - values["none_diff_before_mv"],
    }
    for case, (node, _, _) in DECISIONS.items():
        step = values[f"{case}_{node}_mv"] - values[f"none_{node}_mv"]
        result[f"unit_{case}_mv"] = step / PLATE_SHARE
    for case in DECISIONS:
        result[f"delay_{case}_ps"] = delay_ps(values, case)
    return result


if __name__ == "__main__":
    sys.exit(main(figures))
