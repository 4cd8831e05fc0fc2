# ============================================================================
# sense_sizing_check.py   sizing bench figures against operating points
# ============================================================================

import argparse
import sys
from pathlib import Path

from udtally.bench_figures import BenchError, named_figures
from udtally.characterise.corners import CornerError, corner, header
from udtally.characterise.simulate import Run, SimulationError, execute_all
from udtally.netlist import spice_copy
from udtally.studies import sense_sizing
from udtally.studies.sense_sizing_sweep import CDL, SweepError, bench_deck

ROOT = Path(__file__).resolve().parents[2]
RUNS = Path("build/sense_sizing/check")

# ----------------------------------------------------------------------------
# Point of the comparison
# ----------------------------------------------------------------------------

CORNER     = "tt"
DIFFERENCE = 22       # mV, PHI above TH
MODE       = 800      # mV

# The transient runs once more with a lead long enough for the operating
# point to hold to the last picoampere. The figures are measured by the
# bench's own deck and post script.
LONG_LEAD = "20n"
POINT     = f"phi{DIFFERENCE}_cm{MODE}"

# (least, greatest) of bench figure over estimate. The current averaged over
# the long lead takes in the first nanosecond, in which the loads settle, so
# it reads a little low. The charge estimate leaves out the depletion charge.
BANDS = {
    "lead_current": (0.9, 1.02),
    "phi_charge":   (0.8, 1.25),
    "th_charge":    (0.8, 1.25),
}


class CheckError(Exception):
    """A comparison cannot be made."""


# ----------------------------------------------------------------------------
# Operating points before and after TAIL
# ----------------------------------------------------------------------------

LOADS    = ("xmd1", "xmd2", "xmm1", "xmm2")
INPUTS   = {"phi": ("xmi1", "dp"), "th": ("xmi2", "dt")}
PARTS    = ("vds", "vdss", "cgs", "cgd", "cgsol", "cgdol")
OP_NAMES = [f"{state}_{name}" for state in ("before", "after") for name in ("s", "dp", "dt")]
OP_NAMES += [f"after_{device}_ua" for device in LOADS]
OP_NAMES += [f"{state}_{device}_vgt" for state in ("before", "after") for device, _ in INPUTS.values()]
OP_NAMES += [f"after_{device}_{part}" for device, _ in INPUTS.values() for part in PARTS]


def op_deck(where, netlist):
    phi = (MODE + DIFFERENCE / 2) / 1000
    th = (MODE - DIFFERENCE / 2) / 1000
    lines = ["* sense_sizing_check   operating points of sttl_sense_x1 before and after TAIL",
             header(where).rstrip(),
             f".include {Path(netlist).resolve()}",
             "vdd  vdd 0 {vdd}",
             "vt   t   0 {0.75*vdd}",
             "veb  e_b 0 0",
             "ve   e   0 {vdd}",
             f"vphi phi 0 {phi:g}",
             f"vth  th  0 {th:g}",
             "xdut phi th e e_b q q_b s t vdd 0 sttl_sense_x1",
             ".control",
             "echo \"* operating points\" > operating_points.txt"]

    def report(name, expression):
        lines.extend([f"let {name} = {expression}", f"echo \"{name} = $&{name}\" >> operating_points.txt"])

    for state in ("before", "after"):
        if state == "after":
            lines += ["let tail_on = v(vdd)", "alter veb dc = $&tail_on"]
        lines.append("op")
        for name, net in (("s", "s"), ("dp", "xdut.dp"), ("dt", "xdut.dt")):
            report(f"{state}_{name}", f"v({net})")
        for device, _ in INPUTS.values():
            report(f"{state}_{device}_vgt", f"@n.xdut.{device}.nsg13_lv_nmos[vgt]")
    for device in LOADS:
        report(f"after_{device}_ua", f"1e6 * abs(@n.xdut.{device}.nsg13_lv_pmos[ids])")
    for device, _ in INPUTS.values():
        for part in PARTS:
            scale = "1e15 * " if part.startswith("c") else ""
            report(f"after_{device}_{part}", f"{scale}@n.xdut.{device}.nsg13_lv_nmos[{part}]")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def estimates(values):
    """Supply current from the load branches, and each input's gate charge from its capacitances.

    Before TAIL an input has no channel. After TAIL its intrinsic
    capacitance (Cgs and Cgd less the overlaps) times the mean overdrive
    along the channel gives the inversion charge: vgt - vds/2 in triode,
    and vgt in saturation, where the intrinsic capacitance is two thirds of
    the gate's and the channel charge two thirds of Cox W L vgt. The
    overlaps take their share from the falls of S and of the drain. The
    depletion charge is left out.
    """
    current = sum(values[f"after_{device}_ua"] for device in LOADS)
    charges = {}
    for side, (device, drain) in INPUTS.items():
        def after(part):
            return values[f"after_{device}_{part}"]

        if values[f"before_{device}_vgt"] >= 0:
            raise CheckError(f"{device} conducts before TAIL (vgt {values[f'before_{device}_vgt']:g} V)")
        if not 0 < after("vds"):
            raise CheckError(f"{device} has no drain bias after TAIL (vds {after('vds'):g} V)")
        intrinsic = after("cgs") + after("cgd") - after("cgsol") - after("cgdol")
        overdrive = after("vgt") - after("vds") / 2 if after("vds") < after("vdss") else after("vgt")
        channel = intrinsic * overdrive
        overlap = (after("cgsol") * (values["before_s"] - values["after_s"])
                   + after("cgdol") * (values[f"before_{drain}"] - values[f"after_{drain}"]))
        charges[side] = channel + overlap
    return {"lead_current": current, "phi_charge": charges["phi"], "th_charge": charges["th"]}


