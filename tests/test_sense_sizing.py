# ============================================================================
# test_sense_sizing.py   sizing bench of sttl_sense_x1 and its scripts
# ============================================================================

import csv
import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, copy_case, set_figures

from udtally.characterise import sense
from udtally.characterise.corners import corner
from udtally.studies import sense_sizing, sense_sizing_check, sense_sizing_report, sense_sizing_sweep

sys.path.insert(0, str(ROOT / "benches"))
import post  # noqa: E402

RUN = CASES / "sense_sizing" / "run"


def copy_run(tmp_path, name="run"):
    return copy_case(RUN, tmp_path, name)


def set_values(folder, **values):
    set_figures(folder / sense_sizing.POINTS_FILE, **values)


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def test_figures_of_the_slow_cold_run():
    figures = sense_sizing.figures(RUN)
    assert len(figures) == 25 * len(sense_sizing.FIGURES)
    assert figures["phi22_cm600_decision_ps"] == pytest.approx(1954.61 - 1525)
    assert figures["phi22_cm600_margin_mv"] == pytest.approx(539.996 - 251.163)
    assert figures["phi22_cm600_dip_mv"] == pytest.approx(1080 - 1072.57)
    assert figures["phi22_cm600_lead_ua"] == pytest.approx(43.411)
    assert figures["phi22_cm600_resolved_ua"] == pytest.approx(121.255)
    assert figures["phi22_cm600_phi_fc"] == pytest.approx(4.89326)
    assert figures["phi22_cm600_th_fc"] == pytest.approx(4.24095)
    assert figures["th22_cm600_margin_mv"] == pytest.approx(539.999 - 251.192)
    assert figures["th22_cm600_dip_mv"] == pytest.approx(1080 - 1072.57)


def test_wrong_decision_gives_negative_margin(tmp_path):
    folder = copy_run(tmp_path)
    set_values(folder, phi22_cm600_a_mv=251.163, phi22_cm600_b_mv=539.996,
               phi22_cm600_q_least_mv=0.001, phi22_cm600_q_b_least_mv=1072.57)
    figures = sense_sizing.figures(folder)
    assert figures["phi22_cm600_margin_mv"] == pytest.approx(-288.833)
    assert figures["phi22_cm600_dip_mv"] == pytest.approx(1079.999)


@pytest.mark.parametrize("point, side", [("phi22_cm800", "phi"), ("th22_cm800", "th")])
@pytest.mark.parametrize("a, b", [(540.0, 400.0), (400.0, 540.0)])
def test_margin_in_both_orders(tmp_path, point, side, a, b):
    folder = copy_run(tmp_path)
    set_values(folder, **{f"{point}_a_mv": a, f"{point}_b_mv": b})
    expected = a - b if side == "phi" else b - a
    assert sense_sizing.figures(folder)[f"{point}_margin_mv"] == pytest.approx(expected)


@pytest.mark.parametrize("point, holding", [("phi22_cm800", "q"), ("th22_cm800", "q_b")])
@pytest.mark.parametrize("q, q_b", [(1000.0, 900.0), (900.0, 1000.0)])
def test_dip_of_the_holding_output_in_both_orders(tmp_path, point, holding, q, q_b):
    folder = copy_run(tmp_path)
    set_values(folder, **{f"{point}_q_least_mv": q, f"{point}_q_b_least_mv": q_b})
    least = q if holding == "q" else q_b
    assert sense_sizing.figures(folder)[f"{point}_dip_mv"] == pytest.approx(1080 - least)


@pytest.mark.parametrize("leading, good", [(541.99, True), (542.01, False), (538.01, True), (537.99, False)])
def test_leading_node_off_half_supply(tmp_path, leading, good):
    folder = copy_run(tmp_path)
    set_values(folder, phi22_cm900_a_mv=leading)
    if good:
        assert sense_sizing.figures(folder)["phi22_cm900_margin_mv"] > 0
    else:
        with pytest.raises(post.BenchError, match="phi22_cm900: the leading node reads"):
            sense_sizing.figures(folder)


