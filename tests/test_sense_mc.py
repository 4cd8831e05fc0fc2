# ============================================================================
# test_sense_mc.py   Monte Carlo study of the sense gate
# ============================================================================

import math
import re

import pytest

from conftest import CASES, ROOT
from udtally.characterise import corners
from udtally.characterise.simulate import Run, SimulationError
from udtally.studies import mismatch, sense_bench, sense_mc
from udtally.studies.sense_bench import APPLIED_MV, RESOLUTION_MV, STEPS, BenchError, Decision

SENSE = CASES / "sense_mc"
LOG   = SENSE / "tt_seed1.log"
CDL   = SENSE / "gate.cdl"
VDD   = 1.2


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def samples_at(offsets, corner="tt"):
    """Samples whose direct runs follow their offsets exactly."""
    return [sense_mc.Sample(corner, seed, offset, {value: "phi" if value > offset else "th" for value in APPLIED_MV})
            for seed, offset in enumerate(offsets, 1)]


def log_with(tmp_path, old, new):
    text = LOG.read_text()
    assert re.search(old, text, re.M)
    path = tmp_path / "run.log"
    path.write_text(re.sub(old, new, text, count=1, flags=re.M))
    return path


def stub(offset, undecided=()):
    calls = []

    def decide(differential):
        calls.append(differential)
        if any(abs(differential - value) < 1e-9 for value in undecided):
            return "none"
        return "phi" if differential > offset else "th"

    return decide, calls


# ----------------------------------------------------------------------------
# Deck header and bench
# ----------------------------------------------------------------------------

def test_mismatch_header_takes_low_voltage_mismatch_section_and_seed():
    text = corners.header(corners.corner("ss"), mismatch_seed=7)
    assert text.startswith("* run at ss, 1.08 V, 125 C, res wcs, cap wcs, mismatch seed 7\n")
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in text and "cornerMOShv.lib mos_ss\n" in text
    assert ".option seed=7\n" in text and ".option seed=1\n" not in text


def test_header_without_seed_is_unchanged():
    where = corners.corner("tt")
    assert corners.header(where) == corners.header(where, mismatch_seed=None)
    assert "mismatch" not in corners.header(where)


@pytest.mark.parametrize("seed", [0, -3, 1.5, True])
def test_bad_mismatch_seed_fails(seed):
    with pytest.raises(corners.CornerError, match="mismatch seed"):
        corners.header(corners.corner("tt"), mismatch_seed=seed)


def test_instance_follows_the_port_order_of_the_netlist(tmp_path):
    assert sense_bench.instance(CDL) == "xdut phi th e e_b q q_b s t vdd 0 sttl_sense_x1"
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(CDL.read_text().replace("PHI TH E E_B Q Q_B S T VDD VSS", "TH PHI E E_B Q Q_B S T VDD VSS"))
    assert sense_bench.instance(swapped).startswith("xdut th phi e")


def test_netlist_without_a_port_fails(tmp_path):
    short = tmp_path / "short.cdl"
    short.write_text(CDL.read_text().replace("PHI TH E E_B Q Q_B S T VDD VSS", "PHI TH E E_B Q Q_B T VDD VSS"))
    with pytest.raises(SimulationError, match="expected PHI TH E E_B Q Q_B S T VDD VSS"):
        sense_bench.instance(short)


def test_deck_runs_bracket_bisection_and_sweep():
    deck = sense_bench.decision_deck(corners.corner("tt"), CDL, 12)
    assert ".option seed=12" in deck and "mos_tt_mismatch" in deck
    assert deck.count("\ntran ") + deck.count("\n  tran ") == 2 + 1 + len(APPLIED_MV)
    assert f"while index < {STEPS}" in deck
    assert "alter vphi dc = 0.9 + (0.03) / 2" in deck


def test_nominal_deck_has_no_mismatch():
    deck = sense_bench.decision_deck(corners.corner("ss"), CDL, None)
    assert deck.startswith("* sttl_sense_x1: offset and decisions of nominal devices\n")
    assert "mos_ss_mismatch" not in deck and "cornerMOSlv.lib mos_ss\n" in deck


