# ============================================================================
# fill_bias_2.py   filler of two sites
# ============================================================================

from udtally.cells import fill_bias

SITES     = 2
LEF_CLASS = fill_bias.LEF_CLASS
PINS      = fill_bias.PINS


def build():
    return fill_bias.draw("fill_bias_2", SITES)
