# ============================================================================
# datasheet.py   one-page cell datasheets in doc/cells
# ============================================================================

import argparse
import csv
import importlib
import itertools
import json
import math
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from udtally import provenance, template
from udtally.characterise.measure import middle_point
from udtally.views.lef import LefError, boundary, read_cell

ROOT           = Path(__file__).resolve().parents[2]
CORNERS        = ("tt", "ss")
BENCH_RUN      = "signoff run signoff/udtally.toml"
LIBERTY_RUN    = "python3 -m udtally.characterise"
PICTURE_SCRIPT = "udtally/views/layout_picture.py"
PICTURE_WIDTH  = 600
KLAYOUT        = "klayout"


class DatasheetError(Exception):
    """A datasheet cannot be written."""


@dataclass
class Inputs:
    """Where the generator reads and writes, relative to the checkout."""

    root:    Path = ROOT
    sources: str  = "doc/cells/src/{cell}.toml"
    gds:     str  = "build/gds/{cell}.gds"
    values:  str  = "build/signoff/udtally/spec/values.csv"
    config:  str  = "signoff/udtally.toml"
    liberty: str  = "build/lib/udtally_{corner}.json"
    out:     str  = "doc/cells"

    def path(self, pattern, **fields):
        return Path(self.root) / pattern.format(**fields)


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float, str)):
        raise DatasheetError(f"{where}: {value!r} is no number")
    try:
        result = float(value)
    except ValueError:
        raise DatasheetError(f"{where}: {value!r} is no number") from None
    if not math.isfinite(result):
        raise DatasheetError(f"{where}: {value!r} is not finite")
    return result


# ----------------------------------------------------------------------------
# Hand-written description
# ----------------------------------------------------------------------------

def module_of(cell):
    try:
        return importlib.import_module(f"udtally.cells.{cell}")
    except ModuleNotFoundError:
        raise DatasheetError(f"{cell}: no cell module udtally/cells/{cell}.py") from None


def fill(text, module, where):
    """Text with {NAME} fields taken from the cell module's constants."""
    constants = {name: value for name, value in vars(module).items() if name.isupper()}
    try:
        text = text.format_map(constants)
    except (KeyError, ValueError, IndexError) as failure:
        raise DatasheetError(f"{where}: cannot fill {failure} from the cell module") from None
    blocks = [" ".join(block.split()) for block in text.strip().split("\n\n")]
    return "\n\n".join(block for block in blocks if block)


