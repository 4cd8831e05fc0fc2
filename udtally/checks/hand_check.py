# ============================================================================
# hand_check.py   bench figures against hand calculations
# ============================================================================

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from udtally.cells import cw_unit, cw_unit_row4, cw_unit_row4_narrow, fn_reset, t_bias, tap_bias
from udtally.characterise import sense

# ----------------------------------------------------------------------------
# Process figures, SG13G2 process specification, sections 2.1, 2.2, 2.8, 2.12 and 2.16
# ----------------------------------------------------------------------------

CMIM_AREA      = 1.5      # fF/um2, CMIMA
CMIM_PERIMETER = 0.040    # fF/um, CMIMP
VTP            = 0.47     # V, magnitude of VTP10x013
IDSP           = 215e-6   # A/um, magnitude of IDSP013 at 1.2 V
CMILLERN       = 0.36     # fF/um, gate overlap of one NMOS edge
CMILLERP       = 0.35     # fF/um, gate overlap of one PMOS edge
TGOXPW         = 2.65     # nm, gate oxide of the NMOS in the PWell
TGOXNW         = 2.45     # nm, gate oxide of the PMOS in the NWell
RPPD_SHEET     = 260.0    # Ohm/sq, RSRPPD
RPPD_DELTA     = 0.006    # um, DWRPPD
RPPD_CONTACT   = 35.0     # Ohm um, RCRPPD
VDD            = 1.2

# ----------------------------------------------------------------------------
# sg13_lv_pmos model card at tt (sg13g2_moslv_parm.lib), schematic devices
# ----------------------------------------------------------------------------

EPSILON_OX     = 3.9 * 8.854e-3   # fF/um
PMOS_TOX       = 1.9704e-3        # um, toxo and toxovo
PMOS_OVERLAP   = 2.5254e-2        # um, lov with pre_layout = 1

# ----------------------------------------------------------------------------
# Bench conditions, benches/fn_reset_dc.sp
# ----------------------------------------------------------------------------

T_RATIO        = 0.75
T_DIP          = 0.05
SWING          = 0.2
DROOP_NS       = 10.0
ROOT           = Path(__file__).resolve().parents[2]
RESET_DECK     = ROOT / "benches/fn_reset_dc.sp"
POWERUP_DECK   = ROOT / "benches/t_bias_powerup.sp"

# ----------------------------------------------------------------------------
# Power-up of T, benches/t_bias_powerup.sp at ss
# ----------------------------------------------------------------------------

VDD_SS         = 1.08
POWERUP_TAPS   = 6
POWERUP_NODES  = 6
SETTLED_V      = 1e-3

# Gate current at T = 0.75 VDD from ngspice on the kit's tt models at 27 C,
# one finger w = 10 um, l = 2 um of each kind biased as in tap_bias
# (tests/cases/tap_bias_gate_current.sp).
GATE_CURRENT_N = 1.748 / 20       # nA/um2, sg13_lv_nmos, gate at 0.9 V
GATE_CURRENT_P = 0.4927 / 20      # nA/um2, sg13_lv_pmos, source and drain at 0.9 V, well at 1.2 V

# ----------------------------------------------------------------------------
# TAIL lead, benches/tail_lead.sp at tt
# ----------------------------------------------------------------------------

TAIL_DECK      = ROOT / "benches/tail_lead.sp"
TAIL_DUMMIES   = 4

# ----------------------------------------------------------------------------
# Node of the decision budget at tt
# ----------------------------------------------------------------------------

BUDGET_TABLE   = ROOT / "doc/cells/src/sttl_sense_x1.budget.csv"
EXTRACTED_TILE = ROOT / "build/extracted/cw_unit.spice"
SUMMARY_TT     = ROOT / "build/lib/udtally_tt.json"
NODE_TILES     = 11
NODE_INPUTS    = 5
NODE_WIRING_FF = 20.0
TAIL_ON_STATE  = "E & E_B, PHI alone"

# ----------------------------------------------------------------------------
# Nodes of the routed slice at tt
# ----------------------------------------------------------------------------

