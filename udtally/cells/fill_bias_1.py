# ============================================================================
# fill_bias_1.py   filler of one site
# ============================================================================

from udtally.cells import fill_bias

SITES     = 1
LEF_CLASS = fill_bias.LEF_CLASS
PINS      = fill_bias.PINS


def build():
    return fill_bias.draw("fill_bias_1", SITES)
