# ============================================================================
# sense_sizing.py   sense gate figures at every point of the grid
# ============================================================================

from pathlib import Path

from udtally.bench_figures import BenchError, named_figures

# ----------------------------------------------------------------------------
# Grid and names
# ----------------------------------------------------------------------------

# A point is named by the input that is higher, the input differential in mV
# and the common mode in mV: phi22_cm600 has PHI 22 mV above TH about 0.6 V,
# th22_cm1050 has TH 22 mV above PHI about 1.05 V. Each figure is printed as
# POINT_FIGURE, for example phi22_cm600_margin_mv.
INPUTS = (("phi", 5), ("phi", 10), ("phi", 22), ("phi", 50), ("th", 22))
MODES  = (600, 700, 800, 900, 1050)

RAW = ("supply_mv", "e_fall_ps", "output_fall_ps", "a_mv", "b_mv", "q_least_mv", "q_b_least_mv",
       "lead_ua", "resolved_ua", "phi_fc", "th_fc")

FIGURES = {
    "decision_ps": "E falling to the falling output, both at VDD/2",
    "margin_mv":   "A-B when the leading node crosses VDD/2, correct side positive",
    "dip_mv":      "VDD less the least value of the output that must stay high",
    "lead_ua":     "supply current averaged from E_B high to E falling (TAIL lead, A and B held)",
    "resolved_ua": "supply current averaged over the last 1 ns, 2.5 ns after E falls",
    "phi_fc":      "charge drawn from the PHI source from E_B rising to E falling",
    "th_fc":       "charge drawn from the TH source from E_B rising to E falling",
}

POINTS_FILE = "sense_points.txt"

# The deck reads A and B where the greater of the two crosses VDD/2, so the
# leading node sits there up to the interpolation of the measure.
LEAD_TOLERANCE_MV = 2.0


def points(inputs=INPUTS, modes=MODES):
    """(name, higher input, differential in mV, common mode in mV) of every point, in the deck's order."""
    return [(f"{side}{difference}_cm{mode}", side, difference, mode) for mode in modes for side, difference in inputs]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def point_figures(values, point, side, settled_ps):
    def raw(name):
        return values[f"{point}_{name}"]

    supply = raw("supply_mv")
    decision = raw("output_fall_ps") - raw("e_fall_ps")
    if decision <= 0:
        raise BenchError(f"{point}: an output fell {-decision:g} ps before E")
    if raw("output_fall_ps") >= settled_ps:
        raise BenchError(f"{point}: no output had fallen when the resolved current window opened at {settled_ps:g} ps")

    a, b = raw("a_mv"), raw("b_mv")
    leading = max(a, b)
    if abs(leading - supply / 2) > LEAD_TOLERANCE_MV:
        raise BenchError(f"{point}: the leading node reads {leading:g} mV at its crossing, not VDD/2 = {supply / 2:g} mV")

    # PHI above TH must raise A and pull Q_B down, so Q is the output that holds
    correct, other = (a, b) if side == "phi" else (b, a)
    holding = raw("q_least_mv") if side == "phi" else raw("q_b_least_mv")

    return {
        "decision_ps": decision,
        "margin_mv":   correct - other,
        "dip_mv":      supply - holding,
        "lead_ua":     raw("lead_ua"),
        "resolved_ua": raw("resolved_ua"),
        "phi_fc":      raw("phi_fc"),
        "th_fc":       raw("th_fc"),
    }


def figures(folder, inputs=INPUTS, modes=MODES):
    grid = points(inputs, modes)
    names = ["resolved_from_ps"] + [f"{point}_{name}" for point, *_ in grid for name in RAW]
    values = named_figures(Path(folder) / POINTS_FILE, names)
    result = {}
    for point, side, *_ in grid:
        for name, value in point_figures(values, point, side, values["resolved_from_ps"]).items():
            result[f"{point}_{name}"] = value
    return result
