# ============================================================================
# test_sense_characterise.py   sense gate runs, searches and views
# ============================================================================

import re
import tomllib
from types import SimpleNamespace

import pytest

from conftest import ROOT
from udtally.characterise import corners, liberty, sense, simulate, verilog

PINS = {"PHI": ("INPUT", "SIGNAL"), "TH": ("INPUT", "SIGNAL"), "E": ("INPUT", "SIGNAL"), "E_B": ("INPUT", "SIGNAL"),
        "Q": ("OUTPUT", "SIGNAL"), "Q_B": ("OUTPUT", "SIGNAL"), "S": ("INOUT", "SIGNAL"), "T": ("INOUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}


def sense_plan(tmp_path, pins=PINS, corner="tt"):
    module = SimpleNamespace(PINS=pins, SENSE_GATE=True)
    netlist = ROOT / "cells" / "sttl_sense_x1.cdl"
    ports = simulate.subckt_ports(netlist, "sttl_sense_x1")
    return sense.SensePlan("sttl_sense_x1", corners.corner(corner), module, ports, netlist, (24.0, 5.04),
                           tmp_path / "runs", (0.02, 0.15), (2.0, 8.0))


def swap_values(falling_end, standing_end, standing_least, delay):
    return {"falling_end": falling_end, "standing_end": standing_end, "standing_least": standing_least, "delay": delay}


# ----------------------------------------------------------------------------
# Levels and waves
# ----------------------------------------------------------------------------

def test_input_levels_sit_a_half_swing_about_t():
    tt = corners.corner("tt")
    assert sense.input_volts(tt, 1) == pytest.approx(0.911)
    assert sense.input_volts(tt, 0) == pytest.approx(0.889)


def test_signoff_levels_and_legal_match_the_characteriser():
    config = tomllib.loads((ROOT / "signoff" / "udtally.toml").read_text())
    cell = next(entry for entry in config["cell"] if entry["name"] == "sttl_sense_x1")
    tt = corners.corner("tt")
    for pin in ("PHI", "TH"):
        low, high = (eval(text, {"vdd": tt.vdd}) for text in cell["levels"][pin])
        assert (low, high) == pytest.approx((sense.input_volts(tt, 0), sense.input_volts(tt, 1)))
    assert cell["legal"] == sense.LEGAL
    assert eval(cell["bias"]["T"], {"vdd": tt.vdd}) == pytest.approx(sense.HELD_SHARE * tt.vdd)
    assert cell["bias"]["S"] == "open"


def test_pwl_places_each_edge_about_its_middle():
    text = sense.pwl(1.2, [(1.0, 0.0, 0.06)])
    assert text == "0n 1.2 0.95n 1.2 1.05n 0"


def test_overlapping_edges_raise():
    with pytest.raises(sense.SenseError, match="overlaps"):
        sense.pwl(0.0, [(1.0, 1.2, 0.06), (1.05, 0.0, 0.06)])


def test_plan_needs_the_pins_of_a_sense_gate(tmp_path):
    pins = {name: kind for name, kind in PINS.items() if name != "E_B"} | {"EB": ("INPUT", "SIGNAL")}
    with pytest.raises(sense.SenseError, match="inputs PHI TH E E_B"):
        sense_plan(tmp_path, pins)


def test_s_is_left_open_and_t_held(tmp_path):
    plan = sense_plan(tmp_path)
    assert "S" not in plan.cell.held
    assert plan.cell.held["T"] == pytest.approx(0.9)
    run = plan.edge_run(1, 0.02, 2.0, "probe")
    assert not re.search(r"^vs ", run.deck, re.M)
    assert re.search(r"^vt t 0 0.9$", run.deck, re.M)


# ----------------------------------------------------------------------------
# Whether the gate stored its value
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values, stored", [
    (swap_values(0.05, 1.19, 1.0, 4e-10), True),
    (swap_values(0.13, 1.19, 1.0, 4e-10), False),        # falling output just past 10 % of the swing
    (swap_values(0.05, 1.07, 1.0, 4e-10), False),        # standing output just short of 90 %
    (swap_values(0.05, 1.19, 0.59, 4e-10), False),       # glitch just past half the swing
    (swap_values(0.05, 1.19, 0.61, 4e-10), True),
    (swap_values(0.05, 1.19, 1.0, None), False),         # the output never crossed
])
def test_stored_judges_level_and_glitch(tmp_path, values, stored):
    plan = sense_plan(tmp_path)
    assert plan.stored(SimpleNamespace(values=values))[0] is stored


# ----------------------------------------------------------------------------
# Setup and hold search
# ----------------------------------------------------------------------------

def stub_search(plan, monkeypatch, boundary, base_delay=0.4, push=lambda gap, boundary: 0.0):
    """The gate stores its value from boundary ns on, with a delay that grows by push near it."""
    def execute(run):
        gap = float(re.search(r"at (-?[\d.]+) ps", run.label).group(1)) / 1000
        good = gap >= boundary
        delay = (base_delay + push(gap, boundary)) * 1e-9
        run.values = swap_values(0.0 if good else 1.2, 1.2 if good else 0.0, 1.2, delay if good else None)
        return run

    monkeypatch.setattr(sense, "execute", execute)


