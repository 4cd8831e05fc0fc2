# ============================================================================
# test_slice.py   slice placement, its views and the GDS merge
# ============================================================================

import re
from collections import Counter, defaultdict
from copy import deepcopy

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from flow import merge
from udtally import placement, template
from udtally import slice as floorplan
from udtally.checks.pin_access import layer_pitches, tech_lef
from udtally.placement import Block, PlacementError, read_lef, read_ports

CASE      = CASES / "slice"
LEF       = ROOT / "lef"
CDL       = ROOT / "cells"
BUDGET    = ROOT / floorplan.BUDGET
SITE      = template.SITE_WIDTH
ROW_CELLS = ["cw_unit", "fn_reset", "sttl_engen", "sttl_join3", "sttl_sense_x1", "t_bias", "tap_bias",
             "fill_bias_1", "fill_bias_2"]
DRAWN     = {"PHI", "TH", "VDD", "VSS", "T"}
ROUTED    = {"E", "TAIL", "R", "R_B", "PHI_P", "TH_P", "D2", "D3", "Q", "Q_B", "EO", "EO_B", "J", "J_B"}
TILES     = 19


def library(*cells):
    macros, ports = {}, {}
    for cell in cells:
        macros.update(read_lef(LEF / f"{cell}.lef"))
        ports.update(read_ports(CDL / f"{cell}.cdl"))
    return macros, ports


def probe_block():
    macros, ports = library("tap_bias", "fill_bias_1", "fill_bias_2")
    return Block("probe", macros, ports)


def row_cells(block, row):
    return sorted((instance for instance in block.instances if instance.row == row), key=lambda instance: instance.x)


# The kit's technology LEF is read from $FLOW_HOME, which CI always sets, so
# these fixtures fail rather than skip without it.
@pytest.fixture(scope="module")
def pitches():
    return layer_pitches(tech_lef())