@pytest.mark.parametrize("text", ["abc", "0", "-3", "1.5", ""])
def test_garbled_first_seed_fails(text, capsys):
    with pytest.raises(SystemExit) as stop:
        sense_mc.main(["--first-seed", text, "--samples", "2"])
    assert stop.value.code == 2
    assert "first seed" in capsys.readouterr().err


def test_first_seed_takes_a_whole_number():
    assert sense_mc.first_seed("700001") == 700001


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(sense_mc.StudyError, match="no extracted netlist of sttl_sense_x1.*--schematic"):
        sense_mc.netlist_of(False, tmp_path)
    path, text = sense_mc.netlist_of(True, tmp_path)
    assert path == ROOT / "cells" / "sttl_sense_x1.cdl" and "hand CDL" in text


# ----------------------------------------------------------------------------
# Decisions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("q, q_b, expected", [
    (1.2, 0.0, "phi"), (0.0, 1.2, "th"),
    (1.2, 0.1199, "phi"), (1.2, 0.1201, "none"),
    (1.0801, 0.0, "phi"), (1.0799, 0.0, "none"),
    (0.0, 0.0, "none"), (1.2, 1.2, "none"),
])
def test_outcome_at_the_settling_limits(q, q_b, expected):
    assert sense_bench.outcome(Decision("sweep", 0, 0.0, q, q_b), VDD) == expected


def test_recorded_sample_gives_offset_and_sweep():
    decisions = sense_bench.read_decisions(LOG, "seed 1")
    assert sense_bench.sample_offset(decisions, VDD, "seed 1") == pytest.approx(2.225)
    outcomes = sense_bench.sweep_outcomes(decisions, VDD, "seed 1")
    assert outcomes[0.0] == "th" and all(outcomes[value] == "phi" for value in APPLIED_MV[1:])


def test_recorded_run_folder_gives_sample(tmp_path):
    run = Run("seed 1", tmp_path, "", [])
    (tmp_path / "run.log").write_text(LOG.read_text())
    sample = sense_mc.read_sample(run, corners.corner("tt"), 1)
    assert (sample.corner, sample.seed, sample.offset_mv) == ("tt", 1, pytest.approx(2.225))


def test_missing_run_output_fails(tmp_path):
    with pytest.raises(BenchError, match="no ngspice output"):
        sense_bench.read_decisions(tmp_path / "run.log", "seed 1")


@pytest.mark.parametrize("old, new, message", [
    (r"^decision bisect 4 0.0032 1.2 ", "decision bisect 4 0.0032 1.2x ", r"'1.2x' is no number"),
    (r"^decision bisect 4 0.0032 1.2 .*$", "decision bisect 4 0.0032 1.2", "garbled decision line"),
    (r"^decision bisect 4 0.0032 1.2 ", "decision bisect 4 0.0032 nan ", "is not finite"),
    (r"^decision bisect 4 ", "decision bisected 4 ", "garbled decision line"),
    (r"^decision bisect 4 ", "decision bisect 3 ", "second bisect decision 3"),
])
def test_garbled_run_output_fails(tmp_path, old, new, message):
    with pytest.raises(BenchError, match=message):
        sense_bench.read_decisions(log_with(tmp_path, old, new), "seed 1")


@pytest.mark.parametrize("old, new, message", [
    (r"^decision bisect 7 .*\n", "", "no bisect decision 7"),
    (r"^decision bisect 6 0.0024 ", "decision bisect 6 0.0020 ", r"run at \+2.0000 mV, not at \+2.4000 mV"),
    (r"^decision bisect 6 0.0024 1.2 ", "decision bisect 6 0.0024 0.6 ", r"does not resolve at \+2.400 mV"),
    (r"^decision bracket 1 0.0512 1.2 5.43676E-08", "decision bracket 1 0.0512 5.4E-08 1.2",
     r"does not turn between -51.2 and \+51.2 mV \(it is th and th\)"),
])
def test_broken_bisection_fails(tmp_path, old, new, message):
    decisions = sense_bench.read_decisions(log_with(tmp_path, old, new), "seed 1")
    with pytest.raises(BenchError, match=f"seed 1: .*{message}"):
        sense_bench.sample_offset(decisions, VDD, "seed 1")