def measured(figures):
    return {"lead_current": figures[f"{POINT}_lead_ua"],
            "phi_charge":   figures[f"{POINT}_phi_fc"],
            "th_charge":    figures[f"{POINT}_th_fc"]}


def judge(bench, hand, bands=BANDS):
    """Lines of the comparison and whether every ratio is inside its band and the charges keep their order."""
    lines, good = [], True
    for name, (least, greatest) in bands.items():
        if hand[name] <= 0:
            raise CheckError(f"{name}: estimate {hand[name]:g} is not positive")
        ratio = bench[name] / hand[name]
        inside = least <= ratio <= greatest
        good &= inside
        lines.append(f"{name:13s} bench {bench[name]:9.4g}   estimate {hand[name]:9.4g}   ratio {ratio:6.3f}   "
                     f"band {least:g} to {greatest:g}   {'ok' if inside else 'OUT'}")
    # PHI is the higher input, so its device must draw the larger charge
    ordered = (bench["phi_charge"] > bench["th_charge"]) == (hand["phi_charge"] > hand["th_charge"])
    good &= ordered
    lines.append(f"charge order  bench PHI-TH {bench['phi_charge'] - bench['th_charge']:+.4g} fC   "
                 f"estimate {hand['phi_charge'] - hand['th_charge']:+.4g} fC   {'ok' if ordered else 'SWAPPED'}")
    return lines, good


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(folder=ROOT / RUNS):
    where = corner(CORNER)
    folder = Path(folder)
    netlist = spice_copy(ROOT / CDL, folder)
    for stale in (sense_sizing.POINTS_FILE, "operating_points.txt"):
        for run_folder in (folder / "transient", folder / "op"):
            (run_folder / stale).unlink(missing_ok=True)
    transient = Run("long lead", folder / "transient",
                    bench_deck(where, netlist, (("phi", DIFFERENCE),), (MODE,), {"lead": LONG_LEAD}), [])
    operating = Run("operating points", folder / "op", op_deck(where, netlist), [])
    execute_all([transient, operating], 2)
    figures = sense_sizing.figures(transient.folder, (("phi", DIFFERENCE),), (MODE,))
    values = named_figures(operating.folder / "operating_points.txt", OP_NAMES)
    return measured(figures), estimates(values)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="sizing bench figures of sttl_sense_x1 against operating points")
    parser.parse_args(arguments)
    try:
        bench, hand = simulate()
        lines, good = judge(bench, hand)
    except (CheckError, BenchError, SweepError, SimulationError, CornerError, OSError) as error:
        print(f"sense_sizing_check: {error}", file=sys.stderr)
        return 1
    print(f"{CORNER}, PHI {DIFFERENCE} mV above TH at {MODE} mV, lead {LONG_LEAD}, schematic")
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