SLICE_NETLIST  = ROOT / "build/extracted/sttl_slice.spice"

VALUES = "build/signoff/udtally/spec/values.csv"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class HandError(Exception):
    """A figure cannot be read."""


def single_number(path, name, found):
    """The one value found for a name in a file, as a finite number."""
    if len(found) != 1:
        raise HandError(f"{path}: {len(found)} lines for {name}, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise HandError(f"{path}: {name} = {found[0]!r} is no number") from None
    if not math.isfinite(value):
        raise HandError(f"{path}: {name} = {found[0]} is not finite")
    return value


def deck_capacitance_ff(path, name):
    """A capacitance parameter of a bench deck in fF."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no bench deck")
    pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+?)f\s*$", re.I | re.M)
    value = single_number(path, f".param {name} = ...f", pattern.findall(path.read_text()))
    if value <= 0:
        raise HandError(f"{path}: {name} of {value:g} fF is no capacitance")
    return value


def deck_node_ff(path):
    """The floating node of a bench deck in fF, the reset switch's own excluded."""
    return deck_capacitance_ff(path, "cnode")


def input_capacitance_ff(path, state=TAIL_ON_STATE, cell="sttl_sense_x1"):
    """One live input of the sense gate in fF from a characterisation summary."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no Liberty summary; run make characterise")
    try:
        value = json.loads(path.read_text())["cells"][cell]["input_capacitance_pf"][state]
    except json.JSONDecodeError:
        raise HandError(f"{path}: garbled JSON") from None
    except (KeyError, TypeError):
        raise HandError(f"{path}: no input capacitance of {cell} in the state {state}") from None
    return 1000 * single_number(path, f"the input capacitance of {cell}", [value])


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------

def mim_ff(width, length):
    """One MIM from the area and perimeter capacitance."""
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


def unit_ff(measured=None):
    """Two MIM squares of the tile."""
    return 2 * mim_ff(cw_unit.MIM_SIDE, cw_unit.MIM_SIDE)


def narrow_ratio_error_pct(measured=None):
    """Ratio error of a row of four whose first tile has smaller squares, from area and perimeter."""
    narrow = 2 * mim_ff(cw_unit_row4_narrow.NARROW_SIDE, cw_unit_row4_narrow.NARROW_SIDE)
    unit = unit_ff()
    mean = (narrow + (cw_unit_row4.COUNT - 1) * unit) / cw_unit_row4.COUNT
    return 100 * abs(narrow - mean) / mean


def on_resistance_kohm(measured=None):
    """Square-law triode resistance of the PMOS with T held and the node swing below it.

    The transconductance factor comes from the saturation current at 1.2 V,
    and the body effect is left out, so the estimate reads low.
    """
    source = T_RATIO * VDD - T_DIP
    factor = 2 * IDSP / (VDD - VTP) ** 2
    conductance = factor * fn_reset.SWITCH_WIDTH * (source - VTP - SWING / 2)
    return 1 / conductance / 1000


def release_step_mv(measured=None):
    """Step of the bare switch: half its channel charge and its overlap charge after turn-off."""
    oxide = EPSILON_OX / PMOS_TOX
    level = T_RATIO * VDD - T_DIP
    channel = oxide * fn_reset.SWITCH_WIDTH * fn_reset.LENGTH * (level - VTP)
    overlap = oxide * PMOS_OVERLAP * fn_reset.SWITCH_WIDTH * (VDD - (level - VTP))
    return 1000 * (channel / 2 + overlap) / deck_node_ff(RESET_DECK)


def tile_capacitances(path):
    """(N to P, N to every other net) of an extracted tile in fF.

    Each cap_cmim is taken from the process figures by its area and
    perimeter, and the wiring from the extracted capacitors.
    """
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no extracted tile")
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "X" and words[3] == "cap_cmim" and \
                {words[1], words[2]} != {"N", "P"}:
            raise HandError(f"{path}: a cap_cmim between {' and '.join(sorted({words[1], words[2]}))}")
    try:
        unit, total = node_capacitances(path, "N", "P")
    except HandError as error:
        raise HandError(f"{error}; no cap_cmim between N and P") from None
    return unit, total - unit


def node_capacitances(path, node, plate):
    """(plate to node, node to every net) of an extracted block in fF.

    The MIM takes the process figures by its area and perimeter, and the
    wiring the extracted capacitors, as for the tile.
    """
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no extracted netlist; run make extract")
    node, plate = node.lower(), plate.lower()
    to_plate, total, squares = 0.0, 0.0, 0
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) < 4 or words[0].startswith(("*", ".")):
            continue
        nets = {words[1].lower(), words[2].lower()}
        if node not in nets:
            continue
        if words[0][0].upper() == "X" and words[3] == "cap_cmim":
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                value = mim_ff(*(float(sizes[key].rstrip("u")) for key in ("w", "l")))
            except (KeyError, ValueError):
                raise HandError(f"{path}: cap_cmim without a readable w and l: {line.strip()!r}") from None
            squares += 1
        elif words[0][0].upper() == "C":
            try:
                value = float(words[3]) * 1e15
            except ValueError:
                raise HandError(f"{path}: capacitor value {words[3]!r}") from None
        else:
            continue
        total += value
        if plate in nets:
            to_plate += value
    if not squares or not to_plate:
        raise HandError(f"{path}: no MIM between {node} and {plate}")
    return to_plate, total


def slice_unit_mv(measured, node, plate):
    """VDD Cu / Ctot of a slice node: extracted MIM and wiring, one live input and the open switch."""
    unit, wiring = node_capacitances(SLICE_NETLIST, node, plate)
    total = wiring + input_capacitance_ff(SUMMARY_TT) + measured("fn_reset_dc.node_ff", "tt")
    return 1000 * VDD * unit / total


def slice_unit_phi_mv(measured):
    return slice_unit_mv(measured, "phi", "PHI_P")


def slice_unit_th_mv(measured):
    return slice_unit_mv(measured, "th", "TH_P")


def budget_row(path, quantity):
    """One value of the committed budget table."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no budget table; run python3 -m udtally.studies.budget")
    with path.open() as stream:
        rows = [line for line in csv.reader(row for row in stream if not row.startswith("#"))]
    found = [row for row in rows[1:] if row and row[0] == quantity]
    if len(found) != 1:
        raise HandError(f"{path}: {len(found)} rows of {quantity!r}, not one")
    try:
        return float(found[0][1])
    except (IndexError, ValueError):
        raise HandError(f"{path}: {quantity} reads {found[0][1:2]}") from None