def test_missing_sweep_decision_fails(tmp_path):
    decisions = sense_bench.read_decisions(log_with(tmp_path, r"^decision sweep 12 .*\n", ""), "seed 1")
    with pytest.raises(BenchError, match="no sweep decision 12"):
        sense_bench.sweep_outcomes(decisions, VDD, "seed 1")


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [3.1234, -7.77, 0.0, 51.0, -51.0])
def test_bisection_finds_stub_offset(offset):
    decide, calls = stub(offset)
    assert abs(sense_bench.bisect(decide) - offset) <= RESOLUTION_MV / 2
    assert len(calls) == STEPS + 2
    assert RESOLUTION_MV == pytest.approx(0.05)


@pytest.mark.parametrize("offset", [51.3, -51.3])
def test_offset_outside_the_bracket_fails(offset):
    decide, _ = stub(offset)
    with pytest.raises(BenchError, match="does not turn"):
        sense_bench.bisect(decide)


def test_undecided_stub_fails():
    decide, _ = stub(1.0, undecided=(0.0,))
    with pytest.raises(BenchError, match=r"no decision at \+0.000 mV"):
        sense_bench.bisect(decide)


# ----------------------------------------------------------------------------
# Statistics and error rates
# ----------------------------------------------------------------------------

def test_spread_of_synthetic_offsets():
    mean, sigma = sense_mc.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0) and sigma == pytest.approx(math.sqrt(14 / 3))


@pytest.mark.parametrize("offsets", [[], [2.0]])
def test_too_few_offsets_fail(offsets):
    with pytest.raises(sense_mc.StudyError, match="give no spread"):
        sense_mc.spread(offsets)


def test_error_counts_of_synthetic_offsets():
    offsets = [-4.0, -1.0, 0.4, 2.6, 11.0]
    direct = sense_mc.direct_errors(samples_at(offsets))
    assert [direct[value] for value in (0.0, 2.5, 5.0, 10.0, 12.5)] == [3, 2, 1, 1, 0]
    assert sense_mc.implied_errors(offsets) == direct


def test_unresolved_direct_run_counts_as_error():
    sample = samples_at([-5.0])[0]
    sample.outcomes[10.0] = "none"
    assert sense_mc.direct_errors([sample])[10.0] == 1


def test_no_samples_fail():
    with pytest.raises(sense_mc.StudyError, match="no samples"):
        sense_mc.direct_errors([])


def test_gaussian_rate_at_hand_points():
    assert sense_mc.gaussian_rate(1.0, 1.0, 3.0) == pytest.approx(0.5)
    assert sense_mc.gaussian_rate(7.0, 1.0, 3.0) == pytest.approx(0.0227501, rel=1e-5)
    assert sense_mc.gaussian_rate(-5.0, 1.0, 3.0) == pytest.approx(1 - 0.0227501, rel=1e-6)


# ----------------------------------------------------------------------------
# Agreement of the two routes
# ----------------------------------------------------------------------------

def test_agreeing_routes_pass():
    offsets = [-4.0, -1.0, 0.4, 2.6, 11.0]
    direct = sense_mc.direct_errors(samples_at(offsets))
    assert sense_mc.check_agreement(offsets, direct) == direct


@pytest.mark.parametrize("offset, passes", [(2.5 + 0.05, True), (2.5 - 0.05, True),
                                            (2.5 + 0.0501, False), (2.5 - 0.0501, False)])