def describe(cell, module, inputs):
    path = inputs.path(inputs.sources, cell=cell)
    if not path.is_file():
        raise DatasheetError(f"{path}: no description of {cell}")
    try:
        description = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as failure:
        raise DatasheetError(f"{path}: {failure}") from None

    for key in ("title", "function", "design", "pins"):
        if key not in description:
            raise DatasheetError(f"{path}: no {key}")
    logic = hasattr(module, "FUNCTIONS")
    devices = description.get("devices", True)
    if not isinstance(devices, bool):
        raise DatasheetError(f"{path}: devices is {devices!r}, not true or false")
    if devices and not logic and not description.get("specs"):
        raise DatasheetError(f"{path}: no specs, and {cell} has no logic to characterise")
    if not devices and (logic or description.get("specs")):
        raise DatasheetError(f"{path}: a cell without devices has no specs or logic")
    described, pins = set(description["pins"]), set(module.PINS)
    if described != pins:
        missing, extra = sorted(pins - described), sorted(described - pins)
        raise DatasheetError(f"{path}: pins described do not match {cell}.PINS "
                             f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    for key in ("function", "design"):
        description[key] = fill(description[key], module, f"{path}: {key}")
    description["source"] = path
    return description


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def cell_size(gds_path, cell):
    """Width and height of the cell's prBoundary in um."""
    try:
        layout, top = read_cell(gds_path, cell)
        box = boundary(layout, top)
    except LefError as failure:
        raise DatasheetError(f"{failure}; run make build") from None
    return box.width() * layout.dbu, box.height() * layout.dbu


def draw_picture(gds_path, cell, png_path, root=ROOT, width=PICTURE_WIDTH):
    """PNG of the layout, drawn by KLayout in batch mode."""
    if shutil.which(KLAYOUT) is None:
        raise DatasheetError(f"{KLAYOUT} is not on PATH; it draws the layout picture")
    png_path = Path(png_path)
    png_path.unlink(missing_ok=True)
    command = [KLAYOUT, "-zz", "-r", str(Path(root) / PICTURE_SCRIPT),
               "-rd", f"gds={gds_path}", "-rd", f"cell={cell}", "-rd", f"out={png_path}",
               "-rd", f"width={width}", "-rd", f"root={root}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        reason = (result.stderr or result.stdout).strip().splitlines()
        raise DatasheetError(f"{KLAYOUT} failed on {gds_path}: {' / '.join(reason[-3:]) or 'no message'}")
    if not png_path.is_file() or png_path.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{KLAYOUT} wrote no picture to {png_path}")
    return png_path


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def read_values(path):
    """(row, corner): (value, unit, netlist) from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench figures; run make signoff")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no row, where, value, unit and netlist columns")
        for line in reader:
            if None in line or None in line.values():
                raise DatasheetError(f"{path}: line {reader.line_num} has the wrong number of fields")
            value = number(line["value"], f"{path}: line {reader.line_num}")
            values[(line["row"], line["where"])] = (value, line["unit"], line["netlist"])
    return values


def read_config(path, root=ROOT):
    """Spec rows by name and corners by name, with the included files merged."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no sign-off configuration")
    try:
        config = tomllib.loads(path.read_text())
        includes = config.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            included = Path(root) / name
            if not included.is_file():
                raise DatasheetError(f"{path}: included file {included} is missing")
            extra = tomllib.loads(included.read_text())
            for key in ("spec", "corner"):
                config[key] = extra.get(key, []) + config.get(key, [])
    except tomllib.TOMLDecodeError as failure:
        raise DatasheetError(f"{path}: {failure}") from None
    specs, corners = config.get("spec", []), config.get("corner", [])
    if any("name" not in entry for entry in specs + corners) or any("figure" not in spec for spec in specs):
        raise DatasheetError(f"{path}: a [[spec]] or [[corner]] without its name or figure")
    # the configuration adds keys such as lib to a corner of the limits by its name
    merged = {}
    for corner in corners:
        merged[corner["name"]] = merged.get(corner["name"], {}) | corner
    return {spec["name"]: spec for spec in specs}, merged


def conditions(spec):
    """The settings that a row's at = {...} adds to each corner, as values.csv writes them."""
    at = spec.get("at", {})
    if not isinstance(at, dict):
        raise DatasheetError(f"spec row {spec['name']}: at is {at!r}, not a table")
    choices = [[f"{key}={value}" for value in (values if isinstance(values, list) else [values])]
               for key, values in at.items()]
    return [" ".join(chosen) for chosen in itertools.product(*choices)]


def bench_rows(names, values, specs, corners=CORNERS):
    """One row per bench figure and condition, with its description, unit, limits and corner values."""
    rows = {}
    for name in names:
        if name not in specs:
            raise DatasheetError(f"no spec row {name} in the sign-off configuration")
        spec = specs[name]
        for condition in conditions(spec):
            row = rows.setdefault((spec["figure"], condition),
                                  {"about": spec.get("about", spec["figure"]), "unit": spec.get("unit", ""),
                                   "min": None, "max": None, "values": {}, "netlists": set()})
            fill_row(row, name, spec, values, corners, condition)
    return list(rows.values())


def fill_row(row, name, spec, values, corners, condition):
    for bound in ("min", "max"):
        if bound in spec:
            row[bound] = spec[bound]
    for corner in corners:
        where = f"{corner} {condition}".strip()
        if (name, where) not in values:
            raise DatasheetError(f"no bench figure for {name} at {where} in values.csv; run make signoff")
        value, _, netlist = values[(name, where)]
        known = row["values"].setdefault(corner, value)
        if known != value:
            raise DatasheetError(f"{name} at {where} is {value}, but another row of {spec['figure']} is {known}")
        row["netlists"].add(netlist)


# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------

def read_liberty_summary(path, cell, corner):
    """Pin capacitances, middle-point delays and leakage of one cell at one corner.

    Reads the JSON that the characteriser writes beside each Liberty. Tables
    are in ns with rows by slew and columns by load.
    """
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no Liberty summary; run {LIBERTY_RUN} --corner {corner}")
    try:
        summary = json.loads(path.read_text())
        if summary["corner"] != corner:
            raise DatasheetError(f"{path}: corner {summary['corner']!r}, expected {corner!r}")
        slews, loads = summary["slews_ns"], summary["loads_pf"]
        if cell not in summary["cells"]:
            raise DatasheetError(f"{path}: no cell {cell}; run {LIBERTY_RUN} --corner {corner}")
        data = summary["cells"][cell]
        middle = middle_point(slews, loads)
        arcs = {}
        for arc in data["arcs"]:
            where = f"{path}: {cell} {arc['from']} to {arc['to']}"
            delays = {}
            for table in ("cell_rise", "cell_fall"):
                rows = arc[table]
                if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
                    raise DatasheetError(f"{where}: {table} is not {len(slews)} by {len(loads)}")
                delays[table] = number(rows[middle[0]][middle[1]], f"{where}: {table}")
            arcs[(arc["from"], arc["to"])] = {"sense": arc["sense"], **delays}
        return {
            "vdd":         number(summary["vdd"], f"{path}: vdd"),
            "temp":        number(summary["temp"], f"{path}: temp"),
            "slew_ns":     number(slews[middle[0]], f"{path}: slews_ns"),
            "load_pf":     number(loads[middle[1]], f"{path}: loads_pf"),
            "capacitance": {pin: number(value, f"{path}: {cell} {pin}")
                            for pin, value in data["capacitance_pf"].items()},
            "arcs":        arcs,
            "leakage":     {state: number(value, f"{path}: {cell} {state}")
                            for state, value in data["leakage_nw"].items()},
            "constraints": {(item["pin"], item["related"], item["type"]):
                            tuple(None if item[edge] is None else number(item[edge], f"{path}: {cell} {item['pin']}")
                                  for edge in ("rise_ns", "fall_ns"))
                            for item in data.get("constraints", [])},
        }
    except json.JSONDecodeError as failure:
        raise DatasheetError(f"{path}: garbled JSON ({failure})") from None
    except KeyError as failure:
        raise DatasheetError(f"{path}: no {failure} for {cell}") from None
    except (TypeError, AttributeError, IndexError):
        raise DatasheetError(f"{path}: {cell} does not follow the summary layout") from None


def liberty_figures(cell, inputs, corners=CORNERS):
    summaries = {corner: read_liberty_summary(inputs.path(inputs.liberty, corner=corner), cell, corner)
                 for corner in corners}
    first, *others = summaries.values()
    for corner, summary in zip(corners[1:], others):
        for key in ("capacitance", "arcs", "leakage", "constraints"):
            if set(summary[key]) != set(first[key]):
                raise DatasheetError(f"{cell}: {key} entries at {corner} differ from those at {corners[0]}")
        if (summary["slew_ns"], summary["load_pf"]) != (first["slew_ns"], first["load_pf"]):
            raise DatasheetError(f"{cell}: the middle grid point at {corner} differs from that at {corners[0]}")
    return summaries


# ----------------------------------------------------------------------------
# Run identity
# ----------------------------------------------------------------------------

def run_commit(root=ROOT, out="doc/cells"):
    """Short commit of the checkout, with -dirty when tracked files have changed.

    The datasheets themselves and the TAIL lead tables, which make datasheets
    writes from the same signoff run just before, are left out, so that
    writing one does not make the next one of the same run dirty.
    """
    try:
        return provenance.run_commit(root, (f"{out}/*.rst", f"{out}/*.png", f"{out}/src/*.tail_*.csv"))
    except provenance.ProvenanceError as failure:
        raise DatasheetError(str(failure)) from None


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def heading(text, rule):
    return [text, rule * len(text), ""]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}".rstrip())
    return lines + [""]


