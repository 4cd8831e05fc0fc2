# ============================================================================
# corners.py   process corners and ngspice model header
# ============================================================================

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/udtally.limits.toml"
KIT    = "ihp-sg13g2"


class CornerError(Exception):
    """A corner cannot be read from the limits file."""


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    res:     str = "typ"
    cap:     str = "typ"
    hbt:     str = "typ"

    def describe(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        others = [f"{part} {getattr(self, part)}" for part in ("res", "cap", "hbt") if getattr(self, part) != "typ"]
        return ", ".join([text, *others])


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    if limits.get("kit") != KIT:
        raise CornerError(f"{path}: kit is {limits.get('kit')!r}, not {KIT}")
    corners = {}
    for entry in limits.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except KeyError as error:
            raise CornerError(f"{path}: a [[corner]] has no {error.args[0]}") from None
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]]")
    return corners


def corner(name, path=LIMITS):
    corners = read_corners(path)
    if name not in corners:
        raise CornerError(f"{path} holds no corner {name!r} (it holds {', '.join(corners)})")
    return corners[name]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    models = Path(root, KIT, "libs.tech/ngspice/models")
    if not models.is_dir():
        raise CornerError(f"{models}: no ngspice models of {KIT}")
    return Path(root)


# ----------------------------------------------------------------------------
# Deck header
# ----------------------------------------------------------------------------

# The sections and their order are those of signoff's own decks, so that both
# simulate the same devices. The diode corner follows the transistors, with
# tt for every process but ss and ff. A Monte Carlo run gives mismatch_seed,
# which takes the kit's mismatch section of the low-voltage MOS and seeds its
# draws. Every other section stays as in signoff's decks.
def header(corner, mismatch_seed=None):
    models = pdk_root() / KIT / "libs.tech/ngspice/models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    low_voltage, seed = f"mos_{corner.process}", 1
    if mismatch_seed is not None:
        if isinstance(mismatch_seed, bool) or not isinstance(mismatch_seed, int) or mismatch_seed < 1:
            raise CornerError(f"mismatch seed {mismatch_seed!r} is not a whole number from 1")
        low_voltage, seed = f"{low_voltage}_mismatch", mismatch_seed
    sections = [
        ("cornerMOSlv.lib", low_voltage),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib",   f"res_{corner.res}"),
        ("cornerCAP.lib",   f"cap_{corner.cap}"),
        ("cornerHBT.lib",   f"hbt_{corner.hbt}"),
        ("cornerDIO.lib",   f"dio_{diode}"),
    ]
    lines = [f"* run at {corner.describe()}" + ("" if mismatch_seed is None else f", mismatch seed {seed}")]
    lines += [f".lib {models / file} {section}" for file, section in sections]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}",
              f".option seed={seed}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"


def spiceinit():
    """Start-up file of one run: a single thread and the kit's OSDI models."""
    osdi = sorted((pdk_root() / KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CornerError(f"{pdk_root() / KIT}: no OSDI models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi]
    return "\n".join(lines) + "\n"
