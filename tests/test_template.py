# ============================================================================
# test_template.py   template check on generated and altered cells
# ============================================================================

import gdstk
import pytest

from udtally import template
from udtally.checks import template_check
from udtally.geometry import Drawing
from udtally.layers import LAYERS, gds
from udtally.rules import rule, snap


def draw(tmp_path, width=4 * template.SITE_WIDTH, name="probe", **changes):
    """A bare template cell, drawn with some template values changed."""
    saved = {key: getattr(template, key) for key in changes}
    try:
        for key, value in changes.items():
            setattr(template, key, value)
        drawing = Drawing(name, width, row=False)
        drawing.template()
    finally:
        for key, value in saved.items():
            setattr(template, key, value)
    path = tmp_path / f"{name}.gds"
    drawing.write(path)
    return path


def test_clean_template_cell_passes(tmp_path):
    assert template_check.check(draw(tmp_path)) == []


@pytest.mark.parametrize("cell", ["cw_unit", "fn_reset", "sttl_engen", "sttl_join3", "sttl_sense_x1", "t_bias",
                                  "tap_bias", "fill_bias_1", "fill_bias_2"])
def test_library_cells_pass(tmp_path, cell):
    from udtally.build import CELLS
    path = tmp_path / f"{cell}.gds"
    CELLS[cell][0].build().write(path)
    assert template_check.check(path) == []


def test_rail_five_nm_narrow_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, RAIL_WIDTH=template.RAIL_WIDTH - 0.01))
    assert any("VSS rail" in problem for problem in problems)
    assert any("VDD rail" in problem for problem in problems)


def test_rail_five_nm_wide_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, RAIL_WIDTH=template.RAIL_WIDTH + 0.01))
    assert any("VSS rail" in problem and "side" in problem for problem in problems)


def test_t_track_five_nm_off_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, T_TRACK_Y=template.T_TRACK_Y + 0.005))
    assert any("T track" in problem for problem in problems)


def test_t_track_five_nm_narrow_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, T_TRACK_WIDTH=template.T_TRACK_WIDTH - 0.01))
    assert any("T track" in problem for problem in problems)


def test_t_track_on_vdd_rail_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, T_TRACK_Y=template.VDD_Y))
    assert any("T track" in problem for problem in problems)


def test_width_off_site_grid_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, width=4 * template.SITE_WIDTH + 0.01))
    assert any("not a multiple" in problem for problem in problems)


def test_nwell_five_nm_low_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, NWELL_BOTTOM=template.NWELL_BOTTOM - 0.005))
    assert any("NWell" in problem for problem in problems)


def test_psd_five_nm_short_fails(tmp_path):
    problems = template_check.check(draw(tmp_path, PSD_PMOS_TOP=template.PSD_PMOS_TOP - 0.005))
    assert any("PMOS pSD" in problem for problem in problems)


def test_height_off_fails(tmp_path):
    drawing = Drawing("tall", 4 * template.SITE_WIDTH, row=False)
    drawing.height = template.HEIGHT + 0.005
    drawing.template()
    path = tmp_path / "tall.gds"
    drawing.write(path)
    assert any("height" in problem for problem in template_check.check(path))


def test_missing_taps_fail(tmp_path):
    path = draw(tmp_path)
    library = gdstk.read_gds(str(path))
    cell = library.top_level()[0]
    active = [polygon for polygon in cell.polygons if polygon.layer == LAYERS["Activ"]]
    cell.remove(*active)
    library.write_gds(str(path))
    problems = template_check.check(path)
    assert any("ptap" in problem for problem in problems)
    assert any("ntap" in problem for problem in problems)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(template_check.TemplateError, match="no such layout"):
        template_check.check(tmp_path / "absent.gds")
    assert template_check.main([str(tmp_path / "absent.gds")]) == 1


def test_unreadable_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled layout bytes")
    with pytest.raises(template_check.TemplateError):
        template_check.check(path)
    assert template_check.main([str(path)]) == 1


# ----------------------------------------------------------------------------
# T on a rail
# ----------------------------------------------------------------------------