def budget_unit_mv(measured):
    """VDD Cu / Ctot at tt, from the extracted tile, the input load and the open switch."""
    unit, strip = tile_capacitances(EXTRACTED_TILE)
    node = (NODE_TILES * (unit + strip) + NODE_INPUTS * input_capacitance_ff(SUMMARY_TT)
            + measured("fn_reset_dc.node_ff", "tt") + NODE_WIRING_FF)
    return 1000 * VDD * unit / node


def divider_ratio(measured=None):
    """T over VDD from the segment count: one segment above T, the rest below."""
    return (t_bias.SEGMENTS - 1) / t_bias.SEGMENTS


def source_resistance_kohm(measured=None):
    """One segment above T in parallel with the rest below, R times 3R over 4R."""
    width = t_bias.SEGMENT_WIDTH
    segment = RPPD_SHEET * t_bias.SEGMENT_LENGTH / (width + RPPD_DELTA) + 2 * RPPD_CONTACT / width
    below = (t_bias.SEGMENTS - 1) * segment
    return segment * below / (segment + below) / 1000


def decoupling_ff(measured=None):
    """Oxide capacitance of the drawn gates of tap_bias with the overlap at both edges of every finger."""
    nmos_area, pmos_area = tap_bias.gate_area()
    oxide = EPSILON_OX / (TGOXPW * 1e-3) * nmos_area + EPSILON_OX / (TGOXNW * 1e-3) * pmos_area
    overlap = 2 * tap_bias.FINGERS * (CMILLERN * tap_bias.NMOS_FINGER + CMILLERP * tap_bias.PMOS_FINGER)
    return oxide + overlap


