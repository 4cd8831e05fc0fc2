# ============================================================================
# mismatch.py   hand figure of the sense gate's input offset
# ============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from udtally.characterise.corners import KIT, header, pdk_root
from udtally.characterise.simulate import Run, execute
from udtally.studies.sense_bench import CELL, COMMON_SHARE, bias, instance

MISMATCH_LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
NMOS, PMOS       = "sg13_lv_nmos", "sg13_lv_pmos"
PARAMETERS       = {NMOS: "sg13g2_lv_nmos_delvto_mm", PMOS: "sg13g2_lv_pmos_delvto_mm"}
INPUTS           = ("PHI", "TH")
SCALE            = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


class MismatchError(Exception):
    """The hand figure cannot be made."""


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

def mismatch_library():
    return pdk_root() / KIT / MISMATCH_LIBRARY


def coefficients(path=None):
    """{model: threshold spread in mV·um} from the kit's ngspice mismatch parameters.

    The kit draws delvto with a spread of the parameter over sqrt(m·W·L),
    W and L in um, so the parameter in V is the coefficient in V·um.
    """
    path = Path(path) if path else mismatch_library()
    if not path.is_file():
        raise MismatchError(f"{path}: no mismatch parameters")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match and match.group(1).lower() in PARAMETERS.values():
            try:
                found[match.group(1).lower()] = 1e3 * float(match.group(2))
            except ValueError:
                raise MismatchError(f"{path}: {match.group(1)} reads {match.group(2)!r}") from None
    result = {}
    for model, name in PARAMETERS.items():
        if name not in found:
            raise MismatchError(f"{path}: no .param {name}")
        if not math.isfinite(found[name]) or found[name] <= 0:
            raise MismatchError(f"{path}: {name} is {found[name] / 1e3:g}, not a positive spread")
        result[model] = found[name]
    return result


# ----------------------------------------------------------------------------
# Devices of the hand CDL
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:       str
    drain:      str
    gate:       str
    source:     str
    model:      str
    width:      float       # um, all fingers
    length:     float       # um
    multiplier: int = 1

    @property
    def area(self):
        return self.multiplier * self.width * self.length


def size_um(text, where):
    match = re.fullmatch(r"([-+\d.eE]+)([munp]?)", text.strip(), re.I)
    if not match:
        raise MismatchError(f"{where}: size {text!r}")
    try:
        return float(match.group(1)) * SCALE[match.group(2).lower()] * 1e6
    except ValueError:
        raise MismatchError(f"{where}: size {text!r}") from None


def devices(path, cell=CELL):
    """The MOS devices of the cell's .subckt in a CDL."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no CDL of {cell}")
    lines, inside = [], False
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[5].lower() not in PARAMETERS:
            continue
        where = f"{path}: {words[0]}"
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes or "l" not in sizes:
            raise MismatchError(f"{where}: no w or l")
        found.append(Device(words[0].upper(), words[1].upper(), words[2].upper(), words[3].upper(),
                            words[5].lower(), size_um(sizes["w"], where), size_um(sizes["l"], where),
                            int(sizes.get("m", "1"))))
    if not found:
        raise MismatchError(f"{path}: no MOS device in .subckt {cell}")
    return found


@dataclass(frozen=True)
class Side:
    port:   str
    input:  Device
    diode:  Device
    mirror: Device


def only(candidates, what):
    if len(candidates) != 1:
        raise MismatchError(f"{len(candidates)} devices are {what}, expected one")
    return candidates[0]


def sides(found):
    """Input device, diode load and mirror on the PHI side and on the TH side, found by their nets."""
    result = []
    for port in INPUTS:
        device = only([item for item in found if item.model == NMOS and item.gate == port], f"NMOS gated by {port}")
        diode = only([item for item in found if item.model == PMOS and item.gate == item.drain == device.drain],
                     f"PMOS diodes on {device.drain}")
        mirror = only([item for item in found if item.model == PMOS and item.gate == device.drain
                       and item.drain != device.drain], f"PMOS mirrors of {device.drain}")
        result.append(Side(port, device, diode, mirror))
    return result


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

# The state just before E falls: tail on, A and B still held low.
def operating_point_deck(corner, netlist, found, cell=CELL):
    common = COMMON_SHARE * corner.vdd
    lines = [f"* {cell}: operating point with the tail on, before release",
             header(corner).rstrip(),
             f".include {Path(netlist).resolve()}",
             instance(netlist, cell),
             *bias(corner),
             f"vphi phi 0 {common:.6g}",
             f"vth th 0 {common:.6g}",
             f"ve e 0 {corner.vdd:.6g}",
             f"ve_b e_b 0 {corner.vdd:.6g}",
             ".control",
             "op"]
    names = []
    for device in found:
        name = f"gm_{device.name.lower()}"
        lines += [f"let {name} = @n.xdut.x{device.name.lower()}.n{device.model}[gm]", f"print {name}"]
        names.append(name)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def transconductances(corner, netlist, found, folder):
    """{device name: gm in S} at the operating point before release."""
    deck, names = operating_point_deck(corner, netlist, found)
    run = execute(Run(f"{CELL} operating point at {corner.name}", Path(folder), deck, names))
    values = {device.name: run.values[f"gm_{device.name.lower()}"] for device in found}
    return check_transconductances(values, found, corner.name)


def check_transconductances(values, found, where):
    """The gm of every device of the hand figure must be positive.

    The end dummies of the input island have every terminal on S and no gm,
    and they are in no term, so they are not judged.
    """
    for side in sides(found):
        for device in (side.input, side.diode, side.mirror):
            if device.name not in values:
                raise MismatchError(f"{where}: no gm of {device.name}")
            if values[device.name] <= 0:
                raise MismatchError(f"{where}: gm of {device.name} is {values[device.name]:g} S, not positive")
    return values


# ----------------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Term:
    device: Device
    role:   str
    spread: float       # mV, threshold spread of the device
    ratio:  float       # input-referred volts per volt of threshold

    @property
    def referred(self):
        return self.spread * self.ratio


# A threshold step of the diode moves its gate by that step at a fixed drain
# current, and the mirror passes it to A or B as gm_mirror times the step. A
# step of the mirror gives the same current directly. The input reaches the
# same current through gm_input · gm_mirror / gm_diode. The cross-coupled pair
# is left out: it is off until A and B rise, and its offset is divided by the
# gain that the pair builds up before it turns on, which a DC operating point
# does not give.
def terms(found, gm, spreads):
    result = []
    for side in sides(found):
        to_mirror = gm[side.input.name] * gm[side.mirror.name] / gm[side.diode.name]
        for device, role, ratio in ((side.input, "input", 1.0),
                                    (side.diode, "diode load", gm[side.mirror.name] / to_mirror),
                                    (side.mirror, "mirror", gm[side.mirror.name] / to_mirror)):
            result.append(Term(device, role, spreads[device.model] / math.sqrt(device.area), ratio))
    return result


def sigma_in(found, gm, spreads):
    """Input-referred offset spread in mV, and its terms."""
    parts = terms(found, gm, spreads)
    return math.sqrt(sum(term.referred ** 2 for term in parts)), parts
