# ============================================================================
# netlist.py   hand CDL as an ngspice netlist
# ============================================================================

from pathlib import Path

# The kit's ngspice models define its MOS, MIM and resistor devices as
# subcircuits, while its CDL writes them as M, C and R lines.
KIT_DEVICES = ("M", "C", "R")


def spice_text(text):
    """The CDL with every device line made a subcircuit call, its name prefixed with X."""
    lines = []
    for line in text.splitlines():
        if line[:1].upper() in KIT_DEVICES:
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def spice_copy(cdl, folder):
    """An ngspice copy of a hand CDL in folder; its devices are named X plus their CDL name."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise FileNotFoundError(f"{cdl}: no hand CDL")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cdl.stem}.spice"
    copy.write_text(spice_text(cdl.read_text()))
    return copy
