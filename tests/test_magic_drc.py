# ============================================================================
# test_magic_drc.py   Magic full DRC of the MIM tiles
# ============================================================================

import pytest

from conftest import CASES
from udtally import geometry
from udtally.cells import cw_unit
from udtally.checks import magic_drc

CASE = CASES / "magic_drc"


def test_markers_by_rule():
    markers = magic_drc.parse((CASE / "markers.txt").read_text(), "cw_unit")
    assert markers == {"Via4 cannot contact MiM cap bottom plate (MIM.i)": 2,
                       "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)": 1}
    assert sorted(magic_drc.rule_name(rule) for rule in markers) == ["MIM.e", "MIM.i"]


def test_clean_report():
    assert magic_drc.parse((CASE / "clean.txt").read_text(), "cw_unit") == {}


@pytest.mark.parametrize("old, new, message", [
    ("MAGIC_DRC total 3\n", "", "no total"),
    ("MAGIC_DRC total 3", "MAGIC_DRC total 4", "total 4 against 3"),
    ("MAGIC_DRC cell cw_unit style drc(full)", "MAGIC_DRC cell cw_unit style drc(fast)", "in drc\\(fast\\)"),
    ("MAGIC_DRC cell cw_unit style drc(full)\n", "", "rule before the cell line"),
    ("MAGIC_DRC   box 0.72 3.51 1.33 3.52", "MAGIC_DRC   box 0.72 3.51", "unread line"),
    ("MAGIC_DRC total 3\n", "MAGIC_DRC total 3\nMAGIC_DRC total 3\n", "after the total"),
    ("MAGIC_DRC cell cw_unit", "MAGIC_DRC error: no cell cw_unit in x.gds\nMAGIC_DRC cell cw_unit", "no cell cw_unit"),
])
def test_garbled_report_fails(old, new, message):
    text = (CASE / "markers.txt").read_text()
    assert old in text
    with pytest.raises(magic_drc.MagicError, match=message):
        magic_drc.parse(text.replace(old, new), "cw_unit")


def test_report_of_another_cell_fails():
    with pytest.raises(magic_drc.MagicError, match="report is of cw_unit"):
        magic_drc.parse((CASE / "clean.txt").read_text(), "fn_reset")


def test_empty_output_fails():
    with pytest.raises(magic_drc.MagicError, match="no report"):
        magic_drc.parse("Magic 8.3\n", "cw_unit")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(magic_drc.MagicError, match="no layout"):
        magic_drc.check(tmp_path / "cw_unit.gds")
    assert magic_drc.main([str(tmp_path / "cw_unit.gds")]) == 1


def test_drawn_tile_is_clean(tmp_path):
    path = tmp_path / "cw_unit.gds"
    cw_unit.build().write(path)
    assert magic_drc.check(path) == {}


def test_tile_with_centred_cuts_has_markers(tmp_path, monkeypatch):
    # Two Vmim cuts each way, centred, leave a bare MIM ring that Magic flags.
    monkeypatch.setattr(geometry, "vmim_rows", lambda side: [0.57, 1.41])
    path = tmp_path / "cw_unit.gds"
    cw_unit.build().write(path)
    markers = magic_drc.check(path)
    assert "MIM.e" in {magic_drc.rule_name(rule) for rule in markers}
    assert magic_drc.main([str(path)]) == 1


# ----------------------------------------------------------------------------
# Vmim arrays on MIM.d
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("side, count", [(2.0, 2), (2.4, 2), (2.85, 3), (3.25, 3)])
def test_vmim_rows_reach_mim_d_at_both_edges(side, count):
    rows = geometry.vmim_rows(side)
    assert len(rows) == count
    assert rows[0] == pytest.approx(0.36) and rows[-1] + 0.42 == pytest.approx(side - 0.36)
    gaps = [after - before - 0.42 for before, after in zip(rows, rows[1:])]
    assert all(0.42 - 1e-9 <= gap <= geometry.VMIM_REACH + 1e-9 for gap in gaps)


@pytest.mark.parametrize("side, drawable", [(2.4, True), (2.45, False), (2.8, False), (2.85, True),
                                             (3.25, True), (3.3, False), (1.1, False)])
def test_tile_sides_that_can_be_drawn(side, drawable):
    assert cw_unit.drawable(side) is drawable


def test_side_without_vmim_array_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no Vmim array reaches MIM.d"):
        cw_unit.draw_tile("cw_unit", 2, 2.6)