def paragraphs(text):
    return [*text.splitlines(), ""]


def figure(value, digits=4):
    return f"{value:.{digits}g}"


def direction(pin):
    kind, use = pin
    return "supply" if use in ("POWER", "GROUND") else kind.lower()


def bench_section(rows, corners, run):
    netlists = sorted(set().union(*(row["netlists"] for row in rows)))
    netlist = "extracted layout netlist" if netlists == ["layout"] else f"{', '.join(netlists)} netlists"
    lines = paragraphs(f"The figures were made by ``{BENCH_RUN}`` at commit {run}, on the {netlist}. "
                       f"The corners are given in the following table.")
    lines += list_table(["Corner", "Devices", "VDD (V)", "Temperature (°C)", "Wiring"],
                        [[name, corners[name].get("process", name), figure(corners[name]["vdd"]),
                          figure(corners[name]["temp"]), wiring(corners[name])] for name in CORNERS])
    lines += paragraphs("The bench figures and their specification limits are given in the following table.")
    lines += list_table(["Figure", "Unit", *CORNERS, "Min", "Max"],
                        [[row["about"], row["unit"], *(figure(row["values"][corner]) for corner in CORNERS),
                          "" if row["min"] is None else figure(row["min"]),
                          "" if row["max"] is None else figure(row["max"])] for row in rows],
                        widths=[40, 10, 10, 10, 10, 10])
    return lines


