# ============================================================================
# test_budget.py   decision budget and tile and switch sizing
# ============================================================================

import csv
import json
import shutil
from dataclasses import replace

import pytest

from conftest import CASES, ROOT
from udtally.checks import hand_check
from udtally.studies import budget

CASE     = CASES / "budget"
FIXTURES = ROOT / "tests/fixtures/budget"


def inputs(**changes):
    """Figures near those of the 2.0 um tile and the 30 um switch as first drawn."""
    base = budget.Inputs(side=2.0, fingers=20, finger_width=1.5,
                         unit_ff={"tt": 13.13, "ss": 14.33}, strip_ff={"tt": 0.0, "ss": 0.0},
                         input_ff={"tt": 37.7, "ss": 37.7}, switch_ff={"tt": 50.0, "ss": 50.0},
                         ron_kohm=0.608, settle_ns=0.843, bench_node_ff=300.0,
                         sigma_mv={"tt": 3.155, "ss": 2.899}, nominal_mv={"tt": 0.0, "ss": 0.0})
    return replace(base, **changes)


def candidate(side=2.0, fingers=20, **changes):
    given = inputs(**changes)
    return budget.Candidate(side, fingers, given, budget.tile_excess_ff(given))


def corner(name):
    return next(where for where in budget.CLOSURE_CORNERS if where.name == name)


# ----------------------------------------------------------------------------
# Inequality
# ----------------------------------------------------------------------------

def test_first_tile_leaves_three_sigma_at_ss_with_the_mim_at_bcs():
    # 11.93 fF at bcs in 11 tiles, 5 inputs of 37.7 fF, 50 fF of switch and 20 fF
    # of wiring: u = 1080 * 11.93 / 389.7 = 33.06 mV, margin 0.3775 u - 2 mV
    first = candidate()
    assert first.unit_ff(corner("ss_mim_bcs")) == pytest.approx(11.93, abs=0.01)
    assert first.node_ff(corner("ss_mim_bcs")) == pytest.approx(389.7, abs=0.1)
    assert first.unit_mv(corner("ss_mim_bcs")) == pytest.approx(33.06, abs=0.02)
    assert first.least_margin() == ("ss_mim_bcs", pytest.approx(0.3775 * 33.06 - 2.0, abs=0.01))
    assert first.least_margin()[1] / budget.SIGMA_LIMIT_MV == pytest.approx(3.0, abs=0.01)


def test_unit_at_tt_by_hand():
    # 13.13 fF in 11 * 13.13 + 5 * 37.7 + 50 + 20 = 402.9 fF at 1.2 V
    assert candidate().unit_mv(corner("tt")) == pytest.approx(1200 * 13.13 / 402.93, rel=1e-4)


def test_node_strip_and_wiring_count_in_the_node():
    plain = candidate()
    stripped = candidate(strip_ff={"tt": 0.6, "ss": 0.6})
    assert stripped.node_ff(corner("tt")) - plain.node_ff(corner("tt")) == pytest.approx(11 * 0.6)


@pytest.mark.parametrize("past, meets", [(-0.01, False), (0.01, True)])
def test_budget_just_past_four_sigma_in_both_directions(past, meets):
    # The systematic offset moves the margin by itself, so it sets the margin
    # to 14 mV plus or minus 0.01 mV.
    open_margin = candidate(side=3.0, fingers=30, settle_ns=0.1).least_margin()[1]
    offset = open_margin - budget.SIGMAS * budget.SIGMA_LIMIT_MV - past
    trial = candidate(side=3.0, fingers=30, settle_ns=0.1, nominal_mv={"tt": offset, "ss": 0.0})
    assert trial.least_margin()[1] == pytest.approx(14.0 + past)
    assert trial.meets() is meets


def test_systematic_offset_counts_by_its_size():
    negative = candidate(nominal_mv={"tt": -1.0, "ss": 0.2})
    positive = candidate(nominal_mv={"tt": 1.0, "ss": 0.2})
    assert negative.least_margin()[1] == pytest.approx(positive.least_margin()[1])
    assert negative.least_margin()[1] == pytest.approx(candidate().least_margin()[1] - 1.0)


