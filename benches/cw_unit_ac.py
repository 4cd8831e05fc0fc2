# ============================================================================
# cw_unit_ac.py   ratio error of the rows of four tiles
# ============================================================================

import sys

from post import BenchError, logged_figures, main

TILES = [f"tile{index}_ff" for index in range(4)]
NARROW = [f"narrow{index}_ff" for index in range(4)]


def ratio_error_pct(tiles):
    mean = sum(tiles.values()) / len(tiles)
    if mean <= 0:
        raise BenchError(f"tile capacitances {tiles} have no positive mean")
    spread = max(abs(value - mean) for value in tiles.values())
    return 100 * spread / mean


def strip_ff(unit, total):
    """Capacitance of the node strip to every net but its own plate."""
    if unit <= 0 or total < unit:
        raise BenchError(f"the node carries {total:g} fF in all, against {unit:g} fF to its plate")
    return total - unit


def figures(folder):
    logged = logged_figures(folder, ["unit_ff", "node_total_ff"] + TILES + NARROW)
    return {
        "ratio_error_pct":      ratio_error_pct({name: logged[name] for name in TILES}),
        "narrow_ratio_error_pct": ratio_error_pct({name: logged[name] for name in NARROW}),
        "strip_ff":             strip_ff(logged["unit_ff"], logged["node_total_ff"]),
    }


if __name__ == "__main__":
    sys.exit(main(figures))
