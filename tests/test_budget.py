# ============================================================================
# test_budget.py   recomputed decision budget of the sense gate
# ============================================================================

import csv
import json

import pytest

from conftest import CASES
from udtally.studies import budget

CASE = CASES / "budget"


def test_worked_example_of_the_architecture():
    # Cu 12.5 fF and 24.5 fF inputs make the 300 fF node and the 50 mV unit
    # of section 3, which leaves 14.4 mV, 4.1 sigma_in at 3.5 mV.
    worked = budget.Budget(12.5, 24.5, 3.5)
    assert worked.node_ff == pytest.approx(300.0)
    assert worked.unit_mv == pytest.approx(50.0)
    assert worked.left_mv == pytest.approx(22.5 - 3.5 - 2.625 - 2.0)
    assert worked.left_mv / worked.sigma_mv == pytest.approx(4.107, abs=1e-3)


def test_larger_inputs_shrink_the_unit():
    assert budget.Budget(12.5, 34.0, 3.5).left_mv < budget.Budget(12.5, 24.5, 3.5).left_mv


@pytest.mark.parametrize("sigmas, worst", [({"tt": 3.5, "ss": 2.9}, "tt"), ({"tt": 2.9, "ss": 3.5}, "ss")])
def test_worst_sigma_in_both_orders(sigmas, worst):
    assert budget.worst_sigma(sigmas) == (worst, 3.5)


def test_no_sigma_fails():
    with pytest.raises(budget.BudgetError, match="no sigma_in"):
        budget.worst_sigma({})


def test_sigma_lines_of_the_monte_carlo_table():
    assert budget.read_sigma(CASE / "mc.csv") == {"tt": 3.535, "ss": 2.945}


def test_garbled_and_missing_monte_carlo_tables_fail(tmp_path):
    garbled = tmp_path / "mc.csv"
    garbled.write_text("# tt: mean -0.07 mV, sigma_in 3.5x mV, hand figure 3.5 mV, limit 3.5 mV\n")
    with pytest.raises(budget.BudgetError, match="reads '3.5x'"):
        budget.read_sigma(garbled)
    garbled.write_text("corner,offset_mv\n")
    with pytest.raises(budget.BudgetError, match="no sigma_in line"):
        budget.read_sigma(garbled)
    with pytest.raises(budget.BudgetError, match="run make mc"):
        budget.read_sigma(tmp_path / "none.csv")


def test_unit_tile_from_the_bench_figures(tmp_path):
    assert budget.read_unit(CASE / "values.csv") == pytest.approx(13.13)
    assert budget.read_unit(CASE / "values.csv", corner="ss") == pytest.approx(14.34)
    with pytest.raises(budget.BudgetError, match="no unit_capacitance_low at ff"):
        budget.read_unit(CASE / "values.csv", corner="ff")


def test_input_capacitance_of_the_tail_on_state(tmp_path):
    summary = tmp_path / "udtally_tt.json"
    summary.write_text(json.dumps({"cells": {"sttl_sense_x1": {"input_capacitance_pf": {"E & E_B, PHI alone": 0.034, "E & E_B": 0.048}}}}))
    assert budget.read_input_capacitance(summary) == pytest.approx(34.0)
    summary.write_text(json.dumps({"cells": {"sttl_sense_x1": {"input_capacitance_pf": {"E & E_B": 0.048}}}}))
    with pytest.raises(budget.BudgetError, match="state E & E_B, PHI alone"):
        budget.read_input_capacitance(summary)
    summary.write_text("{garbled")
    with pytest.raises(budget.BudgetError, match="garbled"):
        budget.read_input_capacitance(summary)


def test_written_table_reads_back(tmp_path):
    path = budget.write_budget(budget.Budget(12.5, 24.5, 3.5), tmp_path / "budget.csv", ["# probe"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# sttl_sense_x1 decision budget") and lines[2] == "quantity,value,unit,source"
    assert "margin left,14.38,mV," in lines
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    assert {len(row) for row in rows} == {4}
    assert ["node capacitance Ctot", "300", "fF", "11 Cu, 5 inputs, 40 fF of switch and wiring"] in rows