@pytest.fixture(scope="module")
def via_shapes():
    """Metal rectangles of every via of the technology LEF."""
    vias = {}
    text = tech_lef().read_text()
    for found in re.finditer(r"^VIA\s+(\S+)\b[^\n]*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S | re.I):
        layer, rects = None, {}
        for kind, words in re.findall(r"^\s*(LAYER|RECT)\s+([^;]*);", found.group(2), re.M):
            if kind == "LAYER":
                layer = words.split()[0]
            elif "Metal" in layer:
                rects.setdefault(layer, []).append([float(word) for word in words.split()])
        vias[found.group(1)] = rects
    return vias


@pytest.fixture(scope="module")
def block():
    return floorplan.slice_block([LEF / f"{cell}.lef" for cell in floorplan.CELLS],
                                 [CDL / f"{cell}.cdl" for cell in floorplan.CELLS], BUDGET)

# ----------------------------------------------------------------------------
# Node size
# ----------------------------------------------------------------------------


def test_committed_budget_gives_nineteen_tiles():
    assert floorplan.node_tiles(BUDGET) == TILES


# 4 x 39.61 / 18.64 = 8.5 tiles of missing input load
@pytest.mark.parametrize("name, tiles", [("budget_under_half.csv", 19), ("budget_past_half.csv", 20)])
def test_half_tile_point(name, tiles):
    assert floorplan.node_tiles(CASE / name) == tiles


@pytest.mark.parametrize("name, message", [
    ("absent.csv",                "no decision budget table"),
    ("budget_no_input.csv",       "no row 'one live input with the tails on, tt'"),
    ("budget_garbled.csv",        "'unit tile Cu at tt' has no number"),
    ("budget_no_value.csv",       "'unit tile Cu at tt' has no number"),
    ("budget_zero_unit.csv",      "must be positive"),
    ("budget_negative_input.csv", "must be positive"),
])
def test_broken_budget_raises(name, message):
    with pytest.raises(PlacementError, match=re.escape(message)):
        floorplan.node_tiles(CASE / name)


@pytest.mark.parametrize("name", [
    "budget_nan_input.csv",
    "budget_infinite_unit.csv",
])
def test_figure_that_is_no_finite_number_raises(name):
    with pytest.raises(PlacementError):
        floorplan.node_tiles(CASE / name)

# ----------------------------------------------------------------------------
# Cell views
# ----------------------------------------------------------------------------


def test_sense_lef_gives_pin_shapes():
    sense = read_lef(LEF / "sttl_sense_x1.lef")["sttl_sense_x1"]
    assert sense.width == pytest.approx(33.12)
    assert sense.pins["PHI"] == {"Metal1": [[(5.87, 0.46), (5.87, 0.985), (6.13, 0.985), (6.13, 0.62),
                                             (27.175, 0.62), (27.175, 0.46)]]}
    assert sense.pins["E_B"] == {"Metal1": [[(28.91, 0.46), (29.17, 0.46), (29.17, 0.985), (28.91, 0.985)]]}
    assert sorted(sense.pins["S"]) == ["Metal1", "Metal3"]


def test_cell_of_one_row_is_read():
    probe = read_lef(CASE / "one_row.lef")["probe"]
    assert probe.width == pytest.approx(0.96)
    assert probe.pins == {"A": {"Metal1": [[(0.2, 1.0), (0.4, 1.0), (0.4, 2.0), (0.2, 2.0)]]}}


@pytest.mark.parametrize("name, message", [
    ("absent.lef",    "no such LEF"),
    ("cut_short.lef", "no END LIBRARY"),
    ("no_size.lef",   "macro probe has no SIZE"),
    ("tall_row.lef",  "macro probe is 5.05 um tall"),
    ("no_macro.lef",  "no macro"),
])
def test_broken_lef_raises(name, message):
    with pytest.raises(PlacementError, match=message):
        read_lef(CASE / name)


@pytest.mark.parametrize("name", [
    "garbled_rect.lef",
    "odd_polygon.lef",
])
def test_garbled_shape_raises(name):
    with pytest.raises(PlacementError):
        read_lef(CASE / name)


def test_sense_cdl_gives_port_order():
    assert read_ports(CDL / "sttl_sense_x1.cdl") == {
        "sttl_sense_x1": ["PHI", "TH", "E", "E_B", "Q", "Q_B", "S", "T", "VDD", "VSS"]}


@pytest.mark.parametrize("name, message", [("absent.cdl", "no such CDL"), ("no_subckt.cdl", r"no \.SUBCKT line")])
def test_broken_cdl_raises(name, message):
    with pytest.raises(PlacementError, match=message):
        read_ports(CASE / name)


def test_continued_port_list_is_read():
    assert read_ports(CASE / "continued.cdl") == {"probe": ["A", "B", "T", "VDD", "VSS"]}

# ----------------------------------------------------------------------------
# Access points
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell, pin", sorted(floorplan.ACCESS))
def test_access_point_lies_in_its_pin(cell, pin):
    macros, ports = library(cell)
    x, y, layer, half_width, half_height = floorplan.ACCESS[(cell, pin)]
    assert placement.inside(macros[cell], pin, layer, x, y, half_width, half_height)
    assert floorplan.access(Block("probe", macros, ports), cell, pin) == (x, y)


# The PHI stub spans x 5.87 to 6.13 um and reaches up to y 0.985 um, and the
# bar below it runs from y 0.46 um.
@pytest.mark.parametrize("dx, dy, lands", [
    ( 0.025,  0.0,   True), ( 0.035,  0.0,   False),
    (-0.025,  0.0,   True), (-0.035,  0.0,   False),
    ( 0.0,    0.12,  True), ( 0.0,    0.13,  False),
    ( 0.0,   -0.115, True), ( 0.0,   -0.125, False),
])
def test_access_point_at_and_past_the_phi_stub_edge(monkeypatch, dx, dy, lands):
    macros, ports = library("sttl_sense_x1")
    x, y, layer, half_width, half_height = floorplan.ACCESS[("sttl_sense_x1", "PHI")]
    moved = (round(x + dx, 3), round(y + dy, 3), layer, half_width, half_height)
    monkeypatch.setitem(floorplan.ACCESS, ("sttl_sense_x1", "PHI"), moved)
    sense = Block("probe", macros, ports)
    if lands:
        assert floorplan.access(sense, "sttl_sense_x1", "PHI") == moved[:2]
    else:
        with pytest.raises(PlacementError, match="sttl_sense_x1 pin PHI has no Metal1 under a via"):
            floorplan.access(sense, "sttl_sense_x1", "PHI")

# ----------------------------------------------------------------------------
# Placement and fillers
# ----------------------------------------------------------------------------


def test_place_off_site_grid_raises():
    probe = probe_block()
    probe.place("on_grid", "tap_bias", 3 * SITE, 0, {})
    with pytest.raises(PlacementError, match="off the 0.48 um site grid"):
        probe.place("off_grid", "tap_bias", 3 * SITE + 0.001, 1, {})


def test_unknown_cell_or_pin_raises():
    probe = probe_block()
    with pytest.raises(PlacementError, match="has no pin A"):
        probe.place("tap", "tap_bias", 0.0, 0, {"A": "X"})
    with pytest.raises(PlacementError, match="no LEF of cell sttl_engen"):
        probe.place("engen", "sttl_engen", 0.0, 0, {})
    macros, _ = library("sttl_engen")
    probe.macros.update(macros)
    with pytest.raises(PlacementError, match="no schematic ports of cell sttl_engen"):
        probe.place("engen", "sttl_engen", 0.0, 0, {})


def test_pin_missing_from_lef_raises():
    macros, _ = library("fill_bias_1")
    probe = Block("probe", macros, read_ports(CASE / "extra_port.cdl"))
    with pytest.raises(PlacementError):
        probe.place("fill", "fill_bias_1", 0.0, 0, {"A": "X"})


@pytest.mark.parametrize("sites, fillers", [
    (0, []),
    (1, ["fill_bias_1"]),
    (2, ["fill_bias_2"]),
    (4, ["fill_bias_2", "fill_bias_2"]),
    (5, ["fill_bias_2", "fill_bias_2", "fill_bias_1"]),
])
def test_gaps_are_filled(sites, fillers):
    probe = probe_block()
    tap = probe.macros["tap_bias"].width
    probe.width = 2 * sites * SITE + tap
    probe.place("tap", "tap_bias", sites * SITE, 0, {})
    probe.fill_rows()

    cells = row_cells(probe, 0)
    assert [instance.cell for instance in cells] == fillers + ["tap_bias"] + fillers
    x = 0.0
    for instance in cells:
        assert instance.x == pytest.approx(x)
        x += probe.macros[instance.cell].width
    assert x == pytest.approx(probe.width)


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_overlap_by_one_site_raises(order):
    probe = probe_block()
    tap = probe.macros["tap_bias"].width
    probe.width = 3 * tap
    at = {"first": 0.0, "second": tap - SITE}
    for name in order:
        probe.place(name, "tap_bias", at[name], 0, {})
    with pytest.raises(PlacementError, match="row 0: second overlaps the cell before it"):
        probe.fill_rows()


def test_abutted_cells_need_no_filler():
    probe = probe_block()
    tap = probe.macros["tap_bias"].width
    probe.width = 2 * tap
    probe.place("second", "tap_bias", tap, 0, {})
    probe.place("first", "tap_bias", 0.0, 0, {})
    probe.fill_rows()
    assert [instance.name for instance in row_cells(probe, 0)] == ["first", "second"]


def test_row_past_block_width_raises():
    probe = probe_block()
    tap = probe.macros["tap_bias"].width
    probe.place("tap", "tap_bias", 0.0, 0, {})
    probe.width = tap - SITE
    with pytest.raises(PlacementError, match="row 0 is 15.36 um wide"):
        probe.fill_rows()


def test_block_width_off_site_grid_raises():
    probe = probe_block()
    probe.place("tap", "tap_bias", 0.0, 0, {})
    probe.width = probe.macros["tap_bias"].width + SITE + 0.001
    with pytest.raises(PlacementError, match="is not whole sites"):
        probe.fill_rows()

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------


def test_slice_uses_every_row_cell(block):
    assert {instance.cell for instance in block.instances} == set(ROW_CELLS)


def test_rows_are_filled_to_block_width(block):
    assert block.rows == 4
    for row in range(block.rows):
        x = 0.0
        for instance in row_cells(block, row):
            assert instance.x == pytest.approx(x), instance.name
            x = instance.x + block.macros[instance.cell].width
        assert x == pytest.approx(block.width)


def overlaps(box, x1, y1, x2, y2):
    return box[0] < x2 and x1 < box[2] and box[1] < y2 and y1 < box[3]


@pytest.mark.parametrize("node", ["PHI", "TH"])
def test_node_route_runs_between_vss_shields(block, pitches, node):
    routes = [wire[2:] for wire in block.wires if wire[:2] == (node, "Metal4")]
    assert len(routes) == 1
    x1, low, x2, high = routes[0]
    x = (x1 + x2) / 2
    pitch = pitches["Metal4"][0]
    assert (x - template.VERTICAL_OFFSET) / pitch == pytest.approx(round((x - template.VERTICAL_OFFSET) / pitch))

    # one shield a track to each side
    for side in (-1, 1):
        shields = [wire for wire in block.wires if wire[:2] == ("VSS", "Metal4")
                   and (wire[2] + wire[4]) / 2 == pytest.approx(x + side * pitch)
                   and wire[3] <= low and wire[5] >= high]
        assert len(shields) == 1, side

    # nothing else between them
    inner = pitch - floorplan.SHIELD_WIDTH / 2 - 1e-6
    band = (x - inner, low, x + inner, high)
    assert [wire for wire in block.wires if wire[1] == "Metal4" and wire[0] != node
            and overlaps(band, *wire[2:])] == []
    assert [via for via in block.vias if via[0] != node and overlaps(band, *via[2:], *via[2:])] == []

    # blocked above, beside and below
    for layer in ("Metal3", "Metal4", "Metal5"):
        assert any(where == layer and left <= x - pitch and right >= x + pitch and bottom <= low and top >= high
                   for where, left, bottom, right, top in block.blockages), layer


@pytest.mark.parametrize("node", ["PHI", "TH"])
def test_node_net_joins_gate_switch_and_tiles(block, node):
    prefix = node.lower()
    expected = {("sense", node), (f"reset_{prefix}", "N")} | {(f"tile_{prefix}_{index}", "N") for index in range(TILES)}
    connections = block.nets()[node]
    assert len(connections) == len(expected)
    assert set(connections) == expected


@pytest.mark.parametrize("node", ["PHI", "TH"])
def test_one_plate_is_driven_and_the_rest_sit_on_vss(block, node):
    prefix = node.lower()
    tiles = [instance for instance in block.instances if instance.name.startswith(f"tile_{prefix}_")]
    assert Counter(instance.nets["P"] for instance in tiles) == {"VSS": TILES - 1, f"{node}_P": 1}
    assert block.nets()[f"{node}_P"] == [(f"tile_{prefix}_0", "P")]

    # a VSS tie on every plate but the driven one
    plate_x, plate_y, *_ = floorplan.ACCESS[("cw_unit", "P")]
    for instance in tiles:
        x, y = block.to_block(instance.row, instance.x + plate_x, plate_y)
        tied = [wire for wire in block.wires if wire[:2] == ("VSS", "Metal4")
                and wire[2] <= x <= wire[4] and wire[3] <= y <= wire[5]]
        assert len(tied) == (0 if instance.nets["P"] == f"{node}_P" else 1), instance.name


def touching(block, via_shapes):
    """Pairs of nets whose drawn wiring or cell pins touch on one layer."""
    shapes = defaultdict(lambda: defaultdict(db.Region))
    for net, layer, x1, y1, x2, y2 in block.wires:
        shapes[layer][net].insert(db.DBox(x1, y1, x2, y2).to_itype(0.001))
    for net, via, x, y in block.vias:
        for layer, rects in via_shapes[via].items():
            for x1, y1, x2, y2 in rects:
                shapes[layer][net].insert(db.DBox(x + x1, y + y1, x + x2, y + y2).to_itype(0.001))
    for instance in block.instances:
        for pin, layers in block.macros[instance.cell].pins.items():
            net = block.net_of(instance, pin) or f"{instance.name}/{pin}"
            for layer, polygons in layers.items():
                for points in polygons:
                    corners = [db.DPoint(*block.to_block(instance.row, instance.x + x, y)) for x, y in points]
                    shapes[layer][net].insert(db.DPolygon(corners).to_itype(0.001))
    pairs = set()
    for layer, nets in shapes.items():
        names = sorted(nets)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                if not nets[first].interacting(nets[second]).is_empty():
                    pairs.add((layer, first, second))
    return pairs


def test_drawn_wiring_touches_no_other_net(block, via_shapes):
    assert {via for _, via, _, _ in block.vias} <= set(via_shapes)
    assert touching(block, via_shapes) == set()


def test_planted_short_is_found(block, via_shapes):
    planted = deepcopy(block)
    x1, low, x2, high = next(wire[2:] for wire in planted.wires if wire[:2] == ("PHI", "Metal4"))
    planted.wires.append(("TH", "Metal4", x1, low, x2, low + 0.3))
    assert touching(planted, via_shapes) == {("Metal4", "PHI", "TH")}


def test_cdl_and_verilog_name_the_same_instances_and_ports(block):
    cdl = placement.cdl_text(block, floorplan.GENERATOR)
    verilog = placement.verilog_text(block, floorplan.GENERATOR)

    # schematic
    subckt = re.search(r"^\.SUBCKT sttl_slice (.*)$", cdl, re.M).group(1).split()
    schematic = {}
    for line in cdl.splitlines():
        if line.startswith("X"):
            words = line.split()
            schematic[words[0][1:]] = (words[-1], dict(zip(block.ports[words[-1]], words[1:-1])))

    # Verilog
    module = re.search(r"^module sttl_slice \(([^)]*)\);", verilog, re.M).group(1).split(", ")
    netlist = {}
    for cell, name, pins in re.findall(r"^  (\w+) (\w+) \((.*)\);$", verilog, re.M):
        netlist[name] = (cell, dict(re.findall(r"\.(\w+)\((\w+)\)", pins)))

    assert subckt == module == [net for net, *_ in block.pins]
    assert len(schematic) == len(netlist) == len(block.instances)
    assert schematic.keys() == netlist.keys()
    for name, (cell, nets) in schematic.items():
        assert netlist[name][0] == cell
        assert {pin: net for pin, net in nets.items() if net != f"{name}_{pin}"} == netlist[name][1], name
    assert schematic["sense"][1]["S"] == "sense_S"


def test_main_writes_views(tmp_path, capsys):
    out = tmp_path / "slice"
    assert floorplan.main(["--lef", str(LEF), "--cdl", str(CDL), "--budget", str(BUDGET), "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["sttl_slice.cdl", "sttl_slice.v", "sttl_slice_placed.def"]
    assert f"{TILES} tiles a node" in capsys.readouterr().out


def test_main_stops_on_broken_budget(tmp_path, capsys):
    arguments = ["--lef", str(LEF), "--cdl", str(CDL), "--budget", str(CASE / "budget_garbled.csv"),
                 "--out", str(tmp_path / "slice")]
    assert floorplan.main(arguments) == 1
    assert "slice: " in capsys.readouterr().err
    assert not (tmp_path / "slice").exists()

# ----------------------------------------------------------------------------
# DEF
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def def_text(block, pitches):
    return placement.def_text(block, pitches)


def section(text, name):
    found = re.search(rf"^{name} (\d+) ;$(.*?)^END {name}$", text, re.M | re.S)
    names = re.findall(r"^- (\S+)", found.group(2), re.M)
    assert len(names) == int(found.group(1))
    return names


def test_def_keeps_drawn_nets_special(def_text):
    assert set(section(def_text, "SPECIALNETS")) == DRAWN
    assert set(section(def_text, "NETS")) == ROUTED


def test_def_rows_alternate_and_components_follow_them(block, def_text):
    rows = re.findall(r"^ROW row(\d+) udtally_site 0 (\d+) (\S+) DO (\d+) BY 1 STEP 480 0 ;$", def_text, re.M)
    assert rows == [(str(row), str(row * 5040), "N" if row % 2 == 0 else "FS", str(round(block.width / SITE)))
                    for row in range(4)]
    components = re.findall(r"^- (\S+) (\S+) \+ FIXED \( (\d+) (\d+) \) (\S+) ;$", def_text, re.M)
    assert len(components) == len(block.instances) == len(section(def_text, "COMPONENTS"))
    for _, _, _, y, orientation in components:
        assert orientation == ("N" if int(y) // 5040 % 2 == 0 else "FS")


def test_def_reads_in_klayout(block, def_text, tmp_path):
    path = tmp_path / "sttl_slice_placed.def"
    path.write_text(def_text)
    options = db.LoadLayoutOptions()
    options.lefdef_config.lef_files = [str(tech_lef())] + [str(LEF / f"{cell}.lef")
                                                           for cell in ["udtally_site", *ROW_CELLS]]
    options.lefdef_config.read_lef_with_def = False
    layout = db.Layout()
    layout.read(str(path), options)
    top = layout.top_cells()
    assert [cell.name for cell in top] == ["sttl_slice"]
    placed = Counter(layout.cell(child.cell_index).name for child in top[0].each_inst())
    assert {cell: placed[cell] for cell in ROW_CELLS} == Counter(instance.cell for instance in block.instances)

# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

FILLER_LEFS = [LEF / "udtally_site.lef", LEF / "fill_bias_1.lef", LEF / "fill_bias_2.lef"]
METAL1      = (8, 0)


@pytest.fixture(scope="module")
def filler_gds(tmp_path_factory):
    """Stand-in GDS of the two fillers, each a Metal1 box of its own width."""
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for cell, sites in (("fill_bias_1", 1), ("fill_bias_2", 2)):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.create_cell(cell).shapes(layout.layer(*METAL1)).insert(db.Box(0, 1000, sites * 480, 1200))
        paths[cell] = folder / f"{cell}.gds"
        layout.write(str(paths[cell]))
    return paths


def merge_fillers(def_name, gds, out):
    return merge.merge(CASE / def_name, merge.platform("lef/sg13g2_tech.lef"), merge.platform("sg13g2.map"),
                       FILLER_LEFS, gds, out)


def test_merge_takes_cells_from_their_gds(filler_gds, tmp_path):
    out = tmp_path / "two_fillers.gds"
    assert merge_fillers("two_fillers.def", list(filler_gds.values()), out) == ("two_fillers",
                                                                                ["fill_bias_1", "fill_bias_2"])
    layout = db.Layout()
    layout.read(str(out))
    filler = layout.cell("fill_bias_2")
    boxes = [shape.box for shape in filler.shapes(layout.layer(*METAL1)).each()]
    assert boxes == [db.Box(0, 1000, 960, 1200)]


@pytest.mark.parametrize("given, missing", [("fill_bias_1", "fill_bias_2"), ("fill_bias_2", "fill_bias_1")])
def test_cell_without_gds_raises(filler_gds, tmp_path, given, missing):
    with pytest.raises(merge.MergeError, match=f"^no GDS for cells {missing}$"):
        merge_fillers("two_fillers.def", [filler_gds[given]], tmp_path / "out.gds")
    assert not (tmp_path / "out.gds").exists()


def test_cell_without_lef_or_gds_raises(filler_gds, tmp_path):
    with pytest.raises(merge.MergeError, match="^no GDS for cells no_such_cell$"):
        merge_fillers("unknown_cell.def", list(filler_gds.values()), tmp_path / "out.gds")


@pytest.mark.parametrize("missing", ["def", "lef", "gds"])
def test_missing_input_raises(filler_gds, tmp_path, missing):
    absent = tmp_path / f"absent.{missing}"
    paths = {"def": CASE / "two_fillers.def", "lef": FILLER_LEFS, "gds": list(filler_gds.values())}
    paths[missing] = absent if missing == "def" else paths[missing] + [absent]
    with pytest.raises(merge.MergeError, match=f"absent.{missing}: no such file"):
        merge.merge(paths["def"], merge.platform("lef/sg13g2_tech.lef"), merge.platform("sg13g2.map"),
                    paths["lef"], paths["gds"], tmp_path / "out.gds")


def test_unset_flow_home_raises(monkeypatch):
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(merge.MergeError, match="FLOW_HOME is not set"):
        merge.platform("sg13g2.map")


def test_cut_short_def_fails_in_main(filler_gds, tmp_path, capsys):
    arguments = [str(CASE / "cut_short.def"), "--lef", *map(str, FILLER_LEFS),
                 "--gds", *map(str, filler_gds.values()), "--out", str(tmp_path / "out.gds")]
    assert merge.main(arguments) == 1
    assert capsys.readouterr().err.startswith("merge: ")
    assert not (tmp_path / "out.gds").exists()
