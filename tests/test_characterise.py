# ============================================================================
# test_characterise.py   Liberty characteriser, Verilog writer, hand deck
# ============================================================================

import json
import re
import shutil
import subprocess
from types import SimpleNamespace

import pytest

from conftest import CASES, ROOT
from udtally.characterise import corners, liberty, logic, measure, simulate, verilog
from udtally.characterise.__main__ import main as characterise_main
from udtally.checks import hand_delay

RECORDED = CASES / "characterise"
FIXTURES = ROOT / "tests" / "fixtures" / "characterise"
EDGE_RUN = "Q.1.s1l1"


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# The recorded runs are of sttl_engen as drawn before the decided-state
# redesign, a NAND of Q and Q_B and an inverter; its netlist, LEF and
# functions stay here as the characteriser's test cell.
NAND_ENGEN = SimpleNamespace(
    PINS={"Q": ("INPUT", "SIGNAL"), "Q_B": ("INPUT", "SIGNAL"), "EO": ("OUTPUT", "SIGNAL"),
          "EO_B": ("OUTPUT", "SIGNAL"), "T": ("INOUT", "SIGNAL"), "VDD": ("INOUT", "POWER"),
          "VSS": ("INOUT", "GROUND")},
    FUNCTIONS={"EO_B": "!(Q & Q_B)", "EO": "(Q & Q_B)"})


@pytest.fixture(autouse=True)
def nand_engen(monkeypatch):
    cell = measure.import_cell
    monkeypatch.setattr(measure, "import_cell", lambda name: NAND_ENGEN if name == "sttl_engen" else cell(name))