def test_one_count_apart_passes_only_within_the_window(offset, passes):
    offsets = [offset, -3.0, 9.0]
    direct = sense_mc.implied_errors(offsets)
    direct[2.5] += 1 if offset < 2.5 else -1
    if passes:
        sense_mc.check_agreement(offsets, direct, window=0.05)
    else:
        with pytest.raises(sense_mc.StudyError, match="2.5 mV: .* direct, .* from the offsets, 0 within 0.05 mV"):
            sense_mc.check_agreement(offsets, direct, window=0.05)


@pytest.mark.parametrize("step", [2, -2])
def test_two_counts_apart_with_one_sample_near_fails(step):
    offsets = [2.51, -3.0, 9.0, 1.0]
    direct = sense_mc.implied_errors(offsets)
    direct[2.5] += step
    with pytest.raises(sense_mc.StudyError, match="1 within"):
        sense_mc.check_agreement(offsets, direct, window=0.05)


# ----------------------------------------------------------------------------
# Hand figure
# ----------------------------------------------------------------------------

def test_coefficients_of_the_case_file():
    assert mismatch.coefficients(SENSE / "mismatch_params.lib") == {"sg13_lv_nmos": 4.0, "sg13_lv_pmos": 2.0}


def test_coefficients_of_the_kit():
    assert mismatch.coefficients() == {"sg13_lv_nmos": pytest.approx(3.9), "sg13_lv_pmos": pytest.approx(2.2)}


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_lv_pmos_delvto_mm  = 0.002", "sg13g2_lv_pmos_vto_mm  = 0.002", "no .param sg13g2_lv_pmos_delvto_mm"),
    ("= 0.002\n", "= 0.0o2\n", "reads '0.0o2'"),
    ("= 0.004\n", "= 0\n", "not a positive spread"),
])
def test_garbled_coefficients_fail(tmp_path, old, new, message):
    text = (SENSE / "mismatch_params.lib").read_text()
    assert old in text
    path = tmp_path / "mismatch.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(mismatch.MismatchError, match=re.escape(message)):
        mismatch.coefficients(path)


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no mismatch parameters"):
        mismatch.coefficients(tmp_path / "none.lib")


def test_shorted_dummies_of_the_gate_are_not_judged_by_their_gm():
    found = mismatch.devices(ROOT / "cells/sttl_sense_x1.cdl")
    values = {device.name: 1e-4 for device in found}
    values["MDM1"] = -7.7e-15
    assert mismatch.check_transconductances(values, found, "tt") is values


@pytest.mark.parametrize("name", ["MI2", "MD1", "MM2"])
def test_device_of_the_hand_figure_without_gm_fails(name):
    found = mismatch.devices(ROOT / "cells/sttl_sense_x1.cdl")
    values = {device.name: 1e-4 for device in found}
    values[name] = -1e-9
    with pytest.raises(mismatch.MismatchError, match=f"gm of {name} is"):
        mismatch.check_transconductances(values, found, "tt")
    del values[name]
    with pytest.raises(mismatch.MismatchError, match=f"no gm of {name}"):
        mismatch.check_transconductances(values, found, "tt")


def test_sides_of_the_hand_cdl():
    phi, th = mismatch.sides(mismatch.devices(CDL))
    assert (phi.port, phi.input.name, phi.diode.name, phi.mirror.name) == ("PHI", "MI1", "MD1", "MM1")
    assert (th.port, th.input.name, th.diode.name, th.mirror.name) == ("TH", "MI2", "MD2", "MM2")
    assert phi.input.area == pytest.approx(4.0) and th.diode.area == pytest.approx(2.0)


def test_load_without_diode_fails():
    with pytest.raises(mismatch.MismatchError, match="expected one"):
        mismatch.sides(mismatch.devices(SENSE / "no_diode.cdl"))


