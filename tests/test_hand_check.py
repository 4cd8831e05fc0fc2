# ============================================================================
# test_hand_check.py   hand calculations and their bands
# ============================================================================

import pytest

from conftest import CASES, ROOT
from udtally.checks import hand_check

OFF_PA = 3000.0
NODE_FF = 50.0
SOURCE_KOHM = 50.0
DECAP_FF = 400.0
S_OPEN_MV = 476.0
S_LAST_MV = 439.0
TILE = ROOT / "tests/fixtures/hand_check/cw_unit.spice"
SLICE = CASES / "hand_check/sttl_slice.spice"


@pytest.fixture(autouse=True)
def decks_and_tile(tmp_path, monkeypatch):
    """Bench decks with a 300 fF node, the extracted tile and a Liberty summary of the cases."""
    decks = tmp_path / "decks"
    decks.mkdir()
    for name in ("RESET_DECK", "POWERUP_DECK"):
        deck = decks / f"{name.lower()}.sp"
        deck.write_text("* deck\n.param cnode = 300f\n")
        monkeypatch.setattr(hand_check, name, deck)
    tail = decks / "tail_lead.sp"
    tail.write_text("* deck\n.param ctiles  = 225f\n.param cinput  = 37.7f\n")
    monkeypatch.setattr(hand_check, "TAIL_DECK", tail)
    monkeypatch.setattr(hand_check, "EXTRACTED_TILE", TILE)
    monkeypatch.setattr(hand_check, "SLICE_NETLIST", SLICE)
    monkeypatch.setattr(hand_check, "SUMMARY_TT", CASES / "hand_check/udtally_tt.json")
    monkeypatch.setattr(hand_check, "BUDGET_TABLE", tmp_path / "budget.csv")


def write_run(folder, **ratios):
    """values.csv, post logs and budget table in which every checked figure is its hand value times a ratio."""
    logs = {("fn_reset_dc", "ss"): {"off_pa": OFF_PA, "node_ff": NODE_FF}, ("fn_reset_dc", "tt"): {"node_ff": NODE_FF},
            ("tail_lead", "tt"): {"hand_s_open_mv": S_OPEN_MV, "hand_s_last_mv": S_LAST_MV}}
    rows = {("t_source_resistance", "ss"): SOURCE_KOHM, ("t_decoupling", "ss"): DECAP_FF}

    def measured(name, corner):
        if (name, corner) in rows:
            return rows[(name, corner)]
        bench, figure = name.split(".")
        return logs[(bench, corner)][figure]

    lines = ["row,where,value,unit,netlist"]
    budget = ["# budget", "quantity,value,unit,source"]
    for name, check in hand_check.CHECKS.items():
        value = check.hand(measured) * ratios.get(name, (check.least + check.most) / 2)
        if name.startswith("budget:"):
            budget.append(f"{name.split(':', 1)[1]},{value:.6g},mV,case")
        elif "." in name:
            bench, figure = name.split(".")
            logs.setdefault((bench, check.corner), {})[figure] = value
        else:
            lines.append(f"{name},{check.corner},{value:.6g},x,layout")
            other = "ss" if check.corner == "tt" else "tt"
            lines.append(f"{name},{other},{rows.get((name, other), value * 9):.6g},x,layout")
    values = folder / "values.csv"
    values.write_text("\n".join(lines) + "\n")
    hand_check.BUDGET_TABLE.write_text("\n".join(budget) + "\n")
    for (bench, corner), figures in logs.items():
        log = folder / bench / corner / "post.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    return values


def test_hand_unit_capacitance():
    assert hand_check.unit_ff() == pytest.approx(18.048)


def test_hand_narrow_ratio_error():
    # 2 * (1.5 * 2.35^2 + 0.04 * 9.4) = 17.3195 fF against 18.048 fF, mean 17.8659 fF
    assert hand_check.narrow_ratio_error_pct() == pytest.approx(100 * 0.75 * 0.7285 / 17.8659, rel=1e-4)


def test_hand_on_resistance():
    # 1 / (2 * 215e-6 / 0.73^2 * 36 * (0.85 - 0.47 - 0.1))
    assert hand_check.on_resistance_kohm() == pytest.approx(0.12296, rel=1e-3)