@pytest.mark.parametrize("boundary", [0.1234, -0.0567])
def test_search_finds_the_boundary(tmp_path, monkeypatch, boundary):
    plan = sense_plan(tmp_path)
    stub_search(plan, monkeypatch, boundary)
    found = plan.search("setup", 1)
    step = (sense.SEARCH_SPAN_NS[1] - sense.SEARCH_SPAN_NS[0]) / 2 ** sense.SEARCH_STEPS
    assert boundary <= found <= boundary + 2 * step


def test_search_bounds_the_push_out(tmp_path, monkeypatch):
    # stored from 0 ns on, but pushed out past 10 % until 0.05 ns
    plan = sense_plan(tmp_path)
    stub_search(plan, monkeypatch, 0.0, push=lambda gap, boundary: 0.1 if gap < 0.05 else 0.0)
    assert plan.search("hold", 0) == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("push, found", [(0.101, 1.5), (0.099, None)])
def test_tail_search_bounds_the_push_out_at_ten_percent(tmp_path, monkeypatch, push, found):
    # stored at every lead, pushed out by push of its delay below 1.5 ns
    plan = sense_plan(tmp_path)
    stub_search(plan, monkeypatch, -1.0, push=lambda gap, boundary: 0.4 * push if gap < 1.5 else 0.0)
    step = (sense.TAIL_SPAN_NS[1] - sense.TAIL_SPAN_NS[0]) / 2 ** sense.SEARCH_STEPS
    if found is None:
        with pytest.raises(sense.SenseError, match="holds even at 0 ns"):
            plan.tail_search(1)
    else:
        assert found <= plan.tail_search(1) <= found + step


def test_tail_search_that_never_stores_fails(tmp_path, monkeypatch):
    plan = sense_plan(tmp_path)
    stub_search(plan, monkeypatch, 7.0)
    with pytest.raises(sense.SenseError, match="TAIL lead with PHI=0 fails even at 6 ns"):
        plan.tail_search(0)


def test_lead_run_raises_e_b_the_lead_before_e_falls(tmp_path):
    plan = sense_plan(tmp_path)
    run = plan.lead_run(1, 1.25, "probe")
    rise = re.search(r"^ve_b e_b 0 pwl\(0n 0 (\S+)n 0 (\S+)n 1\.2\)$", run.deck, re.M)
    fall = re.search(r"^ve e 0 pwl\(0n 1\.2 (\S+)n 1\.2 (\S+)n 0\)$", run.deck, re.M)
    assert rise and fall
    middle = lambda match: (float(match.group(1)) + float(match.group(2))) / 2
    assert middle(fall) - middle(rise) == pytest.approx(1.25, abs=1e-5)


def test_edge_runs_raise_e_b_at_the_tail_lead(tmp_path):
    plan = sense_plan(tmp_path)
    run = plan.edge_run(1, 0.15, 2.0, "probe")
    rise = re.search(r"^ve_b e_b 0 pwl\(0n 0 (\S+)n 0 (\S+)n 1\.2\)$", run.deck, re.M)
    fall = re.search(r"^ve e 0 pwl\(0n 1\.2 (\S+)n 1\.2 (\S+)n 0 ", run.deck, re.M)
    assert rise and fall
    middle = lambda match: (float(match.group(1)) + float(match.group(2))) / 2
    assert middle(fall) - middle(rise) == pytest.approx(sense.TAIL_LEAD_NS, abs=1e-5)


def test_search_that_never_stores_fails(tmp_path, monkeypatch):
    plan = sense_plan(tmp_path)
    stub_search(plan, monkeypatch, 1.0)
    with pytest.raises(sense.SenseError, match="fails even at"):
        plan.search("setup", 1)


def test_search_that_always_stores_fails(tmp_path, monkeypatch):
    plan = sense_plan(tmp_path)
    stub_search(plan, monkeypatch, -1.0)
    with pytest.raises(sense.SenseError, match="holds even at"):
        plan.search("hold", 1)


# ----------------------------------------------------------------------------
# Figures of an E edge
# ----------------------------------------------------------------------------

def edge_values(edge, falling_end=0.0, standing_end=1.2, least=1.15, delay=4e-10, slew=1e-10):
    values = {f"end_q_b_{edge}": falling_end, f"end_q_{edge}": standing_end, f"least_{edge}": least,
              f"delay_{edge}": delay, f"slew_{edge}": slew, f"charge_supply_{edge}": -2e-14,
              f"current_supply_{edge}": -1e-6}
    return values


def edge_run(plan, edge, **values):
    run = plan.edge_run(1, 0.02, 2.0, "probe")
    run.values = edge_values(edge, **values)
    return run


