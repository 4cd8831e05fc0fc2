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
from udtally.layers import gds

# ----------------------------------------------------------------------------
# Fingers read back from the GDS
# ----------------------------------------------------------------------------


def gate_centres(path, pin):
    """x of every gate whose poly is contacted from the Metal1 that carries a pin label."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*gds(name)))).merged()

    texts = [shape.text for shape in cell.shapes(layout.layer(*gds("Metal1", "text"))).each()
             if shape.is_text() and shape.text_string == pin]
    assert len(texts) == 1, f"{pin} is labelled {len(texts)} times"
    point = db.Point() + texts[0].trans.disp
    piece = db.Region([polygon for polygon in region("Metal1").each() if polygon.inside(point)])
    poly = region("GatPoly").interacting(region("Cont").interacting(piece))
    gates = (poly & region("Activ")).each()
    return sorted(round(polygon.bbox().center().x * layout.dbu, 4) for polygon in gates)


def written(tmp_path, sizes=None):
    path = tmp_path / "sttl_sense_x1.gds"
    draw(sizes=sizes).write(path)
    return path


def test_input_centroids_coincide(tmp_path):
    path = written(tmp_path)
    phi, th = gate_centres(path, "PHI"), gate_centres(path, "TH")
    assert len(phi) == len(th) == sttl_sense_x1.INPUT_FINGERS
    assert sum(phi) / len(phi) == pytest.approx(sum(th) / len(th), abs=1e-4)
    placed = centroids(draw())
    assert placed["XMI1"] == pytest.approx(sum(phi) / len(phi), abs=1e-4)
    assert placed["XMI1"] == pytest.approx(placed["XMI2"], abs=1e-4)


@pytest.mark.parametrize("order, sign", [("PPPPPPPPTTTTTTTT", -1), ("TTTTTTTTPPPPPPPP", 1)])
def test_split_input_order_moves_the_centroids_apart(tmp_path, order, sign):
    path = written(tmp_path, Sizes(input_order=order))
    phi, th = gate_centres(path, "PHI"), gate_centres(path, "TH")
    offset = sum(phi) / len(phi) - sum(th) / len(th)
    assert sign * offset == pytest.approx(sttl_sense_x1.INPUT_FINGERS * 2 * template.SITE_WIDTH)


def test_cross_pair_is_a_b_b_a():
    fingers = [(x, device) for device, _, x, _, _ in draw().fingers if device in ("XMX1", "XMX2")]
    assert [device for _, device in sorted(fingers)] == ["XMX1", "XMX2", "XMX2", "XMX1"]
    placed = centroids(draw())
    assert placed["XMX1"] == pytest.approx(placed["XMX2"], abs=1e-4)


# ----------------------------------------------------------------------------
# Sizes against the schematic
# ----------------------------------------------------------------------------

def schematic_devices():
    text = (ROOT / "cells" / "sttl_sense_x1.cdl").read_text()
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            values = dict(re.findall(r"(\w+)=([\d.]+)u?", line))
            devices[words[0]] = (float(values["w"]), float(values["l"]), int(values["ng"]))
    return devices


def test_fingers_match_the_schematic():
    drawn = {}
    for device, _, _, y0, y1 in draw().fingers:
        drawn.setdefault(device, []).append(round(y1 - y0, 4))
    assert drawn.pop("dummy") == [sttl_sense_x1.FINGER]
    nmos, pmos, _ = sttl_sense_x1.plan(Sizes())
    lengths = {gate.device: gate.length for island in nmos + pmos for gate in island.gates}
    devices = schematic_devices()
    assert set(drawn) == set(devices)
    for device, (width, length, count) in devices.items():
        assert len(drawn[device]) == count, device
        assert sum(drawn[device]) == pytest.approx(width), device
        assert lengths[device] == pytest.approx(length), device


# ----------------------------------------------------------------------------
# Outline and sizes that cannot be drawn
# ----------------------------------------------------------------------------

def test_width_is_whole_sites(tmp_path):
    drawing = draw()
    assert template.sites(drawing.width) * template.SITE_WIDTH == pytest.approx(drawing.width)
    layout = db.Layout()
    layout.read(str(written(tmp_path)))
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*gds("prBoundary")))).bbox()
    assert boundary.width() * layout.dbu == pytest.approx(drawing.width)
    assert boundary.height() * layout.dbu == pytest.approx(template.HEIGHT)


def test_widest_finger_that_fits_draws():
    draw(sizes=Sizes(finger=1.055))
    draw(sizes=Sizes(inverter_pmos=1.55))


def test_finger_past_the_nmos_region_raises():
    with pytest.raises(ValueError, match="does not fit the NMOS region"):
        draw(sizes=Sizes(finger=1.575))


def test_finger_past_the_gate_rows_raises():
    with pytest.raises(ValueError, match="no room for the inverter gate wires"):
        draw(sizes=Sizes(finger=1.06))
    with pytest.raises(ValueError, match="no room for the inverter gate wires"):
        draw(sizes=Sizes(finger=1.57))


def test_inverters_past_their_rows_raise():
    with pytest.raises(ValueError, match="inverter NMOS of 1.005 um is wider than the fingers"):
        draw(sizes=Sizes(inverter_nmos=1.005))
    with pytest.raises(ValueError, match="inverter PMOS of 1.555 um does not fit"):
        draw(sizes=Sizes(inverter_pmos=1.555))


@pytest.mark.parametrize("order, message", [
    ("PTPTTTPPPPTTTTPP", "must be pairs PP and TT"),
    ("PPTTTTPPPPTTTTP", "must be pairs PP and TT"),
    ("PPTTTTPPPPTTTTTT", "must hold 8 fingers of each input"),
    ("PPTTTTPPPPTTTTXX", "must be pairs PP and TT"),
])
def test_garbled_input_order_raises(order, message):
    with pytest.raises(ValueError, match=message):
        draw(sizes=Sizes(input_order=order))