def decoupling_leakage_na(measured=None):
    """Gate current of the drawn gate areas of tap_bias."""
    nmos_area, pmos_area = tap_bias.gate_area()
    return GATE_CURRENT_N * nmos_area + GATE_CURRENT_P * pmos_area


def droop_mv(measured):
    """Off current of the open switch over the node and the switch's own capacitance on it.

    Both come from small-signal runs of the bench: the current from its
    operating point and the capacitance from its AC run.
    """
    current_pa = measured("fn_reset_dc.off_pa", "ss")
    node_ff = deck_node_ff(RESET_DECK) + measured("fn_reset_dc.node_ff", "ss")
    return current_pa * 1e-12 * DROOP_NS * 1e-9 / (node_ff * 1e-15) * 1000


def powerup_us(measured):
    """Time for T to settle within 1 mV through the divider's source resistance.

    The source resistance, the decoupling of one tap_bias and the capacitance
    that a closed switch adds to its node come from their own benches at ss.
    """
    source_kohm = measured("t_source_resistance", "ss")
    node_ff = deck_node_ff(POWERUP_DECK) + measured("fn_reset_dc.node_ff", "ss")
    total_ff = POWERUP_TAPS * measured("t_decoupling", "ss") + POWERUP_NODES * node_ff
    constant_us = source_kohm * 1e3 * total_ff * 1e-15 * 1e6
    return constant_us * math.log(T_RATIO * VDD_SS / SETTLED_V)


def tail_residual_mv(measured):
    """PHI - TH after release from the dummies' charge still to come, at the hand comparison's lead.

    Each dummy takes the gate capacitance of a live input with the tails on
    times the fall of S still to come; the TH node holds the deck's tiles and
    wiring, five inputs and the open switch. The live inputs on PHI and TH
    draw alike.
    """
    to_come = measured("tail_lead.hand_s_open_mv", "tt") - measured("tail_lead.hand_s_last_mv", "tt")
    input_ff = input_capacitance_ff(SUMMARY_TT)
    node_ff = (deck_capacitance_ff(TAIL_DECK, "ctiles") + NODE_INPUTS * input_ff
               + measured("fn_reset_dc.node_ff", "tt"))
    return TAIL_DUMMIES * input_ff * to_come / node_ff


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Check:
    corner: str
    hand: Callable
    least: float
    most: float
    why: str


# Each key is a specification row of values.csv, or BENCH.FIGURE that a
# bench's post script printed. The band holds measured over hand.
CHECKS = {
    "unit_capacitance_low":
        Check("tt", unit_ff, 1.0, 1.15, "the extraction adds plate wiring to the MIM"),
    "cw_unit_ac.narrow_ratio_error_pct":
        Check("tt", narrow_ratio_error_pct, 0.85, 1.05, "the plate wiring, equal on every tile, adds to the mean"),
    "reset_on_resistance":
        Check("tt", on_resistance_kohm, 1.0, 1.8, "the hand estimate leaves out the body effect"),
    "fn_reset_dc.bare_step_mv":
        Check("tt", release_step_mv, 0.45, 1.05,
              "the body effect, left out by hand, lowers the channel charge"),
    "reset_droop":
        Check("ss", droop_mv, 0.95, 1.05, "the off current changes little over a 0.1 mV droop"),
    "t_decoupling":
        Check("tt", decoupling_ff, 0.8, 1.1,
              "an inverted channel lies below the oxide capacitance, and the extraction adds wiring"),
    "t_decoupling_leakage":
        Check("tt", decoupling_leakage_na, 0.8, 1.25,
              "the extracted diffusions add junction leakage to the gate current"),
    "t_powerup":
        Check("ss", powerup_us, 0.9, 1.05, "T starts to charge during the VDD ramp"),
    "t_ratio_low":
        Check("tt", divider_ratio, 0.99, 1.01, "equal segments"),
    "budget:unit u at tt":
        Check("tt", budget_unit_mv, 0.97, 1.03,
              "the study scales the kit model and the bench figures, the hand figure reads the extracted tile"),
    "tail_lead.hand_last_mv":
        Check("tt", tail_residual_mv, 0.7, 1.1,
              "a live input's load with the tails on stands in for a dummy's gate capacitance"),
    "slice_function.unit_phi_mv":
        Check("tt", slice_unit_phi_mv, 0.9, 1.1,
              "the switch's node capacitance from its own bench also holds its cell wiring, counted twice"),
    "slice_function.unit_th_mv":
        Check("tt", slice_unit_th_mv, 0.9, 1.1,
              "the switch's node capacitance from its own bench also holds its cell wiring, counted twice"),
    "t_source_resistance":
        Check("tt", source_resistance_kohm, 0.95, 1.05,
              "the kit model's width is 12 nm over the drawn one, against 6 nm in DWRPPD"),
}


