# ============================================================================
# pin_access.py   OpenROAD pin access of the library cells
# ============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from udtally import template

# Rails and the T track are joined by abutment and never routed, so OpenROAD
# is not asked to reach them.
UNROUTED = {"T"}
UNROUTED_USES = {"POWER", "GROUND"}

# signal layers of the kit's OpenROAD flow
BOTTOM_LAYER = "Metal2"
TOP_LAYER    = "Metal5"

HORIZONTAL = ("Metal1", "Metal3", "Metal5")
VERTICAL   = ("Metal2", "Metal4")

# A guard against a hung run only, which then fails: every row cell together
# takes about 100 s on two cores, most of it on fn_reset's N strap.
TIMEOUT = 1800
DONE    = "pin_access: done"


class PinAccessError(Exception):
    """The check cannot run or cannot read its inputs."""


def tech_lef():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PinAccessError("FLOW_HOME is not set, so the kit's technology LEF cannot be found")
    return Path(home) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"

# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------


@dataclass
class Macro:
    name: str
    kind: str
    width: float
    height: float
    pins: dict = field(default_factory=dict)     # name: use

    @property
    def routed(self):
        return [pin for pin, use in self.pins.items() if use not in UNROUTED_USES and pin not in UNROUTED]


MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)
PIN   = re.compile(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.M | re.S)


def read_macros(path):
    """Macros of one cell LEF; a site LEF gives none."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no such LEF")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*END\s+LIBRARY\s*$", text, re.M):
        raise PinAccessError(f"{path}: no END LIBRARY, the LEF is cut short or garbled")
    macros = []
    for found in MACRO.finditer(text):
        name, body = found.group(1), found.group(2)
        kind = re.search(r"^\s*CLASS\s+(\w+)", body, re.M)
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if not kind or not size:
            raise PinAccessError(f"{path}: macro {name} has no CLASS or SIZE")
        macro = Macro(name, kind.group(1), float(size.group(1)), float(size.group(2)))
        for pin in PIN.finditer(body):
            use = re.search(r"^\s*USE\s+(\w+)", pin.group(2), re.M)
            macro.pins[pin.group(1)] = use.group(1) if use else "SIGNAL"
        if len(macro.pins) != len(re.findall(r"^\s*PIN\s", body, re.M)):
            raise PinAccessError(f"{path}: macro {name} has a pin without its END")
        macros.append(macro)
    if len(macros) != len(re.findall(r"^\s*MACRO\s", text, re.M)):
        raise PinAccessError(f"{path}: a macro without its END")
    if not macros and not re.search(r"^\s*SITE\s+\S+\s*$", text, re.M):
        raise PinAccessError(f"{path}: neither a macro nor a site")
    return macros


def layer_pitches(path):
    """Routing pitch and offset of every layer in the technology LEF, in um."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"{path}: no technology LEF")
    pitches = {}
    for found in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", path.read_text(), re.M | re.S):
        pitch = re.search(r"^\s*PITCH\s+([\d.]+)", found.group(2), re.M)
        offset = re.search(r"^\s*OFFSET\s+([\d.]+)", found.group(2), re.M)
        if pitch:
            pitches[found.group(1)] = (float(pitch.group(1)), float(offset.group(1)) if offset else 0.0)
    for layer in HORIZONTAL + VERTICAL:
        if layer not in pitches:
            raise PinAccessError(f"{path}: no pitch of {layer}")
    return pitches

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------


def nm(value):
    return round(value * 1000)


def tracks(pitches, width, height):
    """Track statements of the routing grid, the project's offsets on the kit's pitches."""
    horizontal = pitches["Metal1"][0]
    vertical = pitches["Metal2"][0]
    if abs(horizontal - template.TRACK_PITCH) > 1e-6 or abs(vertical - template.SITE_WIDTH) > 1e-6:
        raise PinAccessError(f"technology LEF pitches {horizontal} and {vertical} um do not match the row "
                             f"template's {template.TRACK_PITCH} and {template.SITE_WIDTH} um")
    rows = int(height / horizontal) + 1
    columns = int((width - template.VERTICAL_OFFSET) / vertical) + 1
    y = f"TRACKS Y {nm(template.HORIZONTAL_OFFSET)} DO {rows} STEP {nm(horizontal)}"
    x = f"TRACKS X {nm(template.VERTICAL_OFFSET)} DO {columns} STEP {nm(vertical)}"
    lines = []
    for layer in HORIZONTAL:
        lines += [f"{y} LAYER {layer} ;", f"{x} LAYER {layer} ;"]
    for layer in VERTICAL:
        lines += [f"{x} LAYER {layer} ;", f"{y} LAYER {layer} ;"]
    return lines


def design(cells, pitches, skipped=frozenset()):
    """A DEF with every row cell on two rows, the second flipped.

    Each routed pin gets a net of its own, but for the (instance, pin) pairs
    in skipped, which OpenROAD then passes over.
    """
    height = template.HEIGHT
    width = sum(macro.width for macro in cells)
    components, nets, instances = [], [], {}
    for row, orientation in enumerate(("N", "FS")):
        x = 0.0
        for macro in cells:
            instance = f"r{row}_{macro.name}"
            components.append(f"- {instance} {macro.name} + PLACED ( {nm(x)} {nm(row * height)} ) {orientation} ;")
            instances[instance] = macro
            x += macro.width
    for instance, macro in instances.items():
        for pin in macro.routed:
            if (instance, pin) not in skipped:
                nets.append(f"- {instance}.{pin} ( {instance} {pin} ) ;")

    sites = round(width / template.SITE_WIDTH)
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN pin_access ;",
             "UNITS DISTANCE MICRONS 1000 ;", f"DIEAREA ( 0 0 ) ( {nm(width)} {nm(2 * height)} ) ;"]
    for row, orientation in enumerate(("N", "FS")):
        lines.append(f"ROW row{row} {template.SITE_NAME} 0 {nm(row * height)} {orientation} "
                     f"DO {sites} BY 1 STEP {nm(template.SITE_WIDTH)} 0 ;")
    lines += tracks(pitches, width, 2 * height)
    lines += [f"COMPONENTS {len(components)} ;", *components, "END COMPONENTS",
              f"NETS {len(nets)} ;", *nets, "END NETS", "END DESIGN", ""]
    return "\n".join(lines), instances