@pytest.mark.parametrize("fall_ps, good", [(3999.99, True), (4000.0, False)])
def test_output_falls_before_the_resolved_window(tmp_path, fall_ps, good):
    folder = copy_run(tmp_path)
    set_values(folder, phi5_cm600_output_fall_ps=fall_ps)
    if good:
        assert sense_sizing.figures(folder)["phi5_cm600_decision_ps"] == pytest.approx(fall_ps - 1525)
    else:
        with pytest.raises(post.BenchError, match="phi5_cm600: no output had fallen"):
            sense_sizing.figures(folder)


@pytest.mark.parametrize("fall_ps, good", [(1525.01, True), (1525.0, False)])
def test_output_falls_after_e(tmp_path, fall_ps, good):
    folder = copy_run(tmp_path)
    set_values(folder, phi50_cm700_output_fall_ps=fall_ps)
    if good:
        assert sense_sizing.figures(folder)["phi50_cm700_decision_ps"] == pytest.approx(0.01)
    else:
        with pytest.raises(post.BenchError, match="before E"):
            sense_sizing.figures(folder)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(post.BenchError, match="no such file"):
        sense_sizing.figures(tmp_path)


@pytest.mark.parametrize("line, replacement, message", [
    ("phi22_cm600_b_mv = 251.163\n", "", "no line for phi22_cm600_b_mv"),
    ("resolved_from_ps = 4000\n", "", "no line for resolved_from_ps"),
    ("phi22_cm600_b_mv = 251.163", "phi22_cm600_b_mv = 251.1x63", "no number"),
    ("phi22_cm600_b_mv = 251.163", "phi22_cm600_b_mv = ", "garbled line"),
    ("phi22_cm600_b_mv = 251.163", "phi22_cm600_b_mv = nan", "not finite"),
    ("phi22_cm600_b_mv = 251.163", "phi22_cm600_b_mv = 251.163\nphi22_cm600_b_mv = 251.2", "given twice"),
])
def test_missing_or_garbled_point_fails(tmp_path, line, replacement, message):
    folder = copy_run(tmp_path)
    path = folder / sense_sizing.POINTS_FILE
    text = path.read_text()
    assert line in text
    path.write_text(text.replace(line, replacement))
    with pytest.raises(post.BenchError, match=message):
        sense_sizing.figures(folder)


def test_main_prints_point_names(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(RUN))
    assert post.main(sense_sizing.figures) == 0
    assert "phi22_cm600_margin_mv = 288.833" in capsys.readouterr().out


def test_main_with_broken_run_fails(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(sense_sizing.figures) == 1
    assert "no such file" in capsys.readouterr().err


def test_script_reaches_udtally_without_a_python_path(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "sense_sizing.py")], cwd=tmp_path,
                          env={**environment, "SIGNOFF_DIR": str(RUN)}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "phi22_cm600_margin_mv = 288.833" in done.stdout.splitlines()


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def corner_runs(tmp_path, headers):
    folders = []
    for name, first in headers.items():
        folder = copy_run(tmp_path, name)
        (folder / "run.sp").write_text(first + "\n")
        folders.append(folder)
    return folders


HEADERS = {
    "ss_temp_-40.0": "* run at ss, 1.08 V, -40 C, res wcs, cap wcs",
    "tt":            "* run at tt, 1.2 V, 27 C",
    "ss":            "* run at ss, 1.08 V, 125 C, res wcs, cap wcs",
    "tt_temp_-40.0": "* run at tt, 1.2 V, -40 C",
}


def test_run_conditions():
    assert sense_sizing_report.run_conditions(RUN) == ("ss", 1.08, -40.0)


def test_run_without_deck_or_corner_fails(tmp_path):
    with pytest.raises(sense_sizing_report.ReportError, match="no deck"):
        sense_sizing_report.run_conditions(tmp_path)
    (tmp_path / "run.sp").write_text("* sense_sizing\n")
    with pytest.raises(sense_sizing_report.ReportError, match="names no corner"):
        sense_sizing_report.run_conditions(tmp_path)


def test_rows_in_case_order(tmp_path):
    table = sense_sizing_report.rows(corner_runs(tmp_path, HEADERS))
    assert len(table) == 4 * 25
    cases = [(row["process"], float(row["temp_c"])) for row in table[::25]]
    assert cases == sense_sizing_report.CASES
    assert table[0]["corner"] == "tt" and table[0]["point"] == "phi5_cm600"