def test_hand_formula_against_hand_number():
    # Inputs 4 um2 at 4.0 mV·um give 2.0 mV, diodes 2 um2 at 2.0 give 1.414 mV
    # and mirrors 4 um2 give 1.0 mV. gm_diode / gm_input = 0.5 refers both
    # loads, so each side holds 4 + 0.5 + 0.25 mV², and sigma is sqrt(9.5).
    found = mismatch.devices(CDL)
    gm = {device.name: 1e-4 for device in found} | {"MI1": 4e-4, "MI2": 4e-4, "MD1": 2e-4, "MD2": 2e-4,
                                                    "MM1": 4e-4, "MM2": 4e-4}
    sigma, parts = mismatch.sigma_in(found, gm, mismatch.coefficients(SENSE / "mismatch_params.lib"))
    assert sigma == pytest.approx(3.082207, rel=1e-6)
    assert sorted(term.role for term in parts) == ["diode load"] * 2 + ["input"] * 2 + ["mirror"] * 2


@pytest.mark.parametrize("weaker, other", [("MD1", "MD2"), ("MD2", "MD1")])
def test_hand_formula_refers_each_side_by_its_own_ratio(weaker, other):
    # The weaker diode refers its side at 0.25, so that side holds
    # 4 + 0.125 + 0.0625 mV² and the other 4.75 mV².
    found = mismatch.devices(CDL)
    gm = {device.name: 4e-4 for device in found} | {other: 2e-4, weaker: 1e-4}
    sigma, parts = mismatch.sigma_in(found, gm, mismatch.coefficients(SENSE / "mismatch_params.lib"))
    ratios = {term.device.name: term.ratio for term in parts}
    assert ratios[weaker] == pytest.approx(0.25) and ratios[other] == pytest.approx(0.5)
    assert sigma == pytest.approx(math.sqrt(8.9375), rel=1e-6)


# ----------------------------------------------------------------------------
# Report and outputs
# ----------------------------------------------------------------------------

def result_of(sigma):
    offsets = [-2.0, 1.0, 4.0]
    direct = sense_mc.direct_errors(samples_at(offsets))
    return {"mean": 1.0, "sigma": sigma, "hand": 3.2, "terms": [], "count": 3, "direct": direct,
            "implied": sense_mc.implied_errors(offsets), "offsets": offsets, "nominal": 0.25}


PROVENANCE = {"generator": "python3 -m udtally.studies.sense_mc --schematic", "commit": "abc1234",
              "netlist": "hand CDL cells/sttl_sense_x1.cdl (--schematic)", "samples": 3, "kind": "hand CDL"}


@pytest.mark.parametrize("sigma, verdict", [(3.5, "meets"), (3.5001, "MISS")])
def test_sigma_just_past_the_limit_is_a_miss(capsys, sigma, verdict):
    sense_mc.report({"tt": result_of(sigma)}, PROVENANCE)
    out = capsys.readouterr().out
    assert re.search(rf"^  tt .* 3.5 mV  {verdict}$", out, re.M)
    assert ("miss: sigma_in above 3.5 mV at tt" in out) == (verdict == "MISS")


def test_rate_table_names_its_run(tmp_path):
    path = sense_mc.write_rates(tmp_path / "rates.csv", {"tt": result_of(3.0), "ss": result_of(3.6)}, PROVENANCE)
    lines = path.read_text().splitlines()
    assert "# generator: python3 -m udtally.studies.sense_mc --schematic" in lines
    assert "# commit: abc1234" in lines and "# samples: 3 per corner, seeds 1 to 3" in lines
    assert "# ss: mean 1.000 mV, sigma_in 3.600 mV, hand figure 3.200 mV, limit 3.5 mV, nominal offset 0.250 mV" in lines
    assert lines[lines.index("corner,offset_mv,errors,samples,error_rate") + 1] == "tt,0,2,3,0.6667"


def test_rate_table_names_a_later_first_seed(tmp_path):
    path = sense_mc.write_rates(tmp_path / "rates.csv", {"tt": result_of(3.0)}, {**PROVENANCE, "first_seed": 700001})
    assert "# samples: 3 per corner, seeds 700001 to 700003" in path.read_text().splitlines()