@pytest.mark.parametrize("figures, worst", [({"tt": 3.5, "ss": 2.9}, ("tt", 3.5)), ({"tt": 2.9, "ss": 3.5}, ("ss", 3.5))])
def test_worst_in_both_orders(figures, worst):
    assert budget.worst(figures, "sigma_in") == worst


@pytest.mark.parametrize("nominal", [{"tt": -1.2, "ss": 0.3}, {"tt": 0.3, "ss": -1.2}])
def test_larger_offset_in_both_orders(nominal):
    assert inputs(nominal_mv=nominal).offset_mv == pytest.approx(1.2)


def test_no_sigma_fails():
    with pytest.raises(budget.BudgetError, match="no sigma_in"):
        budget.worst({}, "sigma_in")


def test_least_margin_in_both_orders_of_the_corners(monkeypatch):
    found = candidate().least_margin()
    monkeypatch.setattr(budget, "CLOSURE_CORNERS", tuple(reversed(budget.CLOSURE_CORNERS)))
    assert candidate().least_margin() == found


def test_largest_node_in_both_orders_of_the_corners(monkeypatch):
    found = candidate().largest_node_ff
    assert found == max(candidate().node_ff(where) for where in budget.CLOSURE_CORNERS)
    monkeypatch.setattr(budget, "CLOSURE_CORNERS", tuple(reversed(budget.CLOSURE_CORNERS)))
    assert candidate().largest_node_ff == found


@pytest.mark.parametrize("rated, cold", [(0.2, 0.5), (0.5, 0.2)])
def test_worst_switch_row_in_both_orders(rated, cold):
    values = {("reset_on_resistance", "tt"): rated, ("reset_on_resistance_cold", "ss temp=-40"): cold,
              ("reset_settling", "tt"): 9.0}
    assert max(budget.rows_of(values, budget.RON_ROWS)) == 0.5


def test_least_tile_that_closes():
    chosen = candidate(side=3.0, fingers=30, settle_ns=0.1)
    least = budget.least_unit_ff(chosen)
    scale = least / chosen.unit_ff(corner("tt"))
    assert scale < 1
    assert budget.Candidate(3.0, 30, chosen.inputs, chosen.excess_ff, scale * 1.001).meets()
    assert not budget.Candidate(3.0, 30, chosen.inputs, chosen.excess_ff, scale * 0.999).meets()


# ----------------------------------------------------------------------------
# Switch scaling and limits
# ----------------------------------------------------------------------------

def test_switch_scales_with_width():
    wide = candidate(fingers=40)
    assert wide.ron_kohm == pytest.approx(0.304)
    assert wide.switch_ff(corner("ss")) == pytest.approx(100.0)
    # 0.843 ns on 300 + 50 fF; half the resistance on the larger node
    assert wide.settle_ns == pytest.approx(0.843 / 2 * wide.largest_node_ff / 350)


@pytest.mark.parametrize("ron, fingers", [(1.0, 20), (1.0001, 22)])
def test_on_resistance_just_past_its_limit_takes_more_fingers(ron, fingers):
    given = inputs(ron_kohm=ron, settle_ns=0.1)
    assert budget.least_switch(2.0, given, budget.tile_excess_ff(given)).fingers == fingers


def test_settling_just_past_its_limit_takes_more_fingers():
    given = inputs(settle_ns=0.1)
    excess = budget.tile_excess_ff(given)
    node = budget.Candidate(2.0, 20, given, excess).largest_node_ff
    at_limit = 350 / node
    assert budget.least_switch(2.0, replace(given, settle_ns=at_limit), excess).fingers == 20
    assert budget.least_switch(2.0, replace(given, settle_ns=at_limit * 1.0001), excess).fingers == 22


def test_switch_that_never_settles_misses():
    given = inputs(settle_ns=50.0)
    found = budget.least_switch(2.0, given, budget.tile_excess_ff(given))
    assert found.fingers == budget.FINGER_COUNTS[-1] and not found.meets()