def build_folder(tmp_path, cell="sttl_engen"):
    """A build folder holding the extracted netlist and the LEF of the cell."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True, exist_ok=True)
    (build / "lef").mkdir(exist_ok=True)
    shutil.copy(FIXTURES / f"{cell}.spice", build / "extracted")
    lef = FIXTURES / f"{cell}.lef"
    shutil.copy(lef if lef.is_file() else ROOT / "lef" / f"{cell}.lef", build / "lef")
    return build


def engen_plan(tmp_path, corner="tt"):
    plan = measure.Plan("sttl_engen", corners.corner(corner), build_folder(tmp_path), tmp_path / "runs")
    runs = {run.folder.name: run for run in plan.runs()}
    return plan, runs


def recorded_run(run, log="engen_q_edge.log", text=None):
    """The run as if ngspice had written the recorded log, or the given text, into its folder."""
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / "run.log").write_text(text if text is not None else (RECORDED / log).read_text())
    run.values = simulate.read_log(run.folder / "run.log", run.measures, run.label)
    return run


def recorded_summary(case="engen_tt.json"):
    return json.loads((RECORDED / case).read_text())


def tile_plan(tmp_path):
    plan = measure.plan_of("cw_unit", corners.corner("tt"), build_folder(tmp_path, "cw_unit"), tmp_path / "runs")
    runs = {run.folder.name: run for run in plan.runs()}
    return plan, runs


# ----------------------------------------------------------------------------
# Corners and deck header
# ----------------------------------------------------------------------------

def test_corner_header_follows_limits():
    text = corners.header(corners.corner("ss"))
    assert text.startswith("* run at ss, 1.08 V, 125 C, res wcs, cap wcs\n")
    for section in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs",
                    "cornerCAP.lib cap_wcs", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_ss"):
        assert section in text
    assert ".temp 125\n.param vdd=1.08\n" in text
    assert "cornerDIO.lib dio_tt" in corners.header(corners.corner("tt"))


def test_unknown_corner_fails():
    with pytest.raises(corners.CornerError, match="no corner 'nokit'"):
        corners.corner("nokit")


def test_unknown_corner_fails_on_the_command_line(capsys):
    assert characterise_main(["--corner", "nokit", "sttl_engen"]) == 1
    assert "no corner 'nokit'" in capsys.readouterr().err


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.CornerError, match="PDK_ROOT"):
        corners.header(corners.corner("tt"))


# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------

def test_arcs_of_engen():
    arcs = {arc.name: arc for arc in logic.find_arcs(["Q", "Q_B"], {"EO_B": "!(Q & Q_B)", "EO": "(Q & Q_B)"})}
    assert set(arcs) == {"Q->EO_B", "Q_B->EO_B", "Q->EO", "Q_B->EO"}
    assert arcs["Q->EO_B"].sense == "negative_unate" and arcs["Q->EO"].sense == "positive_unate"
    assert arcs["Q->EO_B"].sides == ((("Q_B", 1),),)


def test_arcs_of_exclusive_or_have_two_side_states():
    arc, _ = logic.find_arcs(["A", "B"], {"Y": "A ^ B"})
    assert arc.sense == "non_unate" and len(arc.sides) == 2


def test_quiet_sides_of_join3():
    sides = list(logic.quiet_sides("D1", ["D1", "D2", "D3"], {"J": "!(D1 & D2 & D3)"}))
    assert len(sides) == 3 and (("D2", 1), ("D3", 1)) not in sides


@pytest.mark.parametrize("text", ["!(A & B", "A & & B", "A $ B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse(text)


@pytest.mark.parametrize("delays, worst", [
    ({"B=0": 0.120, "B=1": 0.150}, "B=1"),
    ({"B=1": 0.150, "B=0": 0.120}, "B=1"),
    ({"B=0": 0.150, "B=1": 0.120}, "B=0"),
    ({"B=1": 0.120, "B=0": 0.150}, "B=0"),
    ({"00": 0.1, "01": 0.3, "10": 0.2}, "01"),
    ({"10": 0.2, "01": 0.3, "00": 0.1}, "01"),
])
def test_slowest_side_state_in_either_order(delays, worst):
    assert logic.slowest(delays) == worst


def test_worst_table_entry_takes_slowest_side_state(tmp_path):
    plan, runs = engen_plan(tmp_path)
    arc = plan.arcs[0]
    sides = ((("Q_B", 1),), (("Q_B", 0),))
    doubled = logic.Arc(arc.related, arc.output, arc.sense, sides)
    measured = {sides[0]: (80e-12, 40e-12), sides[1]: (95e-12, 55e-12)}
    for order in (sides, sides[::-1]):
        plan.edges = {(arc.related, side, 0, 0): side for side in order}

        def edge(side, edge, moves=("fall" if arc.sense == "negative_unate" else "rise")):
            delay, slew = measured[side]
            wanted = moves if edge == "rise" else {"rise": "fall", "fall": "rise"}[moves]
            return {"outputs": {arc.output: {"moves": wanted, "delay": delay, "slew": slew}}, "energy": 1e-15}

        plan.edge = edge
        delay, slew, _ = plan.worst(doubled, "fall" if arc.sense == "negative_unate" else "rise", 0, 0)
        assert (delay, slew) == pytest.approx((0.095, 0.055))


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_recorded_edge_run_gives_figures(tmp_path):
    plan, runs = engen_plan(tmp_path)
    run = recorded_run(runs[EDGE_RUN])
    rise = plan.edge(run, "rise")
    assert rise["outputs"]["EO_B"] == {"moves": "fall", "delay": pytest.approx(83.720e-12), "slew": pytest.approx(64.781e-12)}
    assert rise["outputs"]["EO"]["moves"] == "rise"
    assert rise["charge"] / 1.2 == pytest.approx(3.82e-15, rel=0.01)
    assert plan.edge(run, "fall")["outputs"]["EO_B"]["moves"] == "rise"


def test_negative_delay_fails(tmp_path):
    plan, runs = engen_plan(tmp_path)
    text = (RECORDED / "engen_q_edge.log").read_text().replace("delay_eo_b_rise     =  8.372013e-11",
                                                               "delay_eo_b_rise     =  -8.372013e-11")
    run = recorded_run(runs[EDGE_RUN], text=text)
    with pytest.raises(measure.CharacteriseError, match=r"Q->EO_B delay is -83.72 ps, not positive"):
        plan.edge(run, "rise")


def test_missing_delay_fails(tmp_path):
    _, runs = engen_plan(tmp_path)
    text = re.sub(r"(?m)^delay_eo_b_fall .*\n", "", (RECORDED / "engen_q_edge.log").read_text())
    with pytest.raises(simulate.SimulationError, match=rf"Q->EO, Q->EO_B with Q_B=1, .*no value of delay_eo_b_fall in .*{EDGE_RUN}"):
        recorded_run(runs[EDGE_RUN], text=text)


def test_failed_measure_fails(tmp_path):
    _, runs = engen_plan(tmp_path)
    text = re.sub(r"(?m)^delay_eo_rise .*$", ".meas tran delay_eo_rise trig v(q) val=0.6 rise=1 failed!",
                  (RECORDED / "engen_q_edge.log").read_text())
    with pytest.raises(simulate.SimulationError, match="measure delay_eo_rise failed"):
        recorded_run(runs[EDGE_RUN], text=text)


@pytest.mark.parametrize("old, new, message", [
    ("slew_eo_rise        =  4.616916e-11", "slew_eo_rise        =  4.61x6916e-11", "slew_eo_rise reads '4.61x6916e-11'"),
    ("end_eo_rise         =  1.200000e+00", "end_eo_rise         =  nan", "end_eo_rise is nan"),
    ("No. of Data Rows", "Error: no such vector q", "ngspice reports"),
])
def test_garbled_output_fails(tmp_path, old, new, message):
    _, runs = engen_plan(tmp_path)
    text = (RECORDED / "engen_q_edge.log").read_text()
    assert old in text
    with pytest.raises(simulate.SimulationError, match=message):
        recorded_run(runs[EDGE_RUN], text=text.replace(old, new))


def test_missing_output_fails(tmp_path):
    _, runs = engen_plan(tmp_path)
    run = runs[EDGE_RUN]
    with pytest.raises(simulate.SimulationError, match=rf"Q->EO, Q->EO_B with Q_B=1, .*: no ngspice output .*{EDGE_RUN}/run.log"):
        simulate.read_log(run.folder / "run.log", run.measures, run.label)


def test_output_at_wrong_level_fails(tmp_path):
    plan, runs = engen_plan(tmp_path)
    text = (RECORDED / "engen_q_edge.log").read_text().replace("end_eo_b_fall       =  1.199978e+00",
                                                               "end_eo_b_fall       =  0.6")
    run = recorded_run(runs[EDGE_RUN], text=text)
    with pytest.raises(measure.CharacteriseError, match="EO_B ends at 0.6 V, not 1.2 V"):
        plan.edge(run, "fall")


def test_missing_netlist_fails(tmp_path):
    build = build_folder(tmp_path)
    (build / "extracted" / "sttl_engen.spice").unlink()
    with pytest.raises(measure.CharacteriseError, match="no extracted netlist of sttl_engen"):
        measure.Plan("sttl_engen", corners.corner("tt"), build, tmp_path / "runs")


def test_missing_lef_fails(tmp_path):
    build = build_folder(tmp_path)
    (build / "lef" / "sttl_engen.lef").unlink()
    with pytest.raises(measure.CharacteriseError, match="no LEF of sttl_engen"):
        measure.Plan("sttl_engen", corners.corner("tt"), build, tmp_path / "runs")


def test_netlist_with_other_ports_fails(tmp_path):
    build = build_folder(tmp_path)
    netlist = build / "extracted" / "sttl_engen.spice"
    netlist.write_text(netlist.read_text().replace(".subckt sttl_engen Q Q_B EO EO_B T", ".subckt sttl_engen Q Q_B EO EO_B"))
    with pytest.raises(measure.CharacteriseError, match="are not the pins of sttl_engen"):
        measure.Plan("sttl_engen", corners.corner("tt"), build, tmp_path / "runs")


def test_recorded_leakage(tmp_path):
    plan, runs = engen_plan(tmp_path)
    recorded_run(runs["leakage"], log="engen_leakage.log")
    levels = [levels for levels in plan.states]
    assert levels[3] == {"Q": 1, "Q_B": 1}
    values = runs["leakage"].values
    assert values["leakage_3"] == pytest.approx(193.71e-12, rel=1e-4)


def test_one_edge_run_in_ngspice(tmp_path):
    plan, runs = engen_plan(tmp_path)
    run = simulate.execute(runs[EDGE_RUN])
    recorded = simulate.read_log(RECORDED / "engen_q_edge.log", run.measures, "recorded")
    assert run.values["delay_eo_b_rise"] == pytest.approx(recorded["delay_eo_b_rise"], rel=1e-3)
    assert (run.folder / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_t_is_held_at_the_bias(tmp_path):
    _, runs = engen_plan(tmp_path)
    assert "\nvt t 0 0.9\n" in runs[EDGE_RUN].deck
    assert "\nvs0_t s0_t 0 0.9\n" in runs["leakage"].deck
    assert "\nvt t 0 pwl(" in runs["T.passive"].deck


# ----------------------------------------------------------------------------
# Cells without logic
# ----------------------------------------------------------------------------

def test_legal_states_keep_pairs_complementary():
    assert measure.legal_states(["R", "R_B"]) == [{"R": 0, "R_B": 1}, {"R": 1, "R_B": 0}]
    assert measure.legal_states(["P"]) == [{"P": 0}, {"P": 1}]
    assert measure.complement("R_B", ["R", "R_B"]) == "R" and measure.complement("P", ["P"]) is None


def test_tile_runs_hold_n_and_t_at_the_bias(tmp_path):
    plan, runs = tile_plan(tmp_path)
    assert isinstance(plan, measure.AnalogPlan) and plan.arcs == []
    assert set(runs) == {"P.ramp", "N.ramp", "T.ramp", "leakage"}
    deck = runs["P.ramp"].deck
    assert "\nvn n 0 0.9\n" in deck and "\nvt t 0 0.9\n" in deck and "\nvp p 0 pwl(" in deck
    assert "\nvp p 0 0\n" in runs["N.ramp"].deck
    assert "let leakage_1 = -(1.2 * i(vs1_vdd) + 1.2 * i(vs1_p) + 0.9 * i(vs1_n) + 0.9 * i(vs1_t))" in runs["leakage"].deck


def test_recorded_tile_ramp_gives_charge_over_swing(tmp_path):
    plan, runs = tile_plan(tmp_path)
    run = recorded_run(runs["P.ramp"], log="cw_unit_p_ramp.log")
    span = run.timing["rise"]["closes"] - run.timing["rise"]["opens"]
    rise, fall = plan.capacitance(run)
    assert rise == pytest.approx((1.70204e-14 - 1.843144e-18 * span) / 1.2 * 1e12, rel=1e-6)
    assert rise == pytest.approx(0.0141837, rel=1e-5) and fall == pytest.approx(0.0141835, rel=1e-5)


def test_recorded_tile_leakage(tmp_path):
    _, runs = tile_plan(tmp_path)
    recorded_run(runs["leakage"], log="cw_unit_leakage.log")
    assert runs["leakage"].values == {"leakage_0": 0.0, "leakage_1": 0.0}


@pytest.mark.parametrize("old, new, message", [
    ("charge_p_rise       =   -1.70204e-14", "charge_p_rise       =   -1.70x204e-14", "charge_p_rise reads '-1.70x204e-14'"),
    ("current_p_fall      =  -7.589415e-19", "current_p_fall      =  inf", "current_p_fall is inf"),
    ("charge_p_fall       =   1.70202e-14 ", "", "no value of charge_p_fall"),
    ("No. of Data Rows", "Error: no such vector p", "ngspice reports"),
])
def test_garbled_tile_ramp_fails(tmp_path, old, new, message):
    _, runs = tile_plan(tmp_path)
    text = (RECORDED / "cw_unit_p_ramp.log").read_text()
    assert old in text
    with pytest.raises(simulate.SimulationError, match=rf"cw_unit at tt, P ramp with N=0.9 V, T=0.9 V, .*{message}"):
        recorded_run(runs["P.ramp"], text=text.replace(old, new))


def test_missing_tile_ramp_output_fails(tmp_path):
    _, runs = tile_plan(tmp_path)
    run = runs["P.ramp"]
    with pytest.raises(simulate.SimulationError, match=r"cw_unit at tt, P ramp .*: no ngspice output .*P\.ramp/run\.log"):
        simulate.read_log(run.folder / "run.log", run.measures, run.label)


def test_logic_cell_is_no_analog_cell(tmp_path):
    with pytest.raises(measure.CharacteriseError, match="sttl_engen states FUNCTIONS"):
        measure.AnalogPlan("sttl_engen", corners.corner("tt"), build_folder(tmp_path), tmp_path / "runs")


def test_liberty_of_cells_without_logic():
    data = recorded_summary("analog_tt.json")
    text = liberty.library_text(data)
    library = liberty.read_text(text)
    for name, inputs, states in (("cw_unit", {"P"}, {"!P", "P"}), ("fn_reset", {"R", "R_B"}, {"!R & R_B", "R & !R_B"})):
        cell = library.one("cell", name)
        stated = data["cells"][name]
        assert cell.attributes["dont_use"] == "true" and cell.attributes["dont_touch"] == "true"
        assert float(cell.attributes["area"]) == pytest.approx(stated["area_um2"])
        assert {pin.names[0] for pin in cell.all("pg_pin")} == {"VDD", "VSS"}
        pins = {pin.names[0]: pin for pin in cell.all("pin")}
        assert set(pins) == inputs | {"N", "T"}
        for pin_name, pin in pins.items():
            assert pin.attributes["direction"] == ("input" if pin_name in inputs else "inout")
            assert float(pin.attributes["capacitance"]) == pytest.approx(stated["capacitance_pf"][pin_name] * 1000, rel=1e-5)
            assert not pin.all("timing") and not pin.all("internal_power") and "function" not in pin.attributes
        leakages = {group.attributes["when"]: float(group.attributes["value"]) for group in cell.all("leakage_power")}
        assert set(leakages) == states
        assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(sum(leakages.values()) / 2, rel=1e-5)
    assert not re.search(r"\btiming\s*\(|\bfunction\s*:", text)
    assert "/* cw_unit is analog" in text


def test_summary_of_cells_without_logic():
    cell = recorded_summary("analog_tt.json")["cells"]["fn_reset"]
    assert cell["functions"] == {} and "arcs" not in cell
    assert set(cell["capacitance_pf"]) == {"R", "R_B", "N", "T"} and cell["held_v"] == {"N": 0.9, "T": 0.9}
    assert set(cell["leakage_nw"]) == {"!R & R_B", "R & !R_B"}


# ----------------------------------------------------------------------------
# Liberty and summary
# ----------------------------------------------------------------------------

def test_liberty_of_recorded_case_has_expected_groups():
    data = recorded_summary()
    library = liberty.read_text(liberty.library_text(data))
    assert library.names == ["udtally_tt"]
    assert library.attributes["nom_voltage"] == "1.2" and library.attributes["nom_temperature"] == "27"
    assert library.attributes["time_unit"] == "1ns" and library.attributes["leakage_power_unit"] == "1pW"
    assert library.attributes["capacitive_load_unit"] == [["1", "ff"]]
    assert library.attributes["voltage_map"] == [["VDD", "1.2"], ["VSS", "0"]]
    assert library.one("operating_conditions").attributes["voltage"] == "1.2"
    assert liberty.index_of(library, liberty.DELAY_TEMPLATE, 1) == data["slews_ns"]
    assert liberty.index_of(library, liberty.DELAY_TEMPLATE, 2) == liberty.femtofarads(data["loads_pf"])

    cell = library.one("cell", "sttl_engen")
    assert float(cell.attributes["area"]) == pytest.approx(4.32 * 5.04)
    assert len(cell.all("leakage_power")) == 4
    assert float(cell.attributes["cell_leakage_power"]) > 0
    assert {pin.names[0] for pin in cell.all("pg_pin")} == {"VDD", "VSS"}
    pins = {pin.names[0]: pin for pin in cell.all("pin")}
    assert set(pins) == {"Q", "Q_B", "EO", "EO_B", "T"}
    for name in ("Q", "Q_B"):
        assert pins[name].attributes["direction"] == "input"
        assert float(pins[name].attributes["capacitance"]) > 1
        assert len(pins[name].all("internal_power")) == 1
    assert pins["T"].attributes["direction"] == "inout"
    assert pins["EO_B"].attributes["function"] == "!(Q & Q_B)"
    for name, sense in (("EO", "positive_unate"), ("EO_B", "negative_unate")):
        timings = pins[name].all("timing")
        assert sorted(timing.attributes["related_pin"] for timing in timings) == ["Q", "Q_B"]
        for timing in timings:
            assert timing.attributes["timing_sense"] == sense
            for kind in liberty.TABLES:
                rows = liberty.values_of(timing.one(kind))
                assert len(rows) == len(data["slews_ns"]) and all(len(row) == len(data["loads_pf"]) for row in rows)
        powers = pins[name].all("internal_power")
        assert len(powers) == 2 and all(power.all("rise_power") and power.all("fall_power") for power in powers)


def test_liberty_tables_hold_the_summary():
    data = recorded_summary()
    library = liberty.read_text(liberty.library_text(data))
    pin = library.one("cell", "sttl_engen").one("pin", "EO_B")
    timing = next(timing for timing in pin.all("timing") if timing.attributes["related_pin"] == "Q")
    arc = next(arc for arc in data["cells"]["sttl_engen"]["arcs"] if (arc["from"], arc["to"]) == ("Q", "EO_B"))
    for written, stated in zip(liberty.values_of(timing.one("cell_fall")), arc["cell_fall"]):
        assert written == pytest.approx(stated, rel=1e-5)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "broken.lib"
    path.write_text("library (x) { cell (a) { area : 1 ; ")
    with pytest.raises(liberty.LibertyError, match="broken.lib"):
        liberty.read_library(path)


def yosys_read(path):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH"
    result = subprocess.run([yosys, "-q", "-p", f'read_liberty -lib "{path}"'], capture_output=True, text=True,
                            timeout=60)
    output = result.stdout + result.stderr
    return result.returncode == 0 and "ERROR" not in output, output


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_yosys_reads_committed_liberty(corner):
    clean, output = yosys_read(ROOT / "lib" / f"udtally_{corner}.lib")
    assert clean, output


def test_yosys_read_of_truncated_liberty_fails(tmp_path):
    text = (ROOT / "lib" / "udtally_tt.lib").read_text()
    path = tmp_path / "udtally_tt.lib"
    path.write_text(text[:len(text) // 2])
    clean, output = yosys_read(path)
    assert not clean and "ERROR" in output


def test_yosys_read_of_missing_liberty_fails(tmp_path):
    clean, _ = yosys_read(tmp_path / "absent.lib")
    assert not clean


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def test_specify_delays_come_from_the_tt_table(tmp_path):
    data = recorded_summary()
    library_path = liberty.write_library(data, tmp_path / "udtally_tt.lib")
    text = verilog.module_text("sttl_engen", library_path, liberty.read_library(library_path))
    i, j = measure.MIDDLE_POINT
    paths = {(related, output): (float(rise), float(fall)) for related, output, rise, fall in
             re.findall(r"\((\w+) => (\w+)\)\s*= \(([\d.]+), ([\d.]+)\);", text)}
    assert len(paths) == 4
    for arc in data["cells"]["sttl_engen"]["arcs"]:
        rise, fall = paths[arc["from"], arc["to"]]
        assert rise == pytest.approx(arc["cell_rise"][i][j], abs=5e-4)
        assert fall == pytest.approx(arc["cell_fall"][i][j], abs=5e-4)
    assert "slew 0.15 ns and load 8 fF" in text
    assert "assign EO_B = ~(Q & Q_B);" in text and "inout  T;" in text


def test_specify_delay_follows_a_changed_table(tmp_path):
    data = recorded_summary()
    i, j = measure.MIDDLE_POINT
    arc = next(arc for arc in data["cells"]["sttl_engen"]["arcs"] if (arc["from"], arc["to"]) == ("Q", "EO"))
    arc["cell_rise"][i][j] = 0.4321
    library_path = liberty.write_library(data, tmp_path / "udtally_tt.lib")
    text = verilog.module_text("sttl_engen", library_path, liberty.read_library(library_path))
    assert re.search(r"\(Q => EO\)\s*= \(0\.432, ", text)


# ----------------------------------------------------------------------------
# Hand-written delay deck
# ----------------------------------------------------------------------------

def hand_figures(tmp_path, scale=1.0, kind="cell_fall"):
    """The recorded hand run and the table of the redrawn sttl_engen, as characterised at tt."""
    data = recorded_summary("engen_xor_tt.json")
    library = liberty.read_library(liberty.write_library(data, tmp_path / "udtally_tt.lib"))
    params = hand_delay.deck_params(ROOT / hand_delay.DECK)
    table_ns = hand_delay.table_entry(library, "sttl_engen", hand_delay.OUTPUT, hand_delay.RELATED, kind,
                                      params["slew"] * 1e9, params["load"] * 1e15)
    hand_ps = simulate.read_log(RECORDED / "hand_delay.log", [hand_delay.FIGURE], "hand")[hand_delay.FIGURE]
    return hand_ps, 1e3 * table_ns * scale


def test_hand_deck_sits_on_a_grid_point():
    params = hand_delay.deck_params(ROOT / hand_delay.DECK)
    assert any(params["slew"] * 1e9 == pytest.approx(slew) for slew in measure.SLEWS_NS)
    assert any(params["load"] * 1e15 == pytest.approx(load) for load in measure.LOADS_FF)


def test_summary_keeps_the_datasheet_layout():
    data = recorded_summary()
    cell = data["cells"]["sttl_engen"]
    assert data["loads_pf"] == [0.002, 0.008, 0.03]
    assert set(cell["capacitance_pf"]) == {"Q", "Q_B", "T"}
    assert set(cell["leakage_nw"]) == {"!Q & !Q_B", "!Q & Q_B", "Q & !Q_B", "Q & Q_B"}
    assert {(arc["from"], arc["to"]) for arc in cell["arcs"]} == {("Q", "EO_B"), ("Q_B", "EO_B"), ("Q", "EO"), ("Q_B", "EO")}


def test_hand_deck_agrees_with_recorded_liberty(tmp_path):
    agree, error = hand_delay.judge(*hand_figures(tmp_path))
    assert agree and abs(error) < 0.01


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_hand_deck_catches_a_factor_of_two(tmp_path, scale):
    agree, _ = hand_delay.judge(*hand_figures(tmp_path, scale=scale))
    assert not agree


def test_hand_deck_catches_a_swapped_edge(tmp_path):
    agree, _ = hand_delay.judge(*hand_figures(tmp_path, kind="cell_rise"))
    assert not agree


def test_hand_deck_off_the_grid_fails(tmp_path):
    library = liberty.read_library(liberty.write_library(recorded_summary(), tmp_path / "udtally_tt.lib"))
    with pytest.raises(hand_delay.HandDelayError, match="no grid point"):
        hand_delay.table_entry(library, "sttl_engen", "EO_B", "Q", "cell_fall", 0.1, 8.0)
