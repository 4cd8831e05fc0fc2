# ============================================================================
# test_tail_lead.py   post script of the TAIL lead bench
# ============================================================================

import math
import sys

import pytest

from conftest import CASES, ROOT, copy_case, set_figures

sys.path.insert(0, str(ROOT / "benches"))
import tail_lead  # noqa: E402
from post import BenchError  # noqa: E402

RUN = CASES / "tail_lead" / "run"


def copy_run(tmp_path):
    return copy_case(RUN, tmp_path)


def set_values(folder, **values):
    set_figures(folder / tail_lead.POINTS_FILE, **values)


# ----------------------------------------------------------------------------
# Figures of a run at tt
# ----------------------------------------------------------------------------

def test_figures_of_the_typical_run():
    figures = tail_lead.figures(RUN)
    # 3.4335 mV at 1 ns and 1.79229 mV at 1.5 ns, 2 mV between them in log
    share = math.log(3.4335 / 2) / math.log(3.4335 / 1.79229)
    assert figures["least_lead_ns"] == pytest.approx(1.0 + 0.5 * share, rel=1e-6)
    assert 2.0 < figures["least_lead_e2_ns"] < 2.5
    assert figures["end_delay_ps"] == pytest.approx(390.401)
    assert 472.432 < figures["delay_ps"] < 774.15
    assert figures["delay_push_pct"] == pytest.approx(100 * (figures["delay_ps"] / 390.401 - 1))
    assert figures["hand_s_open_mv"] == pytest.approx(476.334)
    assert figures["hand_last_mv"] == pytest.approx(10.2442)
    assert figures["e1_mv_250ps"] == pytest.approx(17.412)


# ----------------------------------------------------------------------------
# Least lead
# ----------------------------------------------------------------------------

def test_least_lead_just_past_the_limit_at_the_last_lead_fails():
    with pytest.raises(BenchError, match="at the last lead of 2000 ps"):
        tail_lead.least_lead([1000, 2000], [3.0, 2.001])


def test_least_lead_just_inside_at_the_last_lead():
    found = tail_lead.least_lead([1000, 2000], [3.0, 1.999])
    assert 1990 < found < 2000


def test_least_lead_within_at_the_first_lead_fails():
    with pytest.raises(BenchError, match="already at the first lead of 1000 ps"):
        tail_lead.least_lead([1000, 2000], [1.999, 0.5])


def test_least_lead_reads_the_grid_in_either_order():
    leads, residuals = [500, 1000, 2000], [8.0, 4.0, 1.0]
    forward = tail_lead.least_lead(leads, residuals)
    assert tail_lead.least_lead(leads[::-1], residuals[::-1]) == forward
    assert forward == pytest.approx(1500.0)


def test_least_lead_takes_the_last_crossing_and_the_magnitude():
    # within at 1 ns, over again at 2 ns with the other sign
    assert tail_lead.least_lead([500, 1000, 2000, 3000], [8.0, 1.0, -4.0, 1.0]) == pytest.approx(2500.0)


def test_at_lead_outside_the_grid_fails():
    with pytest.raises(BenchError, match="outside the grid"):
        tail_lead.at_lead([1000, 2000], [1.0, 2.0], 2500)
    assert tail_lead.at_lead([2000, 1000], [2.0, 1.0], 1250) == pytest.approx(1.25)


# ----------------------------------------------------------------------------
# Wrong or missing runs
# ----------------------------------------------------------------------------

def test_wrong_decision_fails(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, lead1500_q_end_mv=1079)
    with pytest.raises(BenchError, match="lead of 1500 ps the released gate ends with Q at 1079 mV"):
        tail_lead.figures(folder)


def test_output_before_e_fails(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, lead750_delay_ps=-3)
    with pytest.raises(BenchError, match="fell 3 ps before E"):
        tail_lead.figures(folder)


@pytest.mark.parametrize("first_line, message", [
    ("leads_ps = ", "gives no leads_ps"),
    ("leads = 250 500", "gives no leads_ps"),
    ("leads_ps = 250 5x0", "reads '250 5x0'"),
    ("leads_ps = 250 250", "not distinct"),
])
def test_garbled_grid_fails(tmp_path, first_line, message):
    folder = copy_run(tmp_path)
    path = folder / tail_lead.POINTS_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join([first_line, *lines[1:]]) + "\n")
    with pytest.raises(BenchError, match=message):
        tail_lead.figures(folder)


def test_grid_without_the_hand_lead_fails(tmp_path):
    folder = copy_run(tmp_path)
    path = folder / tail_lead.POINTS_FILE
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if not line.startswith("lead1000_")]
    path.write_text("\n".join(['"leads_ps = 250 500 750 1500 2000 2500 3000 4000"', *kept]) + "\n")
    with pytest.raises(BenchError, match="no run at the hand comparison's lead"):
        tail_lead.figures(folder)


def test_missing_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    path = folder / tail_lead.POINTS_FILE
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("lead3000_second_mv")) + "\n")
    with pytest.raises(BenchError, match="lead3000_second_mv"):
        tail_lead.figures(folder)


def test_garbled_figure_fails(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, lead2000_first_mv="1.1x")
    with pytest.raises(BenchError, match="no number"):
        tail_lead.figures(folder)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        tail_lead.figures(tmp_path)