SCRIPT = """\
read_lef {tech}
{libraries}
read_def {design}
set_routing_layers -signal {bottom}-{top}
pin_access
foreach inst [[ord::get_db_block] getInsts] {{
  foreach iterm [$inst getITerms] {{
    if {{[$iterm getNet] != "NULL"}} {{
      puts "pin_access: [$inst getName] [[$iterm getMTerm] getName] [llength [$iterm getPrefAccessPoints]]"
    }}
  }}
}}
puts "{done}"
"""

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)")
COUNTED   = re.compile(r"^pin_access: (\S+) (\S+) (\d+)$", re.M)
NO_AP     = re.compile(r"^#stdCellPinNoAp\s*=\s*(\d+)$", re.M)


def run_openroad(folder, tech, libraries, text, timeout):
    (folder / "pin_access.def").write_text(text)
    script = SCRIPT.format(tech=tech, libraries="\n".join(f"read_lef {path}" for path in libraries),
                           design="pin_access.def", bottom=BOTTOM_LAYER, top=TOP_LAYER, done=DONE)
    (folder / "pin_access.tcl").write_text(script)
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", "pin_access.tcl"],
                                cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PinAccessError(f"openroad did not finish within {timeout} s") from None
    return result.returncode, result.stdout + result.stderr


def judge(code, log, instances, checked):
    """Pins without an access point, or raises when the log cannot be judged."""
    refused = [(instance, pin) for instance, pin, _ in NO_ACCESS.findall(log)]
    if refused:
        return refused
    if code != 0:
        tail = "\n".join(log.strip().splitlines()[-5:])
        raise PinAccessError(f"openroad failed with exit code {code}:\n{tail}")
    if DONE not in log:
        raise PinAccessError("openroad ended without the closing line of the script")
    summary = NO_AP.findall(log)
    if len(summary) != 1:
        raise PinAccessError("openroad printed no pin access summary")
    counted = {(instance, pin): int(count) for instance, pin, count in COUNTED.findall(log)}
    missing = checked - set(counted)
    if missing:
        raise PinAccessError(f"openroad reported no access points for {len(missing)} pins, "
                             f"first {'/'.join(sorted(missing)[0])}")
    empty = [key for key, count in counted.items() if count == 0]
    if not empty and int(summary[0]):
        raise PinAccessError(f"openroad counts {summary[0]} pins without access but names none")
    return sorted(empty)


def check(paths, tech=None, timeout=TIMEOUT, report=print):
    """Every routed pin of the row cells without an access point, as (cell, pin) pairs."""
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not installed on this machine")
    tech = Path(tech) if tech else tech_lef()
    pitches = layer_pitches(tech)
    macros = []
    for path in paths:
        macros += read_macros(path)
    names = [macro.name for macro in macros]
    if len(set(names)) != len(names):
        raise PinAccessError("a cell is given twice")
    cells = [macro for macro in macros if macro.kind == "CORE"]
    for macro in macros:
        if macro.kind != "CORE":
            report(f"pin_access: {macro.name} is of class {macro.kind}, not a row cell, and is left out")
    if not cells:
        raise PinAccessError("no row cell in the given LEF files")
    libraries = [Path(path).resolve() for path in paths]

    # OpenROAD stops at the first pin without access, so each such pin is
    # left unconnected and the run repeated until the rest pass.
    _, instances = design(cells, pitches)
    checked = {(instance, pin) for instance, macro in instances.items() for pin in macro.routed}
    failed = set()
    with tempfile.TemporaryDirectory(prefix="pin_access.") as scratch:
        for _ in range(len(checked) + 1):
            text, _ = design(cells, pitches, failed)
            code, log = run_openroad(Path(scratch), tech.resolve(), libraries, text, timeout)
            refused = judge(code, log, instances, checked - failed)
            if not refused:
                break
            new = set(refused) - failed
            if not new:
                raise PinAccessError(f"openroad refused {'/'.join(refused[0])} again after it was left out")
            failed |= new
    return sorted({(instances[instance].name, pin) for instance, pin in failed})


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD pin access of udtally cells on udtally_site rows.")
    parser.add_argument("lefs", nargs="+", type=Path, help="cell and site LEFs")
    parser.add_argument("--tech", type=Path, help="technology LEF, by default the kit's under $FLOW_HOME")
    parser.add_argument("--timeout", type=int, default=TIMEOUT, help="seconds for one openroad run")
    options = parser.parse_args(argv)
    try:
        failed = check(options.lefs, options.tech, options.timeout)
    except PinAccessError as error:
        print(f"pin_access: ERROR {error}")
        return 1
    for cell, pin in failed:
        print(f"pin_access: FAIL {cell} pin {pin} has no access point")
    if failed:
        return 1
    print(f"pin_access: pass {len(options.lefs)} LEF files")
    return 0


if __name__ == "__main__":
    sys.exit(main())