def test_edge_figures_of_a_decision(tmp_path):
    plan = sense_plan(tmp_path)
    delay, slew, energy = plan.edge_figures(edge_run(plan, "fall"), "fall")
    opens, closes = plan.edge_run(1, 0.02, 2.0, "probe").windows["fall"]
    assert (delay, slew) == pytest.approx((0.4, 0.1))
    assert energy == pytest.approx(1.2 * (2e-14 - 1e-6 * (closes - opens)) * 1e15)


@pytest.mark.parametrize("values, message", [
    ({"falling_end": 0.13}, "did not store"),
    ({"standing_end": 1.07}, "did not store"),
    ({"least": 0.59}, "past half"),
    ({"delay": -1e-12}, "must be positive"),
])
def test_wrong_decisions_raise(tmp_path, values, message):
    plan = sense_plan(tmp_path)
    with pytest.raises(sense.SenseError, match=message):
        plan.edge_figures(edge_run(plan, "fall", **values), "fall")


def test_precharge_needs_both_outputs_high(tmp_path):
    plan = sense_plan(tmp_path)
    with pytest.raises(sense.SenseError, match="not both high"):
        plan.edge_figures(edge_run(plan, "rise", falling_end=1.0, standing_end=1.2), "rise")


def test_failed_optional_measure_reads_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: measure  delay  trig(TARG) : out of interval\n"
                   " .meas tran delay trig v(e) val=0.6 fall=1 td=0.8n targ v(q_b) val=0.6 fall=1 td=0.8n failed!\n"
                   "falling_end = 0.01\n")
    values = simulate.read_log(log, ["delay", "falling_end"], "probe", optional=("delay",))
    assert values == {"delay": None, "falling_end": 0.01}
    with pytest.raises(simulate.SimulationError, match="measure delay failed"):
        simulate.read_log(log, ["delay", "falling_end"], "probe")


# ----------------------------------------------------------------------------
# Liberty and Verilog views
# ----------------------------------------------------------------------------

def sense_cell():
    table = [[0.1, 0.2], [0.3, 0.4]]
    arc = {"from": "E", "to": "Q", "sense": "positive_unate", "cell_rise": table, "cell_fall": table,
           "rise_transition": table, "fall_transition": table}
    return {"functions": dict(sense.FUNCTIONS), "area_um2": 120.0, "cell_leakage_nw": 1.0, "leakage_nw": {},
            "pins": {"PHI": ["INPUT", "SIGNAL"], "E": ["INPUT", "SIGNAL"], "E_B": ["INPUT", "SIGNAL"],
                     "Q": ["OUTPUT", "SIGNAL"]},
            "capacitance_pf": {}, "input_energy": [], "arcs": [arc],
            "constraints": [{"pin": "PHI", "related": "E", "type": "setup_falling", "rise_ns": 0.2, "fall_ns": 0.18},
                            {"pin": "PHI", "related": "E", "type": "hold_falling", "rise_ns": 0.05, "fall_ns": 0.07},
                            {"pin": "E_B", "related": "E", "type": "setup_falling", "rise_ns": 1.4, "fall_ns": None}],
            "statetable": {"inputs": sense.STATETABLE_INPUTS, "nodes": sense.STATETABLE_NODES,
                           "table": list(sense.STATETABLE)}}


def test_liberty_statetable_and_constraints_read_back():
    text = "\n".join(liberty.cell_lines("sttl_sense_x1", sense_cell(), {"slews_ns": [0.02, 0.15], "loads_pf": [0.002, 0.008]}))
    cell = liberty.read_text(f"library (probe) {{\n{text}\n}}").one("cell", "sttl_sense_x1")
    table = cell.one("statetable")
    assert table.names == ["E PHI TH", "IQ IQB"]
    assert [row.strip() for row in table.attributes["table"].replace("\\", "").split(",")] == list(sense.STATETABLE)
    kinds = {timing.attributes["timing_type"] for timing in cell.one("pin", "PHI").all("timing")}
    assert kinds == {"setup_falling", "hold_falling"}
    tail = cell.one("pin", "E_B").one("timing")
    assert tail.attributes["timing_type"] == "setup_falling"
    assert tail.all("rise_constraint") and not tail.all("fall_constraint")


def test_verilog_takes_the_larger_constraint_and_stores_on_e_falling():
    text = "\n".join(liberty.cell_lines("sttl_sense_x1", sense_cell(), {"slews_ns": [0.02, 0.15], "loads_pf": [0.002, 0.008]}))
    library = liberty.read_text(f"library (probe) {{\n{text}\n}}")
    found = verilog.constraints(library, "sttl_sense_x1")
    assert found == {("setup", "PHI"): 0.2, ("hold", "PHI"): 0.07, ("setup", "posedge E_B"): 1.4}
    lines = verilog.sense_lines({("E", "Q"): (0.1, 0.4)}, found)
    assert "    $setup(PHI, negedge E, 0.200);" in lines
    assert "    $setup(posedge E_B, negedge E, 1.400);" in lines
    assert "    $hold(negedge E, PHI, 0.070);" in lines
    assert "      stored   = PHI;" in lines
