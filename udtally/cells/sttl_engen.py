# ============================================================================
# sttl_engen.py   enable generate, done on exactly one decided output
# ============================================================================

from udtally.cells.stages import Stage, draw

# EO drives one sttl_join3 input and about 20 um of wiring, EO_B one gate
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
    "EO":   "(Q ^ Q_B)",
    "EO_B": "!(Q ^ Q_B)",
}

# EO is an AOI21 of Q, Q_B and their NOR, EO_B an OAI21 of Q, Q_B and their
# NAND, so that both read low on both inputs low and neither output drives
# the other.
STAGES = [
    Stage(gates=["Q", "Q_B"], nmos=["VSS", "NR", "VSS"], pmos=["NR", None, "VDD"], wire="NR"),
    Stage(gates=["NR", "Q", "Q_B"], nmos=["VSS", "EO", None, "VSS"], pmos=["EO", "PY", "VDD", "PY"],
          inner="NR", jumper="EO", nodes={"PY": "pmos"}),
    Stage(gates=["Q", "Q_B"], nmos=["VSS", None, "ND"], pmos=["VDD", "ND", "VDD"], wire="ND"),
    Stage(gates=["ND", "Q", "Q_B"], nmos=["EO_B", "NZ", "VSS", "NZ"], pmos=["VDD", "EO_B", None, "VDD"],
          inner="ND", jumper="EO_B", nodes={"NZ": "nmos"}),
]


def build():
    return draw("sttl_engen", STAGES, ["Q", "Q_B"], ["EO", "EO_B"], NMOS_WIDTH, PMOS_WIDTH, LENGTH)