@pytest.mark.parametrize("change", ["missing", "repeated"])
def test_rows_need_the_four_cases(tmp_path, change):
    headers = dict(HEADERS)
    if change == "missing":
        del headers["tt_temp_-40.0"]
    else:
        headers["tt_temp_-40.0"] = HEADERS["tt"]
    with pytest.raises(sense_sizing_report.ReportError, match="runs cover"):
        sense_sizing_report.rows(corner_runs(tmp_path, headers))


def test_rows_fail_on_a_broken_run(tmp_path):
    folders = corner_runs(tmp_path, HEADERS)
    (folders[2] / sense_sizing.POINTS_FILE).unlink()
    with pytest.raises(sense_sizing_report.ReportError, match="ss: .*no such file"):
        sense_sizing_report.rows(folders)


@pytest.mark.parametrize("netlist, names, message", [
    ("schematic", ["sttl_sense_x1.schematic.spice"], None),
    ("extracted", ["sttl_sense_x1.extracted.spice"], None),
    ("extracted", ["sttl_sense_x1.schematic.spice"], "asked for the extracted netlist"),
    ("schematic", ["sttl_sense_x1.extracted.spice"], "asked for the schematic netlist"),
    ("schematic", [], "no netlist of sttl_sense_x1"),
])
def test_netlist_of_the_run(tmp_path, netlist, names, message):
    (tmp_path / "netlists").mkdir()
    for name in names:
        (tmp_path / "netlists" / name).write_text("")
    if message is None:
        sense_sizing_report.check_netlist(tmp_path, netlist)
    else:
        with pytest.raises(sense_sizing_report.ReportError, match=message):
            sense_sizing_report.check_netlist(tmp_path, netlist)


def test_extracted_run_needs_the_extraction(tmp_path):
    with pytest.raises(sense_sizing_report.ReportError, match="no extracted netlist"):
        sense_sizing_report.run_corners("extracted", 1, root=tmp_path)


def test_table_names_its_generator_commit_and_netlist(tmp_path):
    table = sense_sizing_report.rows(corner_runs(tmp_path, HEADERS))
    path = tmp_path / "sizing.csv"
    sense_sizing_report.write_table(path, table, "abc1234", "schematic", 2)
    lines = path.read_text().splitlines()
    assert "python3 -m udtally.studies.sense_sizing_report" in lines[0]
    assert lines[1] == "# commit abc1234, schematic netlist cells/sttl_sense_x1.cdl"
    assert lines[3].startswith("# window edges at tt: 22 mV with PHI above TH decides in ")
    read = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    assert len(read) == 100 and read[-1]["margin_mv"] == table[-1]["margin_mv"]


def window_table(values):
    """tt rows of 22 mV at the given common modes, with a th row and an ss row beside them."""
    table = [{"corner": "tt", "higher": "phi", "difference_mv": 22, "common_mode_mv": mode, "decision_ps": f"{value}"}
             for mode, value in values]
    table.append({"corner": "tt", "higher": "th", "difference_mv": 22, "common_mode_mv": 600, "decision_ps": "999"})
    table.append({"corner": "ss", "higher": "phi", "difference_mv": 22, "common_mode_mv": 600, "decision_ps": "998"})
    return table


@pytest.mark.parametrize("order", [[(600, 613.75), (1050, 545.53)], [(1050, 545.53), (600, 613.75)]])
def test_decision_at_the_window_edges_in_both_orders(order):
    table = window_table([*order, (800, 420.26)])
    assert sense_sizing_report.window_edges(table) == {600: 613.75, 1050: 545.53}
    assert sense_sizing_report.window_line(table) == \
        "window edges at tt: 22 mV with PHI above TH decides in 613.8 ps at 600 mV, 545.5 ps at 1050 mV"


def test_window_edges_at_ss_read_the_ss_rows():
    table = window_table([(600, 613.75), (1050, 545.53)])
    table.append({"corner": "ss", "higher": "phi", "difference_mv": 22, "common_mode_mv": 1050, "decision_ps": "1335.58"})
    assert sense_sizing_report.window_edges(table, "ss") == {600: 998.0, 1050: 1335.58}
    assert sense_sizing_report.WINDOW_CORNERS == ("tt", "ss")