def test_hand_release_step():
    # 17.52 fF/um2 * 36 um * (0.13 um * 0.38 V / 2 + 0.025254 um * 0.82 V) / 300 fF
    assert hand_check.release_step_mv() == pytest.approx(95.5, rel=2e-3)


def test_hand_droop():
    # 3 nA for 10 ns on 300 fF and 50 fF
    figures = {"fn_reset_dc.off_pa": OFF_PA, "fn_reset_dc.node_ff": NODE_FF}
    assert hand_check.droop_mv(lambda name, corner: figures[name]) == pytest.approx(0.3 / 3.5)


def test_hand_powerup():
    # 50 kOhm on 6 * 400 fF and 6 * 350 fF, ln(0.81 V / 1 mV) time constants
    figures = {"t_source_resistance": SOURCE_KOHM, "t_decoupling": DECAP_FF, "fn_reset_dc.node_ff": NODE_FF}
    expected = 50e3 * 4.5e-12 * 1e6 * 6.6970
    assert hand_check.powerup_us(lambda name, corner: figures[name]) == pytest.approx(expected, rel=1e-4)


def test_hand_tail_residual():
    # four dummies of 37.7 fF times 37 mV of S still to fall, on 225 fF + 5 * 37.7 fF + 50 fF
    figures = {"tail_lead.hand_s_open_mv": S_OPEN_MV, "tail_lead.hand_s_last_mv": S_LAST_MV,
               "fn_reset_dc.node_ff": NODE_FF}
    expected = 4 * 37.7 * 37.0 / (225 + 5 * 37.7 + 50)
    assert hand_check.tail_residual_mv(lambda name, corner: figures[name]) == pytest.approx(expected, rel=1e-4)


def test_hand_budget_unit():
    # 12.64 fF of MIM and 0.4908 fF of wiring, 0.6209 fF of strip to the other nets, in a
    # node of 11 tiles, 5 inputs of 37.7 fF, 50 fF of switch and 20 fF of wiring
    unit = 12.64 + 0.49076
    node = 11 * (unit + 0.62094) + 5 * 37.7 + 50 + 20
    figures = {"fn_reset_dc.node_ff": NODE_FF}
    assert hand_check.budget_unit_mv(lambda name, corner: figures[name]) == pytest.approx(1200 * unit / node, rel=1e-4)


def test_hand_slice_unit():
    # two squares of 2.4 um and 0.5 fF of wiring to the plate, in a node of four
    # squares, 10 fF to VSS and 3 fF to TH, with one input of 37.7 fF and the switch
    square = hand_check.mim_ff(2.4, 2.4)
    unit = 2 * square + 0.5
    node = 4 * square + 0.5 + 10 + 3 + 37.7 + NODE_FF
    figures = {"fn_reset_dc.node_ff": NODE_FF}
    measured = lambda name, corner: figures[name]  # noqa: E731
    assert hand_check.slice_unit_phi_mv(measured) == pytest.approx(1200 * unit / node, rel=1e-4)
    th_node = 4 * square + 20 + 3 + 1 + 37.7 + NODE_FF
    assert hand_check.slice_unit_th_mv(measured) == pytest.approx(1200 * 2 * square / th_node, rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("X0 phi PHI_P cap_cmim l=2.4u w=2.4u", "X0 phi PHI_P cap_cmim l=2.4u", "without a readable w and l"),
    ("Cw1 phi VSS 1.0e-14", "Cw1 phi VSS 1.0x", "capacitor value"),
])
def test_garbled_extracted_slice_fails(tmp_path, old, new, message):
    path = tmp_path / "sttl_slice.spice"
    path.write_text(SLICE.read_text().replace(old, new))
    with pytest.raises(hand_check.HandError, match=message):
        hand_check.node_capacitances(path, "phi", "PHI_P")


def test_slice_node_without_its_plate_fails(tmp_path):
    with pytest.raises(hand_check.HandError, match="no MIM between phi and th_p"):
        hand_check.node_capacitances(SLICE, "phi", "TH_P")
    with pytest.raises(hand_check.HandError, match="no extracted netlist"):
        hand_check.node_capacitances(tmp_path / "absent.spice", "phi", "PHI_P")