def wiring(corner):
    # signoff takes the typical resistor and MIM models where a corner names none
    return ", ".join(f"{key} {corner.get(key, 'typ')}" for key in ("res", "cap"))


def liberty_section(summaries, run):
    first = next(iter(summaries.values()))
    lines = paragraphs(f"The figures were made by ``{LIBERTY_RUN}`` at commit {run}. "
                       f"The corners are given in the following table.")
    lines += list_table(["Corner", "VDD (V)", "Temperature (°C)"],
                        [[corner, figure(summary["vdd"]), figure(summary["temp"])]
                         for corner, summary in summaries.items()])

    lines += paragraphs("The input capacitances are given in the following table.")
    lines += list_table(["Pin", *(f"{corner} (fF)" for corner in summaries)],
                        [[pin, *(figure(1000 * summary["capacitance"][pin], 3) for summary in summaries.values())]
                         for pin in first["capacitance"]])

    lines += paragraphs(f"The delays to a rising and a falling output at an input slew of "
                        f"{figure(1000 * first['slew_ns'], 3)} ps and a load of {figure(1000 * first['load_pf'], 3)} fF, "
                        f"the middle point of the characterisation grid, are given in the following table.")
    header = ["Arc", "Sense", *(f"Rise {corner} (ps)" for corner in summaries),
              *(f"Fall {corner} (ps)" for corner in summaries)]
    rows = []
    for (source, target), arc in first["arcs"].items():
        rise = [figure(1000 * summary["arcs"][(source, target)]["cell_rise"], 3) for summary in summaries.values()]
        fall = [figure(1000 * summary["arcs"][(source, target)]["cell_fall"], 3) for summary in summaries.values()]
        rows.append([f"{source} to {target}", arc["sense"].replace("_", " "), *rise, *fall])
    lines += list_table(header, rows)

    lines += paragraphs("The leakage power in each input state is given in the following table.")
    lines += list_table(["State", *(f"{corner} (nW)" for corner in summaries)],
                        [[f"``{state}``", *(figure(summary["leakage"][state], 3) for summary in summaries.values())]
                         for state in first["leakage"]])
    return lines


