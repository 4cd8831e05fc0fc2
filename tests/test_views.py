# ============================================================================
# test_views.py   LEF writer and drawing helpers
# ============================================================================

import pytest

from udtally import template
from udtally.cells import cw_unit, stages, sttl_engen, sttl_join3, sttl_sense_x1
from udtally.cells.stages import Stage
from udtally.geometry import Drawing, diffusion, mim, mos, track_width
from udtally.rules import rule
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
    assert "SIZE 7.2 BY 5.04 ;" in text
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


def test_inner_label_goes_to_obstruction(tmp_path):
    drawing = bare(tmp_path)
    drawing.rect("Metal1", 0.5, 1.0, 1.5, 1.4)
    drawing.label("Metal1", "A", 1.0, 1.2)
    drawing.write(tmp_path / "bare.gds")
    text = write_lef(tmp_path / "bare.gds", "bare", PINS, tmp_path / "bare.lef", inner=("A",))
    assert "PIN A" not in text
    assert "RECT 0.5 1 1.5 1.4 ;" in text.split("  OBS", 1)[1]


def test_inner_label_on_pin_metal_fails(tmp_path):
    drawing = bare(tmp_path)
    drawing.label("Metal1", "A", 1.0, template.VDD_Y)
    drawing.write(tmp_path / "bare.gds")
    with pytest.raises(LefError, match="inner labels A share one piece of Metal1 with pins VDD"):
        write_lef(tmp_path / "bare.gds", "bare", PINS, tmp_path / "bare.lef", inner=("A",))


def test_inner_label_that_is_a_pin_fails(tmp_path):
    bare(tmp_path).write(tmp_path / "bare.gds")
    with pytest.raises(LefError, match="inner labels T are also pins"):
        write_lef(tmp_path / "bare.gds", "bare", PINS, tmp_path / "bare.lef", inner=("T",))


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


# ----------------------------------------------------------------------------
# Static CMOS cells
# ----------------------------------------------------------------------------

def test_diffusion_below_kit_minimum_raises():
    drawing = Drawing("small", 4 * template.SITE_WIDTH)
    with pytest.raises(ValueError, match="below Act.a"):
        diffusion(drawing, 1, ["VSS", "Y"], 1.0, rule("Act.a") - 0.005)


def test_devices_just_past_the_row_raise():
    room = template.NMOS_TOP - template.NMOS_BOTTOM
    stages.draw("fits", sttl_join3.STAGES, ["D1", "D2", "D3"], ["J", "J_B"], room, 1.0, 0.13)
    with pytest.raises(ValueError, match="do not fit the row"):
        stages.draw("tall", sttl_join3.STAGES, ["D1", "D2", "D3"], ["J", "J_B"], room + 0.005, 1.0, 0.13)
    room = template.PMOS_TOP - template.PMOS_BOTTOM
    with pytest.raises(ValueError, match="do not fit the row"):
        stages.draw("tall", sttl_join3.STAGES, ["D1", "D2", "D3"], ["J", "J_B"], 1.0, room + 0.005, 0.13)


@pytest.mark.parametrize("change, message", [
    (lambda stage: stage.nmos.pop(), "needs 3 diffusions"),
    (lambda stage: setattr(stage, "wire", None), "no wire from the stage before"),
    (lambda stage: stage.gates.__setitem__(0, "X"), "neither an input nor the stage's inner net"),
])
def test_garbled_stage_raises(change, message):
    broken = [Stage(**vars(stage)) for stage in sttl_engen.STAGES]
    for stage in broken:
        stage.gates, stage.nmos, stage.pmos = list(stage.gates), list(stage.nmos), list(stage.pmos)
    change(broken[0])
    with pytest.raises(ValueError, match=message):
        stages.draw("broken", broken, ["Q", "Q_B"], ["EO", "EO_B"], 0.9, 1.4, 0.13)


def test_input_on_no_gate_raises():
    with pytest.raises(ValueError, match="input X drives no gate"):
        stages.draw("spare", sttl_engen.STAGES, ["Q", "Q_B", "X"], ["EO", "EO_B"], 0.9, 1.4, 0.13)
    with pytest.raises(ValueError, match="4 inputs on 3 buses"):
        stages.draw("spare", sttl_engen.STAGES, ["Q", "Q_B", "X", "Y"], ["EO", "EO_B"], 0.9, 1.4, 0.13)


def test_track_width_is_whole_sites():
    assert track_width(7) == pytest.approx(9 * template.SITE_WIDTH)
    assert track_width(9) == pytest.approx(11 * template.SITE_WIDTH)


def pin_region(text, pin):
    """Metal of one pin in a LEF, in nm."""
    import klayout.db as db
    block = text.split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}", 1)[0]
    region = db.Region()
    for line in block.splitlines():
        words = line.split()
        if words and words[0] in ("RECT", "POLYGON"):
            values = [round(float(v) * 1000) for v in words[1:-1]]
            points = list(zip(values[0::2], values[1::2]))
            if words[0] == "RECT":
                region.insert(db.Box(*points[0], *points[1]))
            else:
                region.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    return region


def covers_landing(region):
    """Whether a Metal1 pin holds a whole Via1 landing at a crossing of the routing grid."""
    import klayout.db as db
    half_x = round((rule("V1.a") / 2 + rule("V1.c")) * 1000)
    half_y = round((rule("V1.a") / 2 + rule("V1.c1")) * 1000)
    box = region.bbox()
    for k in range(int(box.right / 480) + 2):
        x = round(template.vertical_track(k) * 1000)
        for j in range(int(box.top / 420) + 2):
            y = round(template.horizontal_track(j) * 1000)
            if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - region).is_empty():
                return True
    return False


def metal1_signal_pins(tmp_path, module):
    name = module.__name__.rsplit(".", 1)[1]
    path = tmp_path / f"{name}.gds"
    module.build().write(path)
    text = write_lef(path, name, module.PINS, tmp_path / f"{name}.lef", inner=getattr(module, "LABELS", ()))
    for pin, (direction, use) in module.PINS.items():
        block = text.split(f"  PIN {pin}\n", 1)[1]
        if use == "SIGNAL" and "LAYER Metal1 ;" in block.split(f"  END {pin}", 1)[0]:
            yield pin, pin_region(text, pin)


@pytest.mark.parametrize("module", [sttl_engen, sttl_join3, sttl_sense_x1])
def test_signal_pins_sit_on_routing_tracks(tmp_path, module):
    pins = dict(metal1_signal_pins(tmp_path, module))
    assert set(pins) == {pin for pin in module.PINS if pin not in ("T", "VDD", "VSS")}
    for pin, region in pins.items():
        assert covers_landing(region), pin


def test_pin_off_the_tracks_fails():
    import klayout.db as db
    on_track = db.Region(db.Box(2030, 2360, 2290, 2710))
    assert covers_landing(on_track)
    assert not covers_landing(on_track.moved(0, 60))
    assert not covers_landing(on_track.moved(130, 0))


def test_fn_reset_pins_sit_on_routing_tracks(tmp_path):
    from udtally.cells import fn_reset
    pins = dict(metal1_signal_pins(tmp_path, fn_reset))
    assert set(pins) == {"R", "R_B"}
    for pin, region in pins.items():
        assert covers_landing(region), pin