def test_tile_capacitances_of_the_extracted_tile():
    unit, strip = hand_check.tile_capacitances(TILE)
    assert unit == pytest.approx(12.64 + 0.49076) and strip == pytest.approx(0.0018 + 0.0431 + 0.57603)


@pytest.mark.parametrize("old, new, message", [
    ("X0 N P cap_cmim l=2u w=2u", "X0 N P cap_cmim l=2u", "without a readable w and l"),
    ("X0 N P cap_cmim l=2u w=2u", "X0 N VSS cap_cmim l=2u w=2u", "a cap_cmim between N and VSS"),
    ("Cw0 N P 4.9076e-16", "Cw0 N P 4.9x", "capacitor value"),
])
def test_garbled_extracted_tile_fails(tmp_path, old, new, message):
    path = tmp_path / "cw_unit.spice"
    path.write_text(TILE.read_text().replace(old, new))
    with pytest.raises(hand_check.HandError, match=message):
        hand_check.tile_capacitances(path)


def test_tile_without_mim_fails(tmp_path):
    path = tmp_path / "cw_unit.spice"
    path.write_text("".join(line + "\n" for line in TILE.read_text().splitlines() if "cap_cmim" not in line))
    with pytest.raises(hand_check.HandError, match="no cap_cmim"):
        hand_check.tile_capacitances(path)
    with pytest.raises(hand_check.HandError, match="no extracted tile"):
        hand_check.tile_capacitances(tmp_path / "absent.spice")


@pytest.mark.parametrize("text, message", [
    ("", "0 rows"),
    ("unit u at tt,49.1,mV,x\nunit u at tt,49.1,mV,x\n", "2 rows"),
    ("unit u at tt,4x,mV,x\n", "reads"),
])
def test_garbled_budget_table_fails(tmp_path, text, message):
    path = tmp_path / "budget.csv"
    path.write_text("# budget\nquantity,value,unit,source\n" + text)
    with pytest.raises(hand_check.HandError, match=message):
        hand_check.budget_row(path, "unit u at tt")


