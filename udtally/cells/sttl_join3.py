# ============================================================================
# sttl_join3.py   completion join, NAND of three done inputs and an inverter
# ============================================================================

from udtally.cells import nand_inverter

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


def build():
    return nand_inverter.draw("sttl_join3", ["D1", "D2", "D3"], "J", "J_B", NMOS_WIDTH, PMOS_WIDTH, LENGTH)