# ----------------------------------------------------------------------------
# Measured figures
# ----------------------------------------------------------------------------

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no figures; run signoff first")
    values = {}
    with path.open() as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise HandError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise HandError(f"{path}: line {reader.line_num} has no number: {line}") from None
    return values


def read_post(path, name):
    """One figure that a bench's post script printed into its post.log."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no post log; run signoff first")
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == name:
            found.append(match.group(2))
    return single_number(path, name, found)


class Measured:
    """Figures of the last signoff run: rows of values.csv and bench post logs beside it."""

    def __init__(self, values_path):
        self.path = Path(values_path)
        self.values = read_values(self.path)

    def __call__(self, name, corner):
        if name.startswith("budget:"):
            return budget_row(BUDGET_TABLE, name.split(":", 1)[1])
        if "." in name:
            bench, figure = name.split(".", 1)
            return read_post(self.path.parent / bench / corner / "post.log", figure)
        if (name, corner) not in self.values:
            raise HandError(f"no figure for {name} at {corner}")
        return self.values[(name, corner)]


def judge(measured, checks=CHECKS):
    """Lines of the comparison and whether every figure lies in its band."""
    lines, good = [], True
    for name, check in checks.items():
        value, expected = measured(name, check.corner), check.hand(measured)
        ratio = value / expected
        inside = check.least <= ratio <= check.most
        good = good and inside
        lines.append(f"{'pass' if inside else 'FAIL'} {name} at {check.corner}: {value:.4g} measured, "
                     f"{expected:.4g} by hand, ratio {ratio:.3f} (band {check.least} to {check.most}, {check.why})")
    return lines, good


# Every least lead of the tail_lead bench must lie within the lead at which
# the sense gate's Liberty is characterised.
LEAD_FIGURES = [(f"tail_lead.{figure}", corner) for figure in ("least_lead_ns", "least_lead_e2_ns")
                for corner in ("tt", "ss_temp_125", "ss_temp_-40")]


def judge_lead(measured, lead_ns=None, figures=LEAD_FIGURES):
    """Lines of the comparison of each least lead with the characterisation lead, and whether all lie within."""
    lead_ns = sense.TAIL_LEAD_NS if lead_ns is None else lead_ns
    lines, good = [], True
    for name, corner in figures:
        value = measured(name, corner)
        inside = value <= lead_ns
        good = good and inside
        verdict = "pass" if inside else "FAIL"
        place = "within" if inside else "past"
        lines.append(f"{verdict} {name} at {corner}: {value:.4g} ns, {place} the characterisation lead of {lead_ns:g} ns")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare bench figures with hand calculations.")
    parser.add_argument("--values", default=VALUES)
    options = parser.parse_args(argv)
    try:
        measured = Measured(options.values)
        lines, good = judge(measured)
        leads, within = judge_lead(measured)
        lines, good = lines + leads, good and within
    except HandError as error:
        print(f"hand check: ERROR {error}")
        return 1
    for line in lines:
        print(f"hand check: {line}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
