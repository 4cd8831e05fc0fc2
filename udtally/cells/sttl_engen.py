# ============================================================================
# sttl_engen.py   enable generate, NAND of Q and Q_B and an inverter
# ============================================================================

from udtally.cells import nand_inverter

# EO_B drives one sttl_join3 input and about 20 um of wiring, EO one gate
# input of the phase line and the same wiring: about 6 fF each.
NMOS_WIDTH = 0.90
PMOS_WIDTH = 1.40
LENGTH     = 0.13
LOAD_FF    = 6.0

PINS = {
    "Q":    ("INPUT",  "SIGNAL"),
    "Q_B":  ("INPUT",  "SIGNAL"),
    "EO":   ("OUTPUT", "SIGNAL"),
    "EO_B": ("OUTPUT", "SIGNAL"),
    "T":    ("INOUT",  "SIGNAL"),
    "VDD":  ("INOUT",  "POWER"),
    "VSS":  ("INOUT",  "GROUND"),
}

# Liberty syntax
FUNCTIONS = {
    "EO_B": "!(Q & Q_B)",
    "EO":   "(Q & Q_B)",
}


def build():
    return nand_inverter.draw("sttl_engen", ["Q", "Q_B"], "EO_B", "EO", NMOS_WIDTH, PMOS_WIDTH, LENGTH)