@pytest.mark.parametrize("values, message", [
    ([(600, 613.75)], "no decision of phi22 at 1050 mV"),
    ([(600, 613.75), (1050, 545.53), (600, 600.0)], "two rows of phi22 at 600 mV"),
])
def test_window_edge_missing_or_twice_fails(values, message):
    with pytest.raises(sense_sizing_report.ReportError, match=message):
        sense_sizing_report.window_edges(window_table(values))


# ----------------------------------------------------------------------------
# Size sweep
# ----------------------------------------------------------------------------

CDL_TEXT = (ROOT / "cells/sttl_sense_x1.cdl").read_text()


def test_sizes_of_the_committed_cdl():
    sizes = sense_sizing_sweep.cdl_sizes(CDL_TEXT)
    assert sizes == {"input": (16, 0.25, 16), "tail": (0.6, 1, 1), "diode": (4, 0.5, 4), "mirror": (8, 0.5, 8),
                     "cross": (2, 0.3, 2)}


def test_candidate_copy_changes_only_its_groups():
    resized = sense_sizing_sweep.resized_cdl(CDL_TEXT, sense_sizing_sweep.CANDIDATES["A"])
    before, after = CDL_TEXT.splitlines(), resized.splitlines()
    changed = {old.split()[0] for old, new in zip(before, after) if old != new}
    assert changed == {"MI1", "MI2", "MT", "MD1", "MD2", "MM1", "MM2", "MX1", "MX2"}
    assert "MI1 DP PHI S VSS sg13_lv_nmos w=4u l=0.75u ng=2 m=1" in after
    assert "MM2 B DT VDD VDD sg13_lv_pmos w=4u l=0.4u ng=4 m=1" in after
    assert sense_sizing_sweep.cdl_sizes(resized) == sense_sizing_sweep.CANDIDATES["A"]


def test_missing_or_unequal_device_fails():
    without = "\n".join(line for line in CDL_TEXT.splitlines() if not line.startswith("MM2"))
    with pytest.raises(sense_sizing_sweep.SweepError, match="MM2"):
        sense_sizing_sweep.resized_cdl(without, sense_sizing_sweep.CANDIDATES["B"])
    with pytest.raises(sense_sizing_sweep.SweepError, match="MM2"):
        sense_sizing_sweep.cdl_sizes(without)
    unequal = CDL_TEXT.replace("MX2 B A VSS VSS sg13_lv_nmos w=2u", "MX2 B A VSS VSS sg13_lv_nmos w=3u")
    with pytest.raises(sense_sizing_sweep.SweepError, match="cross devices"):
        sense_sizing_sweep.cdl_sizes(unequal)


def test_sizing_lead_is_the_characterisation_lead():
    text = (ROOT / "benches/sense_sizing.sp").read_text()
    found = re.findall(r"^\.param lead\s*=\s*(\S+)n$", text, re.M)
    assert [float(value) for value in found] == [sense.TAIL_LEAD_NS]


def test_sweep_deck_grid_and_parameters(tmp_path):
    deck = sense_sizing_sweep.bench_deck(corner("tt"), tmp_path / "gate.cdl", parameters={"lead": "20n"})
    assert deck.startswith("* sense_sizing ")
    assert "set modes = ( 600 800 950 1050 )" in deck
    assert "set senses = ( phi )" in deck and "set signs = ( 1 )" in deck
    assert ".param lead = 20n" in deck and ".param lead    = 3.5n" not in deck
    assert f".include {tmp_path / 'gate.cdl'}" in deck


def test_sweep_deck_without_its_lines_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    text = (ROOT / sense_sizing_sweep.DECK).read_text()
    deck.write_text(text.replace("set modes", "set levels"))
    with pytest.raises(sense_sizing_sweep.SweepError, match="0 lines set modes"):
        sense_sizing_sweep.bench_deck(corner("tt"), tmp_path / "gate.cdl", deck=deck)
    deck.write_text(text)
    with pytest.raises(sense_sizing_sweep.SweepError, match=r"0 lines give \.param width"):
        sense_sizing_sweep.bench_deck(corner("tt"), tmp_path / "gate.cdl", parameters={"width": 1}, deck=deck)


def test_sweep_refuses_more_than_three_jobs():
    with pytest.raises(SystemExit):
        sense_sizing_sweep.main(["--jobs", "4"])