@pytest.mark.parametrize("text, message", [
    ("* deck\n", "0 lines"),
    ("* deck\n.param cnode = 300f\n.param cnode = 400f\n", "2 lines"),
    ("* deck\n.param cnode = 3x0f\n", "no number"),
    ("* deck\n.param cnode = 0f\n", "no capacitance"),
])
def test_garbled_deck_node_fails(tmp_path, text, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(hand_check.HandError, match=message):
        hand_check.deck_node_ff(deck)


def test_hand_decoupling():
    # 13.03 fF/um2 on 18.12 um2 of NMOS, 14.10 fF/um2 on 13.86 um2 of PMOS, 11.37 fF of overlap
    assert hand_check.decoupling_ff() == pytest.approx(442.83, rel=1e-3)


def test_hand_decoupling_leakage():
    assert hand_check.decoupling_leakage_na() == pytest.approx(1.9251, rel=1e-3)


def test_figures_inside_bands_pass(tmp_path):
    lines, good = hand_check.judge(hand_check.Measured(write_run(tmp_path)))
    assert good and len(lines) == len(hand_check.CHECKS)


@pytest.mark.parametrize("name", list(hand_check.CHECKS))
@pytest.mark.parametrize("edge", ["low", "high"])
def test_figure_just_past_band_fails(tmp_path, name, edge):
    check = hand_check.CHECKS[name]
    ratio = check.least * 0.999 if edge == "low" else check.most * 1.001
    lines, good = hand_check.judge(hand_check.Measured(write_run(tmp_path, **{name: ratio})))
    assert not good
    assert any(line.startswith(f"FAIL {name}") for line in lines)


def test_only_the_named_corner_is_compared(tmp_path):
    assert hand_check.judge(hand_check.Measured(write_run(tmp_path)))[1]


def test_missing_values_fail(tmp_path):
    with pytest.raises(hand_check.HandError, match="no figures"):
        hand_check.read_values(tmp_path / "absent.csv")
    assert hand_check.main(["--values", str(tmp_path / "absent.csv")]) == 1


def test_garbled_value_fails():
    with pytest.raises(hand_check.HandError, match="no number"):
        hand_check.read_values(CASES / "values_garbled.csv")


def test_missing_columns_fail():
    with pytest.raises(hand_check.HandError, match="columns"):
        hand_check.read_values(CASES / "values_no_columns.csv")


@pytest.mark.parametrize("row", ["reset_on_resistance", "t_decoupling", "t_ratio_low", "t_source_resistance"])
def test_missing_row_fails(tmp_path, row):
    values = write_run(tmp_path)
    lines = [line for line in values.read_text().splitlines() if not line.startswith(f"{row},tt")]
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(hand_check.HandError, match=f"no figure for {row} at tt"):
        hand_check.judge(hand_check.Measured(values))


def test_missing_post_log_fails(tmp_path):
    values = write_run(tmp_path)
    (tmp_path / "fn_reset_dc" / "ss" / "post.log").unlink()
    with pytest.raises(hand_check.HandError, match="no post log"):
        hand_check.judge(hand_check.Measured(values))


@pytest.mark.parametrize("text, message", [
    ("off_pa = 3000\noff_pa = 3000\n", "2 lines"),
    ("droop_mv = 0.1\n", "0 lines"),
    ("off_pa = 3e3x\n", "no number"),
    ("off_pa = inf\n", "not finite"),
])
def test_garbled_post_log_fails(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(hand_check.HandError, match=message):
        hand_check.read_post(log, "off_pa")


# ----------------------------------------------------------------------------
# T divider
# ----------------------------------------------------------------------------

def test_hand_divider_ratio():
    assert hand_check.divider_ratio() == 0.75


def test_hand_source_resistance():
    segment = 260 * 155 / 0.666 + 2 * 35 / 0.66
    assert hand_check.source_resistance_kohm() == pytest.approx(0.75 * segment / 1000)
    assert hand_check.source_resistance_kohm() == pytest.approx(45.46, abs=0.01)


@pytest.mark.parametrize("row, ratio", [
    ("t_ratio_low", 0.25 / 0.75),
    ("t_ratio_low", 0.5),
    ("t_source_resistance", 2.0),
    ("t_source_resistance", 0.5),
])
def test_divider_upside_down_or_twice_off_fails(tmp_path, row, ratio):
    lines, good = hand_check.judge(hand_check.Measured(write_run(tmp_path, **{row: ratio})))
    assert not good
    assert any(line.startswith(f"FAIL {row}") for line in lines)


@pytest.mark.parametrize("row", ["t_ratio_low", "t_source_resistance"])
def test_garbled_divider_row_fails(tmp_path, row):
    path = write_run(tmp_path)
    text = path.read_text().replace(f"{row},tt,", f"{row},tt,x")
    path.write_text(text)
    with pytest.raises(hand_check.HandError, match="no number"):
        hand_check.read_values(path)


# ----------------------------------------------------------------------------
# Least leads against the characterisation lead
# ----------------------------------------------------------------------------

def lead_figures(overrides=None):
    figures = {(name, corner): 1.0 for name, corner in hand_check.LEAD_FIGURES}
    figures.update(overrides or {})
    return lambda name, corner: figures[(name, corner)]


def test_least_leads_within_the_lead_pass():
    lines, good = hand_check.judge_lead(lead_figures(), lead_ns=3.5)
    assert good and len(lines) == 6


@pytest.mark.parametrize("key", [("tail_lead.least_lead_ns", "tt"), ("tail_lead.least_lead_e2_ns", "ss_temp_-40")])
def test_least_lead_just_past_the_lead_fails(key):
    lines, good = hand_check.judge_lead(lead_figures({key: 3.501}), lead_ns=3.5)
    assert not good
    assert [line for line in lines if line.startswith("FAIL")] == [
        f"FAIL {key[0]} at {key[1]}: 3.501 ns, past the characterisation lead of 3.5 ns"]


def test_least_lead_missing_from_the_post_log_fails(tmp_path):
    values = write_run(tmp_path)
    with pytest.raises(hand_check.HandError, match="0 lines for least_lead_ns"):
        hand_check.judge_lead(hand_check.Measured(values))
