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


def test_reset_figures():
    figures = fn_reset_dc.figures(CASES / "fn_reset_dc_run")
    assert figures["ron_kohm"] == pytest.approx(0.91262)
    assert figures["droop_mv"] == pytest.approx(0.0256)


def test_worst_on_resistance_in_both_orders(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    sweep = folder / "ron_sweep.txt"
    rows = sweep.read_text().splitlines()
    sweep.write_text("\n".join(reversed(rows)) + "\n")
    assert fn_reset_dc.figures(folder)["ron_kohm"] == pytest.approx(0.91262)


def test_worst_droop_in_both_orders(tmp_path):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("droop_high_mv = -0.009", "droop_high_mv = -0.04"))
    assert fn_reset_dc.figures(folder)["droop_mv"] == pytest.approx(0.04)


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
    (folder / "ron_sweep.txt").write_text("\n")
    with pytest.raises(post.BenchError, match="no data"):
        fn_reset_dc.figures(folder)


@pytest.mark.parametrize("line, replacement, message", [
    ("droop_low_mv = 0.0256\n", "", "no line for droop_low_mv"),
    ("droop_low_mv = 0.0256", "droop_low_mv = 0.02x56", "no number"),
])
def test_missing_or_garbled_droop_line_fails(tmp_path, line, replacement, message):
    folder = copy_case(tmp_path, "fn_reset_dc_run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace(line, replacement))
    with pytest.raises(post.BenchError, match=message):
        fn_reset_dc.figures(folder)


def test_tile_ratio_error():
    expected = 100 * 0.008 / 13.155
    assert cw_unit_ac.figures(CASES / "cw_unit_ac_run")["ratio_error_pct"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("position", [0, 3])
def test_tile_ratio_error_in_both_orders(tmp_path, position):
    folder = copy_case(tmp_path, "cw_unit_ac_run")
    values = [13.15] * 4
    values[position] = 13.30
    (folder / "run.log").write_text("".join(f"tile{index}_ff = {value}\n" for index, value in enumerate(values)))
    mean = sum(values) / 4
    assert cw_unit_ac.figures(folder)["ratio_error_pct"] == pytest.approx(100 * (13.30 - mean) / mean)


def test_missing_tile_fails(tmp_path):
    folder = copy_case(tmp_path, "cw_unit_ac_run")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("tile2_ff = 13.163\n", ""))
    with pytest.raises(post.BenchError, match="tile2_ff"):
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
    assert "ron_kohm = 0.91262" in printed and "droop_mv = 0.0256" in printed