def test_tile_at_ss_off_the_kit_scaling_fails():
    with pytest.raises(budget.BudgetError, match="not trusted"):
        budget.tile_excess_ff(inputs(unit_ff={"tt": 13.13, "ss": 13.13}))


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def meeting(side, fingers):
    found = candidate(side, fingers, settle_ns=0.1, ron_kohm=0.1)
    assert found.meets()
    return found


@pytest.mark.parametrize("order", ["smallest first", "smallest last"])
def test_least_area_is_chosen_in_either_order(order):
    small, large = meeting(2.85, 20), meeting(3.2, 40)
    assert small.area_um2 < large.area_um2
    found = [small, large] if order == "smallest first" else [large, small]
    assert budget.choose(found) is small


def test_smaller_area_that_misses_is_not_chosen():
    missing = candidate(2.0, 20)
    assert not missing.meets()
    assert budget.choose([missing, meeting(3.2, 40)]).side == 3.2


def test_smaller_tile_wins_a_tie_of_area():
    first, second = meeting(2.85, 20), meeting(2.9, 20)
    assert first.area_um2 == second.area_um2
    assert budget.choose([second, first]) is first


def test_no_candidate_that_meets_fails():
    with pytest.raises(budget.BudgetError, match="no candidate meets"):
        budget.choose([candidate(2.0, 20)])


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_monte_carlo_table_gives_sigma_and_nominal_offset():
    assert budget.read_monte_carlo(CASE / "mc.csv") == ({"tt": 3.535, "ss": 2.945}, {"tt": -0.025, "ss": 0.05})


@pytest.mark.parametrize("line, message", [
    ("# tt: mean -0.07 mV, sigma_in 3.5x mV, hand figure 3.5 mV, limit 3.5 mV, nominal offset 0.1 mV", "reads '3.5x'"),
    ("# tt: mean -0.07 mV, sigma_in 3.5 mV, hand figure 3.5 mV, limit 3.5 mV, nominal offset 0.1x mV", "reads '0.1x'"),
    ("# tt: mean -0.07 mV, sigma_in 3.5 mV, hand figure 3.5 mV, limit 3.5 mV", "no nominal offset"),
    ("# tt: mean -0.07 mV, sigma_in 3.5 mV", "garbled sigma line"),
    ("corner,offset_mv", "no sigma_in line"),
])
def test_garbled_monte_carlo_table_fails(tmp_path, line, message):
    path = tmp_path / "mc.csv"
    path.write_text(line + "\n")
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_monte_carlo(path)


def test_missing_monte_carlo_table_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="run make mc"):
        budget.read_monte_carlo(tmp_path / "none.csv")


def test_input_capacitance_of_the_tail_on_state(tmp_path):
    summary = tmp_path / "udtally_tt.json"
    summary.write_text(json.dumps({"cells": {"sttl_sense_x1": {"input_capacitance_pf": {"E & E_B, PHI alone": 0.034}}}}))
    assert budget.read_input_capacitance(summary) == pytest.approx(34.0)
    summary.write_text(json.dumps({"cells": {"sttl_sense_x1": {"input_capacitance_pf": {"E & E_B": 0.048}}}}))
    with pytest.raises(budget.BudgetError, match="state E & E_B, PHI alone"):
        budget.read_input_capacitance(summary)
    summary.write_text(json.dumps({"cells": {"sttl_sense_x1": {"input_capacitance_pf": {"E & E_B, PHI alone": "3x"}}}}))
    with pytest.raises(budget.BudgetError, match="is no number"):
        budget.read_input_capacitance(summary)
    summary.write_text("{garbled")
    with pytest.raises(budget.BudgetError, match="garbled"):
        budget.read_input_capacitance(summary)
    with pytest.raises(budget.BudgetError, match="run make characterise"):
        budget.read_input_capacitance(tmp_path / "none.json")


def signoff_run(tmp_path):
    """A copy of the signoff output of the 2.4 um tile and the 36 um switch: figures, post logs and netlists."""
    run = tmp_path / "signoff"
    shutil.copytree(FIXTURES / "signoff_36um", run)
    return run / "spec" / "values.csv"