# ----------------------------------------------------------------------------
# Operating-point check
# ----------------------------------------------------------------------------

def operating_points(**changes):
    values = {"before_s": 0.78, "before_dp": 1.13, "before_dt": 1.15,
              "after_s": 0.28, "after_dp": 0.38, "after_dt": 0.40,
              "before_xmi1_vgt": -0.34, "before_xmi2_vgt": -0.36,
              "after_xmi1_vgt": 0.21, "after_xmi2_vgt": 0.19,
              "after_xmd1_ua": 72.0, "after_xmd2_ua": 66.0, "after_xmm1_ua": 146.0, "after_xmm2_ua": 134.0}
    for device, vds in (("xmi1", 0.10), ("xmi2", 0.12)):
        values.update({f"after_{device}_vds": vds, f"after_{device}_vdss": 0.2, f"after_{device}_cgs": 21.0,
                       f"after_{device}_cgd": 10.0, f"after_{device}_cgsol": 3.5, f"after_{device}_cgdol": 3.5})
    values.update(changes)
    return values


def test_estimates_by_hand():
    hand = sense_sizing_check.estimates(operating_points())
    assert hand["lead_current"] == pytest.approx(418.0)
    assert hand["phi_charge"] == pytest.approx(24.0 * (0.21 - 0.05) + 3.5 * 0.50 + 3.5 * 0.75)
    assert hand["th_charge"] == pytest.approx(24.0 * (0.19 - 0.06) + 3.5 * 0.50 + 3.5 * 0.75)


def test_estimate_in_saturation_takes_the_whole_overdrive():
    # vds just past vdss: the channel charge is the intrinsic capacitance times vgt
    hand = sense_sizing_check.estimates(operating_points(after_xmi2_vds=0.201))
    assert hand["th_charge"] == pytest.approx(24.0 * 0.19 + 3.5 * 0.50 + 3.5 * 0.75)


@pytest.mark.parametrize("changes, message", [
    ({"before_xmi1_vgt": 0.0}, "xmi1 conducts before TAIL"),
    ({"after_xmi2_vds": 0.0}, "xmi2 has no drain bias"),
])
def test_estimate_outside_its_region_fails(changes, message):
    with pytest.raises(sense_sizing_check.CheckError, match=message):
        sense_sizing_check.estimates(operating_points(**changes))


HAND = {"lead_current": 400.0, "phi_charge": 8.0, "th_charge": 4.0}


@pytest.mark.parametrize("name", list(sense_sizing_check.BANDS))
@pytest.mark.parametrize("edge", ["least", "greatest"])
def test_bench_just_past_a_band_fails(name, edge):
    least, greatest = sense_sizing_check.BANDS[name]
    ratio = least if edge == "least" else greatest
    bench = dict(HAND, **{name: HAND[name] * ratio})
    assert sense_sizing_check.judge(bench, HAND)[1]
    bench[name] = HAND[name] * ratio * (0.999 if edge == "least" else 1.001)
    lines, good = sense_sizing_check.judge(bench, HAND)
    assert not good and "OUT" in "".join(line for line in lines if line.startswith(name))


def test_swapped_charges_fail():
    hand = {"lead_current": 400.0, "phi_charge": 8.0, "th_charge": 7.5}
    bench = {"lead_current": 400.0, "phi_charge": 7.4, "th_charge": 7.6}
    lines, good = sense_sizing_check.judge(bench, hand)
    assert not good and "OUT" not in "".join(lines) and "SWAPPED" in lines[-1]


def test_estimate_without_value_fails():
    with pytest.raises(sense_sizing_check.CheckError, match="not positive"):
        sense_sizing_check.judge(HAND, dict(HAND, th_charge=0.0))


def test_missing_operating_point_fails(tmp_path):
    (tmp_path / "operating_points.txt").write_text("before_s = 0.78\n")
    with pytest.raises(post.BenchError, match="no line for"):
        post.named_figures(tmp_path / "operating_points.txt", sense_sizing_check.OP_NAMES)


def test_bench_against_operating_points(tmp_path):
    bench, hand = sense_sizing_check.simulate(tmp_path)
    lines, good = sense_sizing_check.judge(bench, hand)
    assert good, "\n".join(lines)
