# ============================================================================
# test_sense_layout.py   layout generator of the sense gate
# ============================================================================

import re

import klayout.db as db
import pytest

from conftest import ROOT
from udtally import template
from udtally.cells import sttl_sense_x1
from udtally.cells.sttl_sense_x1 import Sizes, centroids, draw
from udtally.geometry import gate_pitch
from udtally.layers import gds
from udtally.rules import rule

# ----------------------------------------------------------------------------
# Gates read back from the GDS
# ----------------------------------------------------------------------------


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*gds(name)))).merged()

    return layout, cell, region


def gate_centres(path, pin):
    """x of every gate whose poly is contacted from the Metal1 that carries a pin label."""
    layout, cell, region = read(path)
    texts = [shape.text for shape in cell.shapes(layout.layer(*gds("Metal1", "text"))).each()
             if shape.is_text() and shape.text_string == pin]
    assert len(texts) == 1, f"{pin} is labelled {len(texts)} times"
    point = db.Point() + texts[0].trans.disp
    piece = db.Region([polygon for polygon in region("Metal1").each() if polygon.inside(point)])
    poly = region("GatPoly").interacting(region("Cont").interacting(piece))
    gates = (poly & region("Activ")).each()
    return sorted(round(polygon.bbox().center().x * layout.dbu, 4) for polygon in gates)


def channels(path):
    """Width along y and length along x of every drawn channel, by the x of its centre and its bottom."""
    layout, _, region = read(path)
    found = {}
    for polygon in (region("GatPoly") & region("Activ")).each():
        box = polygon.bbox()
        assert polygon.is_box(), f"channel at {box.center().x * layout.dbu} um is not a rectangle"
        place = round(box.center().x * layout.dbu, 4), round(box.bottom * layout.dbu, 4)
        found[place] = round(box.height() * layout.dbu, 4), round(box.width() * layout.dbu, 4)
    return found


def written(tmp_path, sizes=None):
    path = tmp_path / "sttl_sense_x1.gds"
    draw(sizes=sizes).write(path)
    return path

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def test_input_centroids_coincide(tmp_path):
    path = written(tmp_path)
    phi, th = gate_centres(path, "PHI"), gate_centres(path, "TH")
    assert len(phi) == len(th) == sttl_sense_x1.INPUT_FINGERS
    assert sum(phi) / len(phi) == pytest.approx(sum(th) / len(th), abs=1e-4)
    placed = centroids(draw())
    assert placed["MI1"] == pytest.approx(sum(phi) / len(phi), abs=1e-4)
    assert placed["MI1"] == pytest.approx(placed["MI2"], abs=1e-4)


def test_input_fingers_sit_on_the_rule_pitch(tmp_path):
    xs = sorted(gate_centres(written(tmp_path), "PHI") + gate_centres(written(tmp_path), "TH"))
    steps = {round(right - left, 4) for left, right in zip(xs, xs[1:])}
    assert steps == {gate_pitch(sttl_sense_x1.INPUT_LENGTH)}


def test_split_input_order_moves_the_centroids_apart(tmp_path):
    path = written(tmp_path, Sizes(input_order="P" * 16 + "T" * 16))
    phi, th = gate_centres(path, "PHI"), gate_centres(path, "TH")
    offset = sum(th) / len(th) - sum(phi) / len(phi)
    assert offset == pytest.approx(sttl_sense_x1.INPUT_FINGERS * gate_pitch(sttl_sense_x1.INPUT_LENGTH))


def test_cross_pair_is_a_b_b_a():
    fingers = [(finger.x, finger.device) for finger in draw().fingers if finger.device in ("MX1", "MX2")]
    assert [device for _, device in sorted(fingers)] == ["MX1", "MX2", "MX2", "MX1"]
    placed = centroids(draw())
    assert placed["MX1"] == pytest.approx(placed["MX2"], abs=1e-4)


def test_pmos_row_mirrors_about_the_input_pair():
    placed = centroids(draw())
    centre = placed["MI1"]
    for left, right in (("MM1", "MM2"), ("MD1", "MD2")):
        assert centre - placed[left] == pytest.approx(placed[right] - centre, abs=1e-4)

# ----------------------------------------------------------------------------
# Sizes against the schematic
# ----------------------------------------------------------------------------


