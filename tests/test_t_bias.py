# ============================================================================
# test_t_bias.py   divider layout and the t_bias_dc figures
# ============================================================================

import shutil
import sys

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from udtally import template
from udtally.cells import t_bias
from udtally.checks import template_check
from udtally.layers import gds

sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402
import t_bias_dc  # noqa: E402

RUN = "t_bias_dc_run"


def copy_case(tmp_path):
    folder = tmp_path / RUN
    shutil.copytree(CASES / RUN, folder)
    return folder


def rewrite_temperatures(folder, change):
    """Apply change(temperature, volts, current) to every row of the temperature sweep."""
    path = folder / "t_bias_temp.txt"
    rows = []
    for line in path.read_text().splitlines():
        temp, volts, _, current = map(float, line.split())
        volts, current = change(temp, volts, current)
        rows.append(f"{temp:.6e} {volts:.10e} {temp:.6e} {current:.10e}")
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("t_bias") / "t_bias.gds"
    t_bias.build().write(path)
    return path


def region(path, layer):
    read = db.Layout()
    read.read(str(path))
    top = read.top_cells()[0]
    return db.Region(top.begin_shapes_rec(read.layer(*gds(layer)))).merged()


def test_divider_figures():
    assert t_bias.SEGMENT_KOHM == pytest.approx(61.06, abs=0.01)
    assert t_bias.DIVIDER_UA == pytest.approx(4.913, abs=0.001)
    assert t_bias.SOURCE_KOHM == pytest.approx(45.80, abs=0.01)
    assert t_bias.CELL_AREA_UM2 == pytest.approx(157.44 * 5.04, abs=0.01)


def test_template_passes(layout):
    assert template_check.check(layout) == []


def test_four_equal_straight_bodies(layout):
    bodies = [polygon.bbox() for polygon in region(layout, "PolyRes").each()]
    assert len(bodies) == t_bias.SEGMENTS
    for box in bodies:
        assert box.width() / 1000 == pytest.approx(t_bias.SEGMENT_LENGTH)
        assert box.height() / 1000 == pytest.approx(t_bias.SEGMENT_WIDTH)
    assert len({(box.left, box.right) for box in bodies}) == 1


def test_no_body_crosses_the_nwell_edge(layout):
    edge = round(template.NWELL_BOTTOM * 1000)
    for polygon in region(layout, "PolyRes").each():
        box = polygon.bbox()
        assert box.top <= edge or box.bottom >= edge


def test_segment_over_the_nwell_edge_is_refused():
    bottoms = t_bias.segment_bottoms()
    bottoms[2] = template.NWELL_BOTTOM - 0.1
    with pytest.raises(ValueError, match="NWell edge|SalBlock"):
        t_bias.check_placement(bottoms)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def test_bench_figures():
    figures = t_bias_dc.figures(CASES / RUN)
    assert figures["t_ratio"] == pytest.approx(0.9 / 1.2)
    assert figures["source_kohm"] == pytest.approx((0.94505735284 - 0.85494293523) / 2e-6 / 1000)
    assert figures["current_ua"] == pytest.approx(4.99365)
    assert figures["drift_mv"] < 1e-6


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_drift_in_both_orders(tmp_path, reverse):
    folder = copy_case(tmp_path)
    steps = {-40.0: 0.002, 125.0: -0.003} if reverse else {-40.0: 0.003, 125.0: -0.002}
    rewrite_temperatures(folder, lambda temp, volts, current: (volts + steps.get(temp, 0.0), current))
    assert t_bias_dc.figures(folder)["drift_mv"] == pytest.approx(3.0, abs=1e-6)


def test_sweep_rows_in_reverse_order(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "t_bias_temp.txt"
    path.write_text("\n".join(reversed(path.read_text().splitlines())) + "\n")
    rewrite_temperatures(folder, lambda temp, volts, current: (volts + (0.004 if temp == 0 else 0), current))
    assert t_bias_dc.figures(folder)["drift_mv"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("change, passes", [(0.0102, True), (0.0098, False)])
def test_current_change_over_the_sweep(tmp_path, change, passes):
    folder = copy_case(tmp_path)
    rewrite_temperatures(folder, lambda temp, volts, current: (volts, -5e-6 * (1 + change * (temp + 40) / 165)))
    if passes:
        assert t_bias_dc.figures(folder)["drift_mv"] < 1e-6
    else:
        with pytest.raises(post.BenchError, match="does not change"):
            t_bias_dc.figures(folder)


def test_missing_reference_point_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "t_bias_temp.txt"
    lines = [line for line in path.read_text().splitlines() if float(line.split()[0]) != 27.0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.BenchError, match="0 points at 27 C"):
        t_bias_dc.figures(folder)


def test_repeated_reference_point_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = folder / "t_bias_temp.txt"
    line = next(line for line in path.read_text().splitlines() if float(line.split()[0]) == 27.0)
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(post.BenchError, match="2 points at 27 C"):
        t_bias_dc.figures(folder)


@pytest.mark.parametrize("name, message", [
    ("t_bias_temp.txt", "no data file"),
    ("t_bias_inject.txt", "no data file"),
    ("run.log", "no run log"),
])
def test_missing_output_fails(tmp_path, name, message):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    with pytest.raises(post.BenchError, match=message):
        t_bias_dc.figures(folder)


@pytest.mark.parametrize("name, edit, message", [
    ("t_bias_inject.txt", lambda text: " 1.0e-06  nan\n", "not finite"),
    ("t_bias_inject.txt", lambda text: " 1.0e-06  9.4e-01\n", "fewer than two"),
    ("t_bias_inject.txt", lambda text: " 1.0e-06  9.4e-01\n 1.0e-06  9.5e-01\n", "does not change"),
    ("t_bias_temp.txt", lambda text: " 2.7e+01  9.0e-01  2.7e+01\n 2.8e+01\n", "unequal"),
    ("run.log", lambda text: text.replace("t_volts = 0.9\n", ""), "no line for t_volts"),
    ("run.log", lambda text: text.replace("supply_ua = 4.99365", "supply_ua = 4.9x9"), "no number"),
    ("run.log", lambda text: text.replace("vdd_volts = 1.2", "vdd_volts = 0"), "supply of 0"),
])
def test_garbled_output_fails(tmp_path, name, edit, message):
    folder = copy_case(tmp_path)
    path = folder / name
    path.write_text(edit(path.read_text()))
    with pytest.raises(post.BenchError, match=message):
        t_bias_dc.figures(folder)