def read_case(values, tmp_path, monkeypatch, side=2.4, width=36.0):
    monkeypatch.setattr(budget.cw_unit, "MIM_SIDE", side)
    monkeypatch.setattr(budget.fn_reset, "SWITCH_WIDTH", width)
    deck = tmp_path / "fn_reset_dc.sp"
    deck.write_text("* fn_reset_dc\n.param cnode = 418f\n")
    return budget.read_inputs(values, CASE / "mc.csv", CASE / "udtally_tt.json", CASE / "udtally_ss.json", deck)


def test_inputs_of_a_signoff_run(tmp_path, monkeypatch):
    given = read_case(signoff_run(tmp_path), tmp_path, monkeypatch)
    assert given.unit_ff == {"tt": pytest.approx(18.6427), "ss": pytest.approx(20.378)}
    assert given.strip_ff == {"tt": pytest.approx(0.719), "ss": pytest.approx(0.7191)}
    assert given.input_ff == {"tt": pytest.approx(37.73387), "ss": pytest.approx(29.63009)}
    assert given.switch_ff == {"tt": pytest.approx(59.9064), "ss": pytest.approx(61.3824)}
    assert given.ron_kohm == pytest.approx(0.507218) and given.settle_ns == pytest.approx(0.958358)
    assert given.bench_node_ff == 418.0 and given.width == 36.0 and given.side == 2.4


def measured_inputs(folder, bench_node_ff):
    """Inputs of the switch and the tile from a signoff run of the fixtures."""
    measured = hand_check.Measured(FIXTURES / folder / "spec/values.csv")
    side, width = budget.simulated_sizes(FIXTURES / folder / "netlists")
    return inputs(side=side, fingers=round(width / 1.5),
                  unit_ff={corner: measured("unit_capacitance_low", corner) for corner in ("tt", "ss")},
                  switch_ff={corner: measured("fn_reset_dc.node_ff", corner) for corner in ("tt", "ss")},
                  ron_kohm=max(budget.rows_of(measured.values, budget.RON_ROWS)),
                  settle_ns=max(budget.rows_of(measured.values, budget.SETTLE_ROWS)),
                  bench_node_ff=bench_node_ff)


def test_switch_scaling_checked_at_a_second_width():
    # The 30 um switch on 300 fF, scaled to 36 um on the 418 fF of the later
    # run, against that run: the stated check of the scaling.
    before, after = measured_inputs("signoff_30um", 300.0), measured_inputs("signoff_36um", 418.0)
    assert (before.width, after.width) == (30.0, 36.0)
    scaled = budget.Candidate(before.side, 24, before, budget.tile_excess_ff(before))
    assert scaled.ron_kohm == pytest.approx(after.ron_kohm, rel=0.02)
    assert scaled.switch_ff(corner("ss")) == pytest.approx(after.switch_ff["ss"], rel=0.02)
    settle = budget.scaled_settle_ns(before, 36.0, 418.0 + scaled.switch_ff(corner("ss")))
    assert settle == pytest.approx(after.settle_ns, rel=0.02)


def test_tile_scaling_checked_at_a_second_side():
    # The 2.0 um tile scaled by the kit's model to 2.4 um, against the drawn
    # 2.4 um tile, whose taller strip adds a little wiring.
    before, after = measured_inputs("signoff_30um", 300.0), measured_inputs("signoff_36um", 418.0)
    scaled = budget.Candidate(2.4, 24, before, budget.tile_excess_ff(before))
    for name in ("tt", "ss"):
        assert scaled.unit_ff(corner(name)) == pytest.approx(after.unit_ff[name], rel=0.01)


def test_values_without_the_unit_row_fail(tmp_path, monkeypatch):
    values = signoff_run(tmp_path)
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if not line.startswith("unit_capacitance_low")))
    with pytest.raises(budget.BudgetError, match="no figure for unit_capacitance_low at tt"):
        read_case(values, tmp_path, monkeypatch)


@pytest.mark.parametrize("rows", [budget.RON_ROWS, budget.SETTLE_ROWS])
def test_values_without_the_switch_rows_fail(tmp_path, monkeypatch, rows):
    values = signoff_run(tmp_path)
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines()
                              if line.split(",")[0] not in rows))
    with pytest.raises(budget.BudgetError, match=f"no {rows[0]}"):
        read_case(values, tmp_path, monkeypatch)


