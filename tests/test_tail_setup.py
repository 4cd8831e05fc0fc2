# ============================================================================
# test_tail_setup.py   own check of the E_B to E setup
# ============================================================================

from types import SimpleNamespace

import pytest

from conftest import CASES
from udtally.checks import tail_setup

LIBRARY = CASES / "tail_setup" / "udtally_tt.lib"


def edited(tmp_path, old, new):
    path = tmp_path / "udtally_tt.lib"
    text = LIBRARY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Reading the constraint
# ----------------------------------------------------------------------------

def test_setup_of_the_case():
    assert tail_setup.read_setup(LIBRARY) == 1.25


@pytest.mark.parametrize("old, new, message", [
    ('rise_constraint (scalar) { values ("1.25") ; }',
     'rise_constraint (scalar) { values ("1.25") ; }\n        fall_constraint (scalar) { values ("1.0") ; }',
     "no fall_constraint"),
    ('rise_constraint (scalar) { values ("1.25") ; }', 'fall_constraint (scalar) { values ("1.25") ; }',
     "one rise_constraint"),
    ('values ("1.25")', 'values ("1.2x")', "has no value"),
    ('values ("1.25")', 'values ("6.5")', "outside 0 to 6 ns"),
    ('timing_type : setup_falling', 'timing_type : hold_falling', "0 setup_falling groups"),
    ('related_pin : "E"', 'related_pin : "PHI"', "0 setup_falling groups"),
    ("pin (E_B)", "pin (E)", "0 groups pin E_B"),
])
def test_garbled_setup_fails(tmp_path, old, new, message):
    with pytest.raises(tail_setup.TailSetupError, match=message):
        tail_setup.read_setup(edited(tmp_path, old, new))


def test_missing_library_fails(tmp_path):
    with pytest.raises(tail_setup.TailSetupError, match="no Liberty"):
        tail_setup.read_setup(tmp_path / "udtally_tt.lib")


# ----------------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------------

def judged(delays):
    """Verdict of runs whose delay in ns is given per (phi, case); None is no decision."""
    plan = SimpleNamespace(name="sttl_sense_x1", corner=SimpleNamespace(name="tt"),
                           stored=lambda run: (run is not None, run))
    runs = {(phi, case): delays.get((phi, case), 0.4) for phi in (1, 0) for case in ("far", "at", "short")}
    runs.update({key: 0.5 for key in runs if key[1] == "short" and key not in delays})
    return tail_setup.verdict(plan, runs, 1.25)


def test_setup_that_holds_and_misses_short_passes():
    lines, good = judged({})
    assert good and len(lines) == 4


@pytest.mark.parametrize("key, delay", [((1, "at"), 0.4 * 1.1 + 1e-6), ((0, "at"), 0.4 * 1.1 + 1e-6),
                                        ((1, "short"), 0.4 * 1.1 - 1e-6), ((0, "short"), 0.4 * 1.1 - 1e-6)])
def test_setup_just_past_either_side_fails(key, delay):
    lines, good = judged({key: delay})
    assert not good
    assert sum(line.startswith("FAIL") for line in lines) == 1


def test_no_decision_at_the_setup_fails():
    lines, good = judged({(1, "at"): None})
    assert not good and "no decision" in lines[0]


def test_no_settled_decision_fails():
    with pytest.raises(tail_setup.TailSetupError, match="no decision of PHI=0"):
        judged({(0, "far"): None})
