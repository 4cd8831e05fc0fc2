# ============================================================================
# tap_bias_ac.py   leakage of T from the decoupling bench
# ============================================================================

import sys

from post import BenchError, logged_figures, main


def figures(folder):
    found = logged_figures(folder, ["t_current_na", "decap_ff"])
    if found["decap_ff"] <= 0:
        raise BenchError(f"decap_ff is {found['decap_ff']:g} fF; T must draw a leading current")
    # Junction leakage from the NWell can push the current out of T at ss, and
    # either sign moves T, so the row bounds the magnitude.
    return {"leakage_na": abs(found["t_current_na"])}


if __name__ == "__main__":
    sys.exit(main(figures))
