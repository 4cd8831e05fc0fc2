# ============================================================================
# rules.py   SG13G2 layout rule values used by the generators
# ============================================================================
#
# Names and values follow the SG13G2 layout rules (sections 5 and 6). The
# kit's KLayout deck holds the same values under keys with an underscore in
# place of the dot (MIM.c is Mim_c there); tests/test_rules.py compares them.

RULES = {
    # name           value    description
    "grid":        (0.005,  "layout grid"),

    # NWell
    "NW.a":        (0.62,   "Min. NWell width"),
    "NW.b":        (0.62,   "Min. NWell space or notch (same net)"),
    "NW.c":        (0.31,   "Min. NWell enclosure of P+Activ"),
    "NW.d":        (0.31,   "Min. NWell space to external N+Activ"),
    "NW.e":        (0.24,   "Min. NWell enclosure of NWell tie"),
    "NW.f":        (0.24,   "Min. NWell space to substrate tie in P+Activ"),

    # Activ
    "Act.a":       (0.15,   "Min. Activ width"),
    "Act.b":       (0.21,   "Min. Activ space or notch"),
    "Act.c":       (0.23,   "Min. Activ drain/source extension"),

    # GatPoly
    "Gat.a":       (0.13,   "Min. GatPoly width"),
    "Gat.b":       (0.18,   "Min. GatPoly space or notch"),
    "Gat.c":       (0.18,   "Min. GatPoly extension over Activ (end cap)"),
    "Gat.d":       (0.07,   "Min. GatPoly space to Activ"),
    "Gat.e":       (0.09,   "Min. GatPoly area (um2)"),

    # pSD
    "pSD.a":       (0.31,   "Min. pSD width"),
    "pSD.b":       (0.31,   "Min. pSD space or notch"),
    "pSD.c":       (0.18,   "Min. pSD enclosure of P+Activ in NWell"),
    "pSD.c1":      (0.03,   "Min. pSD enclosure of P+Activ in PWell"),
    "pSD.d":       (0.18,   "Min. pSD space to unrelated N+Activ in PWell"),
    "pSD.d1":      (0.03,   "Min. pSD space to N+Activ in NWell"),
    "pSD.i":       (0.30,   "Min. pSD enclosure of PFET gate"),
    "pSD.j":       (0.30,   "Min. pSD space to NFET gate"),

    # Cont
    "Cnt.a":       (0.16,   "Min. and max. Cont width"),
    "Cnt.b":       (0.18,   "Min. Cont space"),
    "Cnt.c":       (0.07,   "Min. Activ enclosure of Cont"),
    "Cnt.d":       (0.07,   "Min. GatPoly enclosure of Cont"),
    "Cnt.e":       (0.14,   "Min. Cont on GatPoly space to Activ"),
    "Cnt.f":       (0.11,   "Min. Cont on Activ space to GatPoly"),
    "Cnt.g1":      (0.09,   "Min. pSD space to Cont on nSD-Activ"),
    "Cnt.g2":      (0.09,   "Min. pSD overlap of Cont on pSD-Activ"),

    # SalBlock and EXTBlock
    "Sal.a":       (0.42,   "Min. SalBlock width"),
    "Sal.b":       (0.42,   "Min. SalBlock space or notch"),
    "Sal.c":       (0.20,   "Min. SalBlock extension over Activ or GatPoly"),
    "Sal.d":       (0.20,   "Min. SalBlock space to unrelated Activ or GatPoly"),
    "Sal.e":       (0.20,   "Min. SalBlock space to Cont"),
    "EXTB.a":      (0.31,   "Min. EXTBlock width"),
    "EXTB.b":      (0.31,   "Min. EXTBlock space or notch"),
    "EXTB.c":      (0.31,   "Min. EXTBlock space to pSD"),

    # Rppd
    "Rppd.a":      (0.50,   "Min. GatPoly width"),
    "Rppd.b":      (0.18,   "Min. pSD enclosure of GatPoly"),
    "Rppd.c":      (0.20,   "Min. and max. SalBlock space to Cont"),
    "Rppd.d":      (0.18,   "Min. EXTBlock enclosure of GatPoly"),
    "Rppd.e":      (0.50,   "Min. SalBlock length"),

    # Metal1
    "M1.a":        (0.16,   "Min. Metal1 width"),
    "M1.b":        (0.18,   "Min. Metal1 space or notch"),
    "M1.c":        (0.00,   "Min. Metal1 enclosure of Cont"),
    "M1.c1":       (0.05,   "Min. Metal1 endcap enclosure of Cont"),
    "M1.d":        (0.09,   "Min. Metal1 area (um2)"),
    "M1.e":        (0.22,   "Min. Metal1 space, a line wider than 0.3 um"),

    # Via1 to Via4 and Metal2 to Metal5
    "V1.a":        (0.19,   "Min. and max. Via1 width"),
    "V1.b":        (0.22,   "Min. Via1 space"),
    "V1.c":        (0.01,   "Min. Metal1 enclosure of Via1"),
    "V1.c1":       (0.05,   "Min. Metal1 endcap enclosure of Via1"),
    "Vn.a":        (0.19,   "Min. and max. Via(n) width"),
    "Vn.b":        (0.22,   "Min. Via(n) space"),
    "Vn.c":        (0.005,  "Min. Metal(n) enclosure of Via(n)"),
    "Vn.c1":       (0.05,   "Min. Metal(n) endcap enclosure of Via(n)"),
    "Mn.a":        (0.20,   "Min. Metal(n) width"),
    "Mn.b":        (0.21,   "Min. Metal(n) space or notch"),
    "Mn.c":        (0.005,  "Min. Metal(n) enclosure of Via(n-1)"),
    "Mn.d":        (0.144,  "Min. Metal(n) area (um2)"),
    "Mn.e":        (0.24,   "Min. Metal(n) space, a line wider than 0.39 um"),

    # TopVia1 and TopMetal1
    "TV1.a":       (0.42,   "Min. and max. TopVia1 width"),
    "TV1.b":       (0.42,   "Min. TopVia1 space"),
    "TV1.c":       (0.10,   "Min. Metal5 enclosure of TopVia1"),
    "TV1.d":       (0.42,   "Min. TopMetal1 enclosure of TopVia1"),
    "TM1.a":       (1.64,   "Min. TopMetal1 width"),
    "TM1.b":       (1.64,   "Min. TopMetal1 space or notch"),

    # MIM
    "MIM.a":       (1.14,   "Min. MIM width"),
    "MIM.b":       (0.60,   "Min. MIM space"),
    "MIM.c":       (0.60,   "Min. Metal5 enclosure of MIM"),
    "MIM.d":       (0.36,   "Min. MIM enclosure of TopVia1"),
    "MIM.e":       (0.60,   "Min. TopMetal1 space to MIM"),
    "MIM.f":       (1.30,   "Min. MIM area per MIM device (um2)"),
}


def rule(name):
    """Value of a rule in um (um2 for areas)."""
    try:
        return RULES[name][0]
    except KeyError:
        raise KeyError(f"rule {name!r} is not in the rule table") from None


def deck_key(name):
    """The key under which the kit's KLayout deck holds a rule."""
    head, _, tail = name.partition(".")
    if head == "MIM":
        head = "Mim"
    return f"{head}_{tail.replace('.', '_')}" if tail else head


def snap(value):
    """Round a coordinate to the layout grid."""
    grid = rule("grid")
    return round(round(value / grid) * grid, 6)