def test_figures_of_other_sizes_than_drawn_fail(tmp_path, monkeypatch):
    with pytest.raises(budget.BudgetError, match="36 um switch, the generators draw 2.4 um and 30 um"):
        read_case(signoff_run(tmp_path), tmp_path, monkeypatch, width=30.0)
    with pytest.raises(budget.BudgetError, match="2.4 um MIM square"):
        read_case(signoff_run(tmp_path / "again"), tmp_path, monkeypatch, side=2.0)


def test_netlist_without_switch_fails(tmp_path):
    folder = tmp_path / "netlists"
    shutil.copytree(FIXTURES / "signoff_36um/netlists", folder)
    switch = folder / "fn_reset.spice"
    switch.write_text(switch.read_text().replace("R_B__", "RB__"))
    with pytest.raises(budget.BudgetError, match="no PMOS gated by R_B"):
        budget.simulated_sizes(folder)
    (folder / "cw_unit.spice").unlink()
    with pytest.raises(budget.BudgetError, match="no simulated netlist"):
        budget.simulated_sizes(folder)


def test_tile_of_two_sides_fails(tmp_path):
    folder = tmp_path / "netlists"
    shutil.copytree(FIXTURES / "signoff_36um/netlists", folder)
    tile = folder / "cw_unit.spice"
    tile.write_text(tile.read_text().replace("l=2.4u w=2.4u", "l=2.4u w=2.5u", 1))
    with pytest.raises(budget.BudgetError, match="not one square"):
        budget.simulated_sizes(folder)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def test_written_tables_read_back(tmp_path):
    chosen = candidate(side=2.5, fingers=24)
    closure = budget.write_closure(chosen, tmp_path / "budget.csv", ["# probe"])
    lines = closure.read_text().splitlines()
    assert lines[0].startswith("# sttl_sense_x1 decision budget") and lines[2] == "quantity,value,unit,source"
    rows = list(csv.reader(line for line in lines if not line.startswith("#")))
    assert {len(row) for row in rows} == {4}
    assert hand_check.budget_row(closure, "unit u at tt") == pytest.approx(chosen.unit_mv(corner("tt")), rel=1e-3)
    table = budget.write_candidates([candidate(2.0, 20), chosen], chosen, tmp_path / "candidates.csv", ["# probe"])
    rows = list(csv.DictReader(line for line in table.read_text().splitlines() if not line.startswith("#")))
    assert [row["verdict"] for row in rows] == ["misses", "chosen"]
    assert rows[1]["side_um"] == "2.5" and rows[1]["width_um"] == "36"


# ----------------------------------------------------------------------------
# Committed closure and the drawn cells
# ----------------------------------------------------------------------------

def test_committed_closure_is_the_drawn_tile_and_switch():
    table = ROOT / budget.CLOSURE_OUT
    assert hand_check.budget_row(table, "MIM square of the unit tile") == budget.cw_unit.MIM_SIDE
    assert hand_check.budget_row(table, "reset switch width") == budget.fn_reset.SWITCH_WIDTH
    assert hand_check.budget_row(table, "margin left over sigma_in at the limit") >= budget.SIGMAS


@pytest.mark.parametrize("deck", ["benches/fn_reset_dc.sp", "benches/t_bias_powerup.sp"])
def test_reset_benches_carry_the_node_of_the_closure(deck):
    table = ROOT / budget.CLOSURE_OUT
    node = hand_check.budget_row(table, "largest node capacitance") - hand_check.budget_row(
        table, "open switch on the node, ss")
    assert hand_check.deck_node_ff(ROOT / deck) == pytest.approx(node, rel=0.02)


def test_closure_corners_follow_the_limits():
    from udtally.characterise.corners import read_corners
    limits = read_corners()
    for where in budget.CLOSURE_CORNERS:
        assert where.vdd == limits[where.measured].vdd
    assert corner("ss").cap == limits["ss"].cap and corner("tt").cap == limits["tt"].cap
    assert corner("ss_mim_bcs").cap == "bcs"
