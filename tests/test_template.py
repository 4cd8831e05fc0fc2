# ============================================================================
# test_template.py   template check on generated and altered cells
# ============================================================================

import gdstk
import pytest

from udtally import template
from udtally.checks import template_check
from udtally.geometry import Drawing
from udtally.layers import LAYERS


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


@pytest.mark.parametrize("cell", ["cw_unit", "fn_reset", "sttl_engen", "sttl_join3", "sttl_sense_x1"])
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
