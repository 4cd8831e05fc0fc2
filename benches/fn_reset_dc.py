# ============================================================================
# fn_reset_dc.py   worst on-resistance and droop of the reset switch
# ============================================================================

import sys

from post import logged_figures, main, table


def figures(folder):
    sweep = table(folder / "ron_sweep.txt")
    droops = logged_figures(folder, ["droop_high_mv", "droop_low_mv"])
    return {
        "ron_kohm": max(row[1] for row in sweep) / 1000,
        "droop_mv": max(abs(value) for value in droops.values()),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
