# ============================================================================
# test_views.py   LEF writer and drawing helpers
# ============================================================================

import pytest

from udtally import template
from udtally.cells import cw_unit
from udtally.geometry import Drawing, mim, mos
from udtally.views.lef import LefError, write_lef

PINS = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"), "T": ("INOUT", "SIGNAL")}


def bare(tmp_path, name="bare"):
    drawing = Drawing(name, 4 * template.SITE_WIDTH)
    drawing.template()
    return drawing


def test_unit_tile_lef(tmp_path):
    path = tmp_path / "cw_unit.gds"
    cw_unit.build().write(path)
    text = write_lef(path, "cw_unit", cw_unit.PINS, tmp_path / "cw_unit.lef")
    assert "SIZE 6.24 BY 5.04 ;" in text
    assert f"SITE {template.SITE_NAME} ;" in text
    for pin in cw_unit.PINS:
        assert f"  PIN {pin}\n" in text
    assert "LAYER TopMetal1 ;" in text and "OBS" in text


def test_label_off_metal_fails(tmp_path):
    drawing = bare(tmp_path)
    drawing.label("Metal2", "A", 1.0, 1.0)
    drawing.write(tmp_path / "bare.gds")
    with pytest.raises(LefError, match="lies on no Metal2"):
        write_lef(tmp_path / "bare.gds", "bare", {**PINS, "A": ("INPUT", "SIGNAL")}, tmp_path / "bare.lef")


def test_pin_without_label_fails(tmp_path):
    bare(tmp_path).write(tmp_path / "bare.gds")
    with pytest.raises(LefError, match="no labelled metal for pins A"):
        write_lef(tmp_path / "bare.gds", "bare", {**PINS, "A": ("INPUT", "SIGNAL")}, tmp_path / "bare.lef")


def test_label_that_is_no_pin_fails(tmp_path):
    bare(tmp_path).write(tmp_path / "bare.gds")
    with pytest.raises(LefError, match="are not pins"):
        write_lef(tmp_path / "bare.gds", "bare", {"VDD": ("INOUT", "POWER")}, tmp_path / "bare.lef")


def test_two_pins_on_one_metal_fail(tmp_path):
    drawing = bare(tmp_path)
    drawing.label("Metal1", "VDD2", 1.0, template.VDD_Y)
    drawing.write(tmp_path / "bare.gds")
    with pytest.raises(LefError, match="share one piece"):
        write_lef(tmp_path / "bare.gds", "bare", {**PINS, "VDD2": ("INOUT", "POWER")}, tmp_path / "bare.lef")


def test_missing_and_garbled_layout_fail(tmp_path):
    with pytest.raises(LefError, match="no such layout"):
        write_lef(tmp_path / "absent.gds", "absent", PINS, tmp_path / "absent.lef")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(LefError, match="unreadable layout"):
        write_lef(tmp_path / "garbled.gds", "garbled", PINS, tmp_path / "garbled.lef")


def test_missing_boundary_fails(tmp_path):
    drawing = Drawing("open", 4 * template.SITE_WIDTH)
    drawing.pin("Metal1", "VDD", 0, 4.8, 1.92, 5.28)
    drawing.write(tmp_path / "open.gds")
    with pytest.raises(LefError, match="no prBoundary"):
        write_lef(tmp_path / "open.gds", "open", {"VDD": ("INOUT", "POWER")}, tmp_path / "open.lef")


def test_width_off_site_raises():
    with pytest.raises(ValueError, match="not a multiple"):
        Drawing("odd", 1.0)


def test_devices_below_kit_minimum_raise():
    drawing = Drawing("small", 4 * template.SITE_WIDTH)
    with pytest.raises(ValueError, match="below the kit minimum"):
        mos(drawing, 0.5, 1.0, 0.14, 0.13, 1)
    with pytest.raises(ValueError, match="below the kit minimum"):
        mos(drawing, 0.5, 1.0, 0.5, 0.12, 1)
    with pytest.raises(ValueError, match="below the kit minimum"):
        mim(drawing, 0.5, 1.0, 1.13)


def test_via_stack_downwards_raises():
    with pytest.raises(ValueError, match="no via stack"):
        Drawing("stack", 4 * template.SITE_WIDTH).via_stack("Metal3", "Metal1", 1.0, 1.0)