def schematic_devices():
    text = (ROOT / "cells" / "sttl_sense_x1.cdl").read_text()
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("M"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            devices[words[0]] = (float(values["w"]), float(values["l"]), int(values["ng"]))
    return devices


def test_fingers_match_the_schematic(tmp_path):
    drawn = channels(written(tmp_path))
    fingers = {}
    for finger in draw().fingers:
        width, length = drawn.pop((round(finger.x, 4), round(finger.bottom, 4)))
        assert width == pytest.approx(finger.top - finger.bottom), finger.device
        fingers.setdefault(finger.device, []).append((width, length))
    assert drawn == {}, "channels that no finger accounts for"
    dummies = fingers.pop("dummy")
    assert dummies == [(sttl_sense_x1.FINGER, sttl_sense_x1.INPUT_LENGTH)] * 2
    devices = schematic_devices()
    assert [devices.pop(name) for name in ("MDM1", "MDM2")] == [(sttl_sense_x1.FINGER, sttl_sense_x1.INPUT_LENGTH, 1)] * 2
    assert set(fingers) == set(devices)
    for device, (width, length, count) in devices.items():
        assert len(fingers[device]) == count, device
        assert sum(width for width, _ in fingers[device]) == pytest.approx(width), device
        assert [drawn_length for _, drawn_length in fingers[device]] == [pytest.approx(length)] * count, device

# ----------------------------------------------------------------------------
# Outline and sizes that cannot be drawn
# ----------------------------------------------------------------------------


def test_width_is_whole_sites(tmp_path):
    drawing = draw()
    assert template.sites(drawing.width) * template.SITE_WIDTH == pytest.approx(drawing.width)
    layout, cell, region = read(written(tmp_path))
    boundary = region("prBoundary").bbox()
    assert boundary.width() * layout.dbu == pytest.approx(drawing.width)
    assert boundary.height() * layout.dbu == pytest.approx(template.HEIGHT)


@pytest.mark.parametrize("change", [
    {"finger": 1.055}, {"inverter_pmos": 1.55}, {"inverter_nmos": 1.0}, {"tail_width": 1.0},
    {"tail_width": 0.3}, {"input_length": 0.17}, {"tail_length": 0.13}, {"cross_length": 0.13},
    {"load_length": 0.13}, {"short_length": 0.13},
])
def test_sizes_at_their_limits_draw(change):
    draw(sizes=Sizes(**change))


def test_widest_finger_keeps_contact_space_and_metal2_area(tmp_path):
    layout, _, region = read(written(tmp_path, Sizes(finger=1.055)))
    space = round(rule("Cnt.b") / layout.dbu)
    assert region("Cont").space_check(space).is_empty()
    areas = [polygon.area() * layout.dbu ** 2 for polygon in region("Metal2").each()]
    assert min(areas) >= rule("Mn.d") - 1e-9


@pytest.mark.parametrize("change, message", [
    ({"finger": 1.575}, "does not fit the NMOS region"),
    ({"finger": 1.06}, "no room for the inverter gate wires"),
    ({"finger": 1.57}, "no room for the inverter gate wires"),
    ({"inverter_nmos": 1.005}, "inverter NMOS of 1.005 um is wider than the fingers"),
    ({"inverter_pmos": 1.555}, "inverter PMOS of 1.555 um does not fit"),
    ({"tail_width": 1.005}, "tail of 1.005 um is wider than the input fingers"),
    ({"tail_width": 0.295}, "tail of 0.295 um is too narrow for a contact"),
    ({"input_length": 0.125}, "input length of 0.125 um is below Gat.a"),
    ({"input_length": 0.165}, "PMOS loads and mirrors are wider than the NMOS row"),
    ({"tail_length": 0.125}, "tail length of 0.125 um is below Gat.a"),
    ({"cross_length": 0.125}, "cross length of 0.125 um is below Gat.a"),
    ({"load_length": 0.125}, "load length of 0.125 um is below Gat.a"),
    ({"short_length": 0.125}, "short length of 0.125 um is below Gat.a"),
])
def test_sizes_past_their_limits_raise(change, message):
    with pytest.raises(ValueError, match=message):
        draw(sizes=Sizes(**change))


@pytest.mark.parametrize("order, message", [
    ("PTPTTTPPPPTTTTPP" * 2, "must be pairs PP and TT"),
    ("TTPPPPTTPPTTTTPP" * 2 + "P", "must be pairs PP and TT"),
    ("TTPPPPTTPPTTTTPP" * 2 + "PP", "must hold 16 fingers of each input"),
    ("TTPPPPTTPPTTTTPP", "must hold 16 fingers of each input"),
    ("TTPPPPTTPPTTTTPP" + "TTPPPPTTPPTTTTXX", "must be pairs PP and TT"),
    ("T" * 16 + "P" * 16, "puts no DP drain left of the centre"),
])
def test_garbled_input_order_raises(order, message):
    with pytest.raises(ValueError, match=message):
        draw(sizes=Sizes(input_order=order))
