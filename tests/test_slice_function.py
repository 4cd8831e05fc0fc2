# ============================================================================
# test_slice_function.py   post script of the routed slice bench
# ============================================================================

import math
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, copy_case, set_figures

sys.path.insert(0, str(ROOT / "benches"))
import slice_function  # noqa: E402
from post import BenchError  # noqa: E402

RUN = CASES / "slice_function" / "run"


def copy_run(tmp_path):
    return copy_case(RUN, tmp_path)


def set_values(folder, **values):
    set_figures(folder / slice_function.POINTS_FILE, **values)


# ----------------------------------------------------------------------------
# Figures of a schematic run at tt
# ----------------------------------------------------------------------------

def test_figures_of_the_typical_run():
    figures = slice_function.figures(RUN)
    assert figures["wrong_decisions"] == 0
    assert figures["margin_phi_mv"] == pytest.approx(916.345 - 891.637)
    assert figures["margin_th_mv"] == pytest.approx(916.345 - 891.637)
    assert figures["margin_mv"] == pytest.approx(24.708)
    assert figures["ab_phi_mv"] == pytest.approx(578.227 - 442.331)
    assert figures["ab_th_mv"] == pytest.approx(578.25 - 442.315)
    assert figures["release_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["unit_phi_mv"] == pytest.approx(2 * (916.345 - 890.925))
    assert figures["unit_th_mv"] == pytest.approx(2 * (916.345 - 890.925))
    assert figures["delay_phi_ps"] == pytest.approx(1000 * (5.1041 - 4.875))
    assert figures["delay_th_ps"] == pytest.approx(1000 * (5.10419 - 4.875))


def test_release_differential_is_taken_against_the_node_before_reset_opens(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, none_phi_mv=892.5, none_th_mv=890.0, none_diff_before_mv=0.4)
    assert slice_function.figures(folder)["release_mv"] == pytest.approx(2.1)


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

def test_expected_output_just_below_half_is_a_decision(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi_q_b_window_mv=599.999)
    assert slice_function.figures(folder)["wrong_decisions"] == 0


def test_expected_output_at_half_is_counted(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi_q_b_window_mv=600)
    assert slice_function.figures(folder)["wrong_decisions"] == 1


def test_other_output_just_below_half_is_counted(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, th_q_b_after_mv=599.999)
    assert slice_function.figures(folder)["wrong_decisions"] == 1


def test_other_output_at_half_is_no_error(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, th_q_b_after_mv=600)
    assert slice_function.figures(folder)["wrong_decisions"] == 0


def test_both_cases_wrong_count_two(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi_q_after_mv=2.0, th_q_window_mv=1185.0)
    assert slice_function.figures(folder)["wrong_decisions"] == 2


def test_case_none_is_not_counted(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, none_q_window_mv=1190, none_q_b_after_mv=3)
    assert slice_function.figures(folder)["wrong_decisions"] == 0


def test_output_that_never_fell_has_no_delay(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi_q_b_fall_ns=0)
    figures = slice_function.figures(folder)
    assert math.isnan(figures["delay_phi_ps"])
    assert figures["delay_th_ps"] == pytest.approx(229.19)


# ----------------------------------------------------------------------------
# Least margin
# ----------------------------------------------------------------------------

def test_margin_takes_the_phi_case_when_it_is_less(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi_phi_mv=911.637, th_th_mv=917.0)
    figures = slice_function.figures(folder)
    assert figures["margin_phi_mv"] == pytest.approx(20.0)
    assert figures["margin_th_mv"] == pytest.approx(25.363)
    assert figures["margin_mv"] == pytest.approx(20.0)


def test_margin_takes_the_th_case_when_it_is_less(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi_phi_mv=917.0, th_th_mv=911.637)
    figures = slice_function.figures(folder)
    assert figures["margin_phi_mv"] == pytest.approx(25.363)
    assert figures["margin_th_mv"] == pytest.approx(20.0)
    assert figures["margin_mv"] == pytest.approx(20.0)


def test_margin_and_gate_differential_keep_the_wrong_sense_negative(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, th_th_mv=890.0, th_a_mv=500.0, th_b_mv=480.0)
    figures = slice_function.figures(folder)
    assert figures["margin_th_mv"] == pytest.approx(-1.637)
    assert figures["margin_mv"] == pytest.approx(-1.637)
    assert figures["ab_th_mv"] == pytest.approx(-20.0)


# ----------------------------------------------------------------------------
# Missing or garbled runs
# ----------------------------------------------------------------------------

def test_missing_points_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        slice_function.figures(tmp_path)


def test_missing_measure_fails(tmp_path):
    folder = copy_run(tmp_path)
    path = folder / slice_function.POINTS_FILE
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("none_th_mv")) + "\n")
    with pytest.raises(BenchError, match="no line for none_th_mv"):
        slice_function.figures(folder)


@pytest.mark.parametrize("line, message", [
    ("phi_a_mv = 5x8.2", "no number"),
    ("phi_a_mv 578.227", "garbled line"),
    ("phi_a_mv = nan", "not finite"),
])
def test_garbled_line_fails(tmp_path, line, message):
    folder = copy_run(tmp_path)
    path = folder / slice_function.POINTS_FILE
    lines = [line if text.startswith("phi_a_mv") else text for text in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match=message):
        slice_function.figures(folder)


@pytest.mark.parametrize("first_line", ['"cases = phi th"', '"cases = phi none th"', "phi_supply_mv = 1200", ""])
def test_garbled_case_line_fails(tmp_path, first_line):
    folder = copy_run(tmp_path)
    path = folder / slice_function.POINTS_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join([first_line, *lines[1:]]) + "\n")
    with pytest.raises(BenchError, match="does not name the cases"):
        slice_function.figures(folder)


def test_release_before_reset_opens_fails(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, th_release_ns=4.525)
    with pytest.raises(BenchError, match="case th E fell before RESET opened"):
        slice_function.figures(folder)


def test_script_exits_non_zero_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slice_function.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "slice_points.txt: no such file" in done.stderr
    assert done.stdout == ""


def test_script_prints_every_figure(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "slice_function.py")],
                          env={**os.environ, "SIGNOFF_DIR": str(RUN)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    names = [line.split("=")[0].strip() for line in done.stdout.splitlines()]
    assert names == ["wrong_decisions", "margin_phi_mv", "margin_th_mv", "margin_mv", "ab_phi_mv", "ab_th_mv",
                     "release_mv", "unit_phi_mv", "unit_th_mv", "delay_phi_ps", "delay_th_ps"]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_lead_is_the_lead_of_the_characterisation():
    from udtally.characterise.sense import TAIL_LEAD_NS

    deck = (ROOT / "benches" / "slice_function.sp").read_text()
    leads = re.findall(r"(?m)^\.param\s+lead\s*=\s*([\d.]+)n\s*$", deck)
    assert leads == [f"{TAIL_LEAD_NS:g}"]
