# ============================================================================
# sttl_join3.py   completion join, one NAND3 stage per output
# ============================================================================

from udtally.cells.stages import Stage, draw

# J_B drives the enable of the next layer and J the phase line, each about
# 10 fF with its wiring.
NMOS_WIDTH = 1.20
PMOS_WIDTH = 1.40
LENGTH     = 0.13
LOAD_FF    = 10.0

PINS = {
    "D1":  ("INPUT",  "SIGNAL"),
    "D2":  ("INPUT",  "SIGNAL"),
    "D3":  ("INPUT",  "SIGNAL"),
    "J":   ("OUTPUT", "SIGNAL"),
    "J_B": ("OUTPUT", "SIGNAL"),
    "T":   ("INOUT",  "SIGNAL"),
    "VDD": ("INOUT",  "POWER"),
    "VSS": ("INOUT",  "GROUND"),
}

# Liberty syntax
FUNCTIONS = {
    "J":   "!(D1 & D2 & D3)",
    "J_B": "(D1 & D2 & D3)",
}

# J comes from a NAND3 of its own, and J_B from a second NAND3 and an
# inverter, so that neither output drives the other.
STAGES = [
    Stage(gates=["D1", "D2", "D3"], nmos=["VSS", None, None, "J"], pmos=["VDD", "J", "VDD", "J"], wire="J"),
    Stage(gates=["D1", "D2", "D3"], nmos=["VSS", None, None, "NJ"], pmos=["VDD", "NJ", "VDD", "NJ"], wire="NJ"),
    Stage(gates=["NJ"], nmos=["VSS", "J_B"], pmos=["VDD", "J_B"], inner="NJ", bar="J_B"),
]


def build():
    return draw("sttl_join3", STAGES, ["D1", "D2", "D3"], ["J", "J_B"], NMOS_WIDTH, PMOS_WIDTH, LENGTH)
