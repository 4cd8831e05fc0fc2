# ============================================================================
# cw_unit_ac.py   ratio error of the row of four tiles
# ============================================================================

import sys

from post import BenchError, logged_figures, main

TILES = [f"tile{index}_ff" for index in range(4)]


def figures(folder):
    tiles = logged_figures(folder, TILES)
    mean = sum(tiles.values()) / len(tiles)
    if mean <= 0:
        raise BenchError(f"tile capacitances {tiles} have no positive mean")
    spread = max(abs(value - mean) for value in tiles.values())
    return {"ratio_error_pct": 100 * spread / mean}


if __name__ == "__main__":
    sys.exit(main(figures))
