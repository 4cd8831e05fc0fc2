# ============================================================================
# test_benches.py   figures that the bench post scripts compute
# ============================================================================

import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "benches"))
import cw_unit_ac  # noqa: E402
import fn_reset_dc  # noqa: E402
import post  # noqa: E402


def copy_case(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def chord_kohm(folder, offset):
    for row in post.table(folder / "ron_sweep.txt"):
        if row[0] == pytest.approx(offset):
            return abs(row[1] / row[3]) / 1000
    raise AssertionError(f"no sweep row at {offset}")


def test_reset_figures():
    figures = fn_reset_dc.figures(CASES / "fn_reset_dc_run")
    assert figures["ron_kohm"] == pytest.approx(chord_kohm(CASES / "fn_reset_dc_run", -0.2))
    assert figures["ron_kohm"] == pytest.approx(0.392933, rel=1e-5)
    assert figures["settle_ns"] == pytest.approx(0.670251)
    assert figures["droop_mv"] == pytest.approx(0.0869)
    assert figures["off_pa"] == pytest.approx(3028.01)
    assert figures["release_step_mv"] == pytest.approx(0.039)
    assert figures["bare_t_fc"] == pytest.approx(14.4722)


def test_worst_on_resistance_in_both_orders(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    sweep = folder / "ron_sweep.txt"
    rows = sweep.read_text().splitlines()
    sweep.write_text("\n".join(reversed(rows)) + "\n")
    assert fn_reset_dc.figures(folder)["ron_kohm"] == pytest.approx(0.392933, rel=1e-5)


def test_on_resistance_near_zero_takes_the_slope(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    (folder / "ron_sweep.txt").write_text(
        " 0.0 0.0 0.0 1e-15 0.0 2.5e+02\n"
        " 0.1 0.1 0.1 -1e-03 0.1 9.0e+01\n")
    assert fn_reset_dc.figures(folder)["ron_kohm"] == pytest.approx(0.25)
    (folder / "ron_sweep.txt").write_text(
        " 0.0 0.0 0.0 1e-15 0.0 2.5e+02\n"
        " 0.1 0.1 0.1 -1e-04 0.1 9.0e+01\n")
    assert fn_reset_dc.figures(folder)["ron_kohm"] == pytest.approx(1.0)


def test_on_resistance_without_current_fails(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    (folder / "ron_sweep.txt").write_text(" 0.1 0.1 0.1 0 0.1 9.0e+01\n")
    with pytest.raises(post.BenchError, match="no current"):
        fn_reset_dc.figures(folder)


@pytest.mark.parametrize("figure, high, low, expected", [
    ("droop_mv", "droop_high_mv = 0.0161", "droop_low_mv = 0.0869", 0.0869),
    ("settle_ns", "settle_high_ns = 0.592982", "settle_low_ns = 0.670251", 0.670251),
    ("off_pa", "off_high_pa = 570.269", "off_low_pa = 3028.01", 3028.01),
])
def test_worst_side_in_both_orders(tmp_path, figure, high, low, expected):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    log = folder / "run.log"
    text = log.read_text()
    high_value, low_value = high.split(" = ")[1], low.split(" = ")[1]
    swapped = text.replace(high, "SWAP").replace(low, low.split(" = ")[0] + " = " + high_value)
    log.write_text(swapped.replace("SWAP", high.split(" = ")[0] + " = " + low_value))
    assert fn_reset_dc.figures(folder)[figure] == pytest.approx(expected)
    assert fn_reset_dc.figures(CASES / "fn_reset_dc_run")[figure] == pytest.approx(expected)


def test_negative_droop_counts_by_size(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("droop_high_mv = 0.0161", "droop_high_mv = -0.1"))
    assert fn_reset_dc.figures(folder)["droop_mv"] == pytest.approx(0.1)


def test_missing_sweep_fails(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    (folder / "ron_sweep.txt").unlink()
    with pytest.raises(post.BenchError, match="no data file"):
        fn_reset_dc.figures(folder)


def test_garbled_sweep_fails(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    (folder / "ron_sweep.txt").write_text(" -2.0e-01  nan\n")
    with pytest.raises(post.BenchError, match="not finite"):
        fn_reset_dc.figures(folder)
    (folder / "ron_sweep.txt").write_text(" -2.0e-01  9.1e+02\n -1.0e-01\n")
    with pytest.raises(post.BenchError, match="unequal"):
        fn_reset_dc.figures(folder)
    (folder / "ron_sweep.txt").write_text(" -2.0e-01  9.1e+02\n")
    with pytest.raises(post.BenchError, match="not 6"):
        fn_reset_dc.figures(folder)
    (folder / "ron_sweep.txt").write_text("\n")
    with pytest.raises(post.BenchError, match="no data"):
        fn_reset_dc.figures(folder)


@pytest.mark.parametrize("line, replacement, message", [
    ("droop_low_mv = 0.0869\n", "", "no line for droop_low_mv"),
    ("droop_low_mv = 0.0869", "droop_low_mv = 0.08x69", "no number"),
    ("settle_low_ns = 0.670251\n", "", "no line for settle_low_ns"),
    ("bare_step_mv = 44.4301", "bare_step_mv = nan", "not finite"),
])
def test_missing_or_garbled_line_fails(tmp_path, line, replacement, message):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(line, replacement))
    with pytest.raises(post.BenchError, match=message):
        fn_reset_dc.figures(folder)


def test_bare_switch_of_the_deck_is_the_drawn_switch():
    from udtally.cells import fn_reset
    deck = (ROOT / "benches/fn_reset_dc.sp").read_text()
    line = next(line for line in deck.splitlines() if line.startswith("xmp0 "))
    words = dict(word.split("=") for word in line.split() if "=" in word)
    assert float(words["w"].rstrip("u")) == pytest.approx(fn_reset.SWITCH_WIDTH)
    assert float(words["l"].rstrip("u")) == pytest.approx(fn_reset.LENGTH)
    assert int(words["ng"]) == fn_reset.FINGERS


def test_tile_ratio_error():
    expected = 100 * 0.008 / 13.155
    assert cw_unit_ac.figures(CASES / "cw_unit_ac_run")["ratio_error_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("position", [0, 3])
def test_tile_ratio_error_in_both_orders(tmp_path, position):
    folder = copy_case(tmp_path, "cw_unit_ac_run")
    values = [13.15] * 4
    values[position] = 13.30
    lines = ["unit_ff = 13.15\n", "node_total_ff = 13.77\n"]
    lines += [f"tile{index}_ff = {value}\n" for index, value in enumerate(values)]
    lines += [f"narrow{index}_ff = 13.15\n" for index in range(4)]
    (folder / "run.log").write_text("".join(lines))
    mean = sum(values) / 4
    assert cw_unit_ac.figures(folder)["ratio_error_pct"] == pytest.approx(100 * (13.30 - mean) / mean)


def test_narrow_row_ratio_error():
    tiles = [12.6301, 13.1633, 13.1634, 13.1471]
    mean = sum(tiles) / 4
    figures = cw_unit_ac.figures(CASES / "cw_unit_ac_run")
    assert figures["narrow_ratio_error_pct"] == pytest.approx(100 * (mean - 12.6301) / mean, rel=1e-6)


def test_strip_capacitance_of_the_node():
    assert cw_unit_ac.figures(CASES / "cw_unit_ac_run")["strip_ff"] == pytest.approx(13.7517 - 13.1308)


@pytest.mark.parametrize("unit, total", [(13.2, 13.1999), (0.0, 0.5)])
def test_strip_below_the_unit_fails(unit, total):
    with pytest.raises(post.BenchError, match="in all"):
        cw_unit_ac.strip_ff(unit, total)


@pytest.mark.parametrize("line", ["narrow3_ff = 13.1471\n", "tile2_ff = 13.163\n", "node_total_ff = 13.7517\n"])
def test_missing_tile_fails(tmp_path, line):
    folder = copy_case(tmp_path, "cw_unit_ac_run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(line, ""))
    with pytest.raises(post.BenchError, match=line.split()[0]):
        cw_unit_ac.figures(folder)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(post.BenchError, match="no run log"):
        cw_unit_ac.figures(tmp_path)


def test_main_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(cw_unit_ac.figures) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_prints_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "fn_reset_dc_run"))
    assert post.main(fn_reset_dc.figures) == 0
    printed = capsys.readouterr().out
    assert "ron_kohm = 0.392933" in printed and "droop_mv = 0.0869" in printed
