# ============================================================================
# cw_unit_ac.py   ratio error of the rows of four tiles
# ============================================================================

import sys

from post import BenchError, logged_figures, main

TILES = [f"tile{index}_ff" for index in range(4)]
WIDE = [f"wide{index}_ff" for index in range(4)]


def ratio_error_pct(tiles):
    mean = sum(tiles.values()) / len(tiles)
    if mean <= 0:
        raise BenchError(f"tile capacitances {tiles} have no positive mean")
    spread = max(abs(value - mean) for value in tiles.values())
    return 100 * spread / mean


def figures(folder):
    logged = logged_figures(folder, TILES + WIDE)
    return {
        "ratio_error_pct":      ratio_error_pct({name: logged[name] for name in TILES}),
        "wide_ratio_error_pct": ratio_error_pct({name: logged[name] for name in WIDE}),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