def constraint_lines(summaries):
    """Setup and hold of a cell with constraints, both corners."""
    first = next(iter(summaries.values()))
    if not first["constraints"]:
        return []
    lines = paragraphs("The setup and hold times of the inputs to the falling edge of the clock pin, at an edge "
                       "slew of 50 ps, are given in the following table. An edge that is not constrained reads none.")
    rows = []
    for key in first["constraints"]:
        pin, related, kind = key
        values = [summary["constraints"][key] for summary in summaries.values()]
        rows.append([pin, related, kind.replace("_", " "),
                     *(" / ".join("none" if edge is None else figure(1000 * edge, 3) for edge in pair)
                       for pair in values)])
    return lines + list_table(["Pin", "Related", "Constraint",
                               *(f"{corner} rise / fall (ps)" for corner in summaries)], rows)


def read_table(path):
    """(comment lines, header, rows) of a generated CSV whose first lines start with '#'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no table")
    comments, body = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            if body:
                raise DatasheetError(f"{path}: a comment line after the data")
            comments.append(line.lstrip("#").strip())
        elif line.strip():
            body.append(line)
    rows = list(csv.reader(body))
    if len(rows) < 2:
        raise DatasheetError(f"{path}: no header and data rows")
    if any(len(row) != len(rows[0]) for row in rows):
        raise DatasheetError(f"{path}: rows of unequal length")
    return comments, rows[0], rows[1:]


def table_sections(description, inputs):
    """Sections of generated tables that the description lists, and the files they came from."""
    lines, used = [], []
    for index, entry in enumerate(description.get("tables", []), 6):
        for key in ("title", "csv", "intro"):
            if key not in entry:
                raise DatasheetError(f"{description['source']}: a [[tables]] entry has no {key}")
        path = inputs.path(entry["csv"])
        comments, header, rows = read_table(path)
        for column, wanted in entry.get("keep", {}).items():
            if column not in header:
                raise DatasheetError(f"{path}: no column {column} to keep rows by")
            rows = [row for row in rows if row[header.index(column)] in wanted]
        if "columns" in entry:
            missing = [column for column in entry["columns"] if column not in header]
            if missing:
                raise DatasheetError(f"{path}: no column {', '.join(missing)}")
            picks = [header.index(column) for column in entry["columns"]]
            header, rows = [header[at] for at in picks], [[row[at] for at in picks] for row in rows]
        if not rows:
            raise DatasheetError(f"{path}: no rows left to show")
        lines += heading(f"{index} {entry['title']}", "-")
        lines += paragraphs(" ".join(entry["intro"].split()))
        if comments:
            lines += paragraphs(" ".join(comments))
        lines += list_table(header, rows)
        used.append(path)
        if "image" in entry:
            image = inputs.path(inputs.out) / entry["image"]
            if not image.is_file() or image.read_bytes()[:8] != b"\x89PNG\r\n\x1a\n":
                raise DatasheetError(f"{image}: no PNG picture")
            lines += [f".. image:: {entry['image']}", f"   :width: {PICTURE_WIDTH}px", f"   :alt: {entry['title']}", ""]
            used.append(image)
    return lines, used


def render(cell, module, description, size, figures_lines, used):
    width, height = size
    title = f"{description['title']} ({cell})"
    lines = [".. Generated by udtally/views/datasheet.py from",
             *(f"   {path}" for path in used),
             "   Edit the description in doc/cells/src and run make datasheets.", ""]
    lines += heading(title, "=")

    lines += heading("1 Function", "-")
    lines += paragraphs(description["function"])
    if hasattr(module, "FUNCTIONS"):
        lines += paragraphs("The outputs are given in the following table, in Liberty syntax.")
        lines += list_table(["Output", "Function"],
                            [[pin, f"``{function}``"] for pin, function in module.FUNCTIONS.items()])

    lines += heading("2 Pins", "-")
    lines += paragraphs("The pins are listed in the following table.")
    lines += list_table(["Pin", "Direction", "Function"],
                        [[pin, direction(module.PINS[pin]), description["pins"][pin]] for pin in module.PINS],
                        widths=[12, 14, 74])

    lines += heading("3 Design", "-")
    lines += paragraphs(description["design"])

    lines += heading("4 Layout", "-")
    sites = round(width / template.SITE_WIDTH)
    lines += paragraphs(f"The cell is {width:.2f} µm wide ({sites} site{'' if sites == 1 else 's'}) and {height:.2f} µm tall, "
                        f"an area of {width * height:.2f} µm². Its layout is shown below.")
    lines += [f".. image:: {cell}.png", f"   :width: {PICTURE_WIDTH}px", f"   :alt: layout of {cell}", ""]

    lines += heading("5 Figures", "-")
    lines += figures_lines
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Generation
# ----------------------------------------------------------------------------

def relative(path, inputs):
    try:
        return Path(path).resolve().relative_to(Path(inputs.root).resolve()).as_posix()
    except ValueError:
        return str(path)


def generate(cell, inputs=None, run=None):
    """Write doc/cells/CELL.rst and CELL.png; every input is read before anything is written."""
    inputs = inputs or Inputs()
    module = module_of(cell)
    description = describe(cell, module, inputs)
    gds_path = inputs.path(inputs.gds, cell=cell)
    size = cell_size(gds_path, cell)
    run = run or run_commit(inputs.root, inputs.out)
    used = [description["source"], Path(module.__file__), gds_path]

    if not description.get("devices", True):
        figures_lines = paragraphs("The cell holds no device, so it has no electrical figures.")
    elif hasattr(module, "FUNCTIONS"):
        summaries = liberty_figures(cell, inputs)
        figures_lines = liberty_section(summaries, run) + constraint_lines(summaries)
        used += [inputs.path(inputs.liberty, corner=corner) for corner in CORNERS]
    else:
        specs, corners = read_config(inputs.path(inputs.config), inputs.root)
        missing = [name for name in CORNERS if name not in corners]
        if missing:
            raise DatasheetError(f"no [[corner]] {', '.join(missing)} in the sign-off configuration")
        values_path = inputs.path(inputs.values)
        rows = bench_rows(description["specs"], read_values(values_path), specs)
        figures_lines = bench_section(rows, corners, run)
        used += [inputs.path(inputs.config), values_path]

    extra_lines, extra_used = table_sections(description, inputs)
    used += extra_used
    text = render(cell, module, description, size, figures_lines + extra_lines, [relative(path, inputs) for path in used])
    out = inputs.path(inputs.out)
    out.mkdir(parents=True, exist_ok=True)
    draw_picture(gds_path, cell, out / f"{cell}.png", inputs.root)
    (out / f"{cell}.rst").write_text(text)
    return out / f"{cell}.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the one-page datasheets of udtally cells.")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell with a description)")
    options = parser.parse_args(argv)
    inputs = Inputs()
    cells = options.cells or sorted(path.stem for path in inputs.path(inputs.sources, cell="*").parent.glob("*.toml"))
    if not cells:
        print("datasheet: ERROR no cell descriptions in doc/cells/src", file=sys.stderr)
        return 1
    try:
        run = run_commit(inputs.root, inputs.out)
        for cell in cells:
            path = generate(cell, inputs, run)
            print(f"datasheet: {cell} written to {relative(path, inputs)} (commit {run})")
    except DatasheetError as error:
        print(f"datasheet: ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
