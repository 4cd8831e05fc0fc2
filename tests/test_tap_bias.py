# ============================================================================
# test_tap_bias.py   T decoupling cell, fillers and their bench
# ============================================================================

import re
import shutil
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from udtally import template
from udtally.cells import fill_bias, fill_bias_1, fill_bias_2, tap_bias
from udtally.characterise import corners, simulate
from udtally.checks import hand_check, template_check
from udtally.geometry import device_width
from udtally.layers import gds
from udtally.views.lef import LefError, write_lef

sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
import tap_bias_ac  # noqa: E402

CELLS = {"tap_bias": tap_bias, "fill_bias_1": fill_bias_1, "fill_bias_2": fill_bias_2}


def written(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    CELLS[name].build().write(path)
    return path


def copy_case(tmp_path):
    folder = tmp_path / "tap_bias_ac_run"
    shutil.copytree(CASES / "tap_bias_ac_run", folder)
    return folder


def spec_row(name):
    config = tomllib.loads((ROOT / "signoff" / "udtally.toml").read_text())
    return next(row for row in config["spec"] if row["name"] == name)

# ----------------------------------------------------------------------------
# Layout and views
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", list(CELLS))
def test_cells_keep_the_template(tmp_path, name):
    assert template_check.check(written(tmp_path, name)) == []


def test_filler_widths_are_one_and_two_sites():
    assert fill_bias_1.build().width == pytest.approx(template.SITE_WIDTH)
    assert fill_bias_2.build().width == pytest.approx(2 * template.SITE_WIDTH)


def test_filler_of_no_site_raises():
    with pytest.raises(ValueError, match="at least one site"):
        fill_bias.draw("fill_bias_0", 0)


def test_device_width_is_the_least_whole_sites():
    width = device_width(14.58)
    assert template.sites(width) == 32
    assert width - template.SITE_WIDTH < 14.58 + 2 * template.ACTIVE_MARGIN <= width


def test_drawn_gate_area_is_the_hand_area(tmp_path):
    layout = db.Layout()
    layout.read(str(written(tmp_path, "tap_bias")))
    cell = layout.top_cell()
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*gds("GatPoly"))))
    active = db.Region(cell.begin_shapes_rec(layout.layer(*gds("Activ"))))
    nwell = db.Region(cell.begin_shapes_rec(layout.layer(*gds("NWell"))))
    gates = poly & active
    unit2 = layout.dbu ** 2
    nmos, pmos = tap_bias.gate_area()
    assert (gates - nwell).area() * unit2 == pytest.approx(nmos, abs=1e-6)
    assert (gates & nwell).area() * unit2 == pytest.approx(pmos, abs=1e-6)


def test_schematic_sizes_follow_the_generator():
    text = (ROOT / "cells" / "tap_bias.cdl").read_text()
    sizes = {match[0]: (float(match[1]), float(match[2]), int(match[3]))
             for match in re.findall(r"^M\w+ .* (sg13_lv_\w+) m=1 w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", text, re.M)}
    fingers = tap_bias.FINGERS
    assert sizes["sg13_lv_nmos"] == (pytest.approx(fingers * tap_bias.NMOS_FINGER), tap_bias.LENGTH, fingers)
    assert sizes["sg13_lv_pmos"] == (pytest.approx(fingers * tap_bias.PMOS_FINGER), tap_bias.LENGTH, fingers)


@pytest.mark.parametrize("name, kind", [("tap_bias", "CORE"), ("fill_bias_1", "CORE SPACER"),
                                        ("fill_bias_2", "CORE SPACER")])
def test_lef_class(tmp_path, name, kind):
    module = CELLS[name]
    text = write_lef(written(tmp_path, name), name, module.PINS, tmp_path / f"{name}.lef",
                     kind=getattr(module, "LEF_CLASS", None))
    assert f"  CLASS {kind} ;\n" in text
    assert text == (ROOT / "lef" / f"{name}.lef").read_text()


@pytest.mark.parametrize("kind, row", [("SPACER", True), ("CORE FILLER", True), ("CORE SPACER", False)])
def test_unknown_lef_class_fails(tmp_path, kind, row):
    path = written(tmp_path, "fill_bias_1")
    with pytest.raises(LefError, match="not a class of a row cell"):
        write_lef(path, "fill_bias_1", fill_bias.PINS, tmp_path / "fill_bias_1.lef", row=row, kind=kind)

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------


def test_bench_figures():
    assert tap_bias_ac.figures(CASES / "tap_bias_ac_run") == {"leakage_na": pytest.approx(0.164029)}


@pytest.mark.parametrize("current", ["0.164029", "-0.164029"])
def test_leakage_is_the_magnitude_of_either_sign(tmp_path, current):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("t_current_na = 0.164029", f"t_current_na = {current}"))
    assert tap_bias_ac.figures(folder)["leakage_na"] == pytest.approx(0.164029)


@pytest.mark.parametrize("old, new, message", [
    ("t_current_na = 0.164029", "", "no line for t_current_na"),
    ("decap_ff = 406.432", "", "no line for decap_ff"),
    ("decap_ff = 406.432", "decap_ff = 406.4.3", "no number"),
    ("t_current_na = 0.164029", "t_current_na = nan", "not finite"),
    ("decap_ff = 406.432", "decap_ff = -406.432", "leading current"),
])
def test_missing_or_garbled_bench_line_fails(tmp_path, old, new, message):
    folder = copy_case(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(post.BenchError, match=message):
        tap_bias_ac.figures(folder)


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(post.BenchError, match="no run log"):
        tap_bias_ac.figures(tmp_path)

# ----------------------------------------------------------------------------
# Specification rows
# ----------------------------------------------------------------------------


def test_six_cells_at_the_row_minimum_hold_two_picofarads():
    least = spec_row("t_decoupling")["min"]
    assert 6 * least >= 2000
    assert 6 * (least - 0.1) < 2000


def test_six_cells_at_the_leakage_limit_move_t_under_one_millivolt():
    most = spec_row("t_decoupling_leakage")["max"] * 1e-9
    assert 6 * most * 45e3 < 1e-3
    assert 6 * (most + 0.1e-9) * 45e3 > 1e-3

# ----------------------------------------------------------------------------
# Gate current of the hand check
# ----------------------------------------------------------------------------


def test_gate_current_coefficients_come_from_the_kit_models(tmp_path):
    text = (CASES / "tap_bias_gate_current.sp").read_text()
    title, body = text.split("\n", 1)
    deck = f"{title}\n{corners.header(corners.corner('tt'))}{body}"
    run = simulate.execute(simulate.Run("gate current", tmp_path / "run", deck, ["nmos_na", "pmos_na"]))
    assert run.values["nmos_na"] / 20 == pytest.approx(hand_check.GATE_CURRENT_N, rel=1e-3)
    assert run.values["pmos_na"] / 20 == pytest.approx(hand_check.GATE_CURRENT_P, rel=1e-3)