STUB_WIDTH  = 0.30
STUB_HEIGHT = 0.40


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from udtally.build import CELLS
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for cell in ("t_bias", "tap_bias", "sttl_sense_x1"):
        paths[cell] = folder / f"{cell}.gds"
        CELLS[cell][0].build().write(paths[cell])
    return paths


def plant_stub(source, tmp_path, rail, gap=0.0, metal="Metal1", purposes=("drawing",), label="text", via=False):
    """Deliberate test bug: a stub labelled T is added to a copy of a built cell beside one rail.

    The stub sits in the middle of the cell, gap um clear of the rail edge (0 abuts it, below 0 overlaps it).
    With via set, the stub is drawn on Metal2 over a Metal1 stub and joined to it by one Via1.
    """
    library = gdstk.read_gds(str(source))
    cell = library.top_level()[0]
    x0 = snap(cell.bounding_box()[1][0] / 2)
    x1 = snap(x0 + STUB_WIDTH)
    half = template.RAIL_WIDTH / 2
    if rail == "VDD":
        y1 = snap(template.VDD_Y - half - gap)
        y0 = snap(y1 - STUB_HEIGHT)
    else:
        y0 = snap(template.VSS_Y + half + gap)
        y1 = snap(y0 + STUB_HEIGHT)
    layers = [metal] + (["Metal1"] if via else [])
    for name in layers:
        for purpose in purposes:
            number, datatype = gds(name, purpose)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    if via:
        number, datatype = gds("Via1")
        size = rule("V1.a")
        x, y = (x0 + x1 - size) / 2, (y0 + y1 - size) / 2
        cell.add(gdstk.rectangle((x, y), (x + size, y + size), layer=number, datatype=datatype))
    number, texttype = gds(metal, label)
    cell.add(gdstk.Label("T", ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=texttype))
    path = tmp_path / source.name
    library.write_gds(str(path))
    return path


def on_rail(problems, rail):
    return [problem for problem in problems if f"T on the {rail} rail" in problem]


@pytest.mark.parametrize("cell, rail", [("t_bias", "VDD"), ("tap_bias", "VDD"), ("sttl_sense_x1", "VDD"),
                                        ("tap_bias", "VSS")])
def test_metal1_t_stub_on_rail_fails(built, tmp_path, cell, rail):
    assert template_check.check(built[cell]) == []
    problems = template_check.check(plant_stub(built[cell], tmp_path, rail))
    assert on_rail(problems, rail), problems


def test_metal1_t_stub_over_rail_fails(built, tmp_path):
    problems = template_check.check(plant_stub(built["t_bias"], tmp_path, "VDD", gap=-0.1))
    assert on_rail(problems, "VDD"), problems


def test_metal1_t_stub_five_nm_clear_passes(built, tmp_path):
    assert template_check.check(plant_stub(built["t_bias"], tmp_path, "VDD", gap=0.005)) == []


@pytest.mark.parametrize("label", ["drawing", "pin", "text"])
def test_t_label_of_every_purpose_counts(built, tmp_path, label):
    problems = template_check.check(plant_stub(built["sttl_sense_x1"], tmp_path, "VSS", label=label))
    assert on_rail(problems, "VSS"), problems


def test_t_pin_shape_over_rail_fails(built, tmp_path):
    path = plant_stub(built["tap_bias"], tmp_path, "VSS", gap=-0.1, purposes=("pin",), label="text")
    problems = template_check.check(path)
    assert on_rail(problems, "VSS"), problems


def test_metal2_t_stub_through_via_fails(built, tmp_path):
    path = plant_stub(built["t_bias"], tmp_path, "VDD", metal="Metal2", via=True)
    problems = template_check.check(path)
    assert any("Metal2" in problem for problem in on_rail(problems, "VDD")), problems


def test_metal2_t_stub_without_via_passes(built, tmp_path):
    path = plant_stub(built["t_bias"], tmp_path, "VDD", gap=-0.1, metal="Metal2")
    assert template_check.check(path) == []


def test_t_stub_on_rail_fails_from_command_line(built, tmp_path, capsys):
    path = plant_stub(built["tap_bias"], tmp_path, "VDD")
    assert template_check.main([str(path)]) == 1
    assert "T on the VDD rail" in capsys.readouterr().out
