# ============================================================================
# test_hand_check.py   hand calculations and their bands
# ============================================================================

import pytest

from conftest import CASES
from udtally.checks import hand_check


def write_values(path, **ratios):
    lines = ["row,where,value,unit,netlist"]
    for row, (hand, least, most, _) in hand_check.CHECKS.items():
        lines.append(f"{row},tt,{hand() * ratios.get(row, (least + most) / 2):.6g},x,layout")
        lines.append(f"{row},ss,{hand() * 9:.6g},x,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_hand_unit_capacitance():
    assert hand_check.unit_ff() == pytest.approx(12.64)


def test_hand_on_resistance():
    assert hand_check.on_resistance_kohm() == pytest.approx(0.2993, rel=1e-3)


def test_figures_inside_bands_pass(tmp_path):
    lines, good = hand_check.judge(hand_check.read_values(write_values(tmp_path / "values.csv")))
    assert good and len(lines) == len(hand_check.CHECKS)


@pytest.mark.parametrize("row", list(hand_check.CHECKS))
@pytest.mark.parametrize("edge", ["low", "high"])
def test_figure_just_past_band_fails(tmp_path, row, edge):
    _, least, most, _ = hand_check.CHECKS[row]
    ratio = least * 0.999 if edge == "low" else most * 1.001
    values = hand_check.read_values(write_values(tmp_path / "values.csv", **{row: ratio}))
    lines, good = hand_check.judge(values)
    assert not good
    assert any(line.startswith(f"FAIL {row}") for line in lines)


def test_only_the_typical_corner_is_compared(tmp_path):
    values = hand_check.read_values(write_values(tmp_path / "values.csv"))
    assert hand_check.judge(values)[1]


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


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nunit_capacitance_low,tt,13.1\n")
    with pytest.raises(hand_check.HandError, match="reset_on_resistance"):
        hand_check.judge(hand_check.read_values(path))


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
    values = hand_check.read_values(write_values(tmp_path / "values.csv", **{row: ratio}))
    lines, good = hand_check.judge(values)
    assert not good
    assert any(line.startswith(f"FAIL {row}") for line in lines)


@pytest.mark.parametrize("row", ["t_ratio_low", "t_source_resistance"])
def test_missing_divider_row_fails(tmp_path, row):
    path = write_values(tmp_path / "values.csv")
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(f"{row},tt")))
    with pytest.raises(hand_check.HandError, match=f"no figure for {row} at tt"):
        hand_check.judge(hand_check.read_values(path))


@pytest.mark.parametrize("row", ["t_ratio_low", "t_source_resistance"])
def test_garbled_divider_row_fails(tmp_path, row):
    path = write_values(tmp_path / "values.csv")
    text = path.read_text().replace(f"{row},tt,", f"{row},tt,x")
    path.write_text(text)
    with pytest.raises(hand_check.HandError, match="no number"):
        hand_check.read_values(path)
