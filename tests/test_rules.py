# ============================================================================
# test_rules.py   rule table against the kit's KLayout deck
# ============================================================================

import json

import pytest

from conftest import CASES
from udtally.checks import rule_deck
from udtally.rules import RULES, deck_key, rule


def test_table_agrees_with_kit_deck():
    assert rule_deck.compare(RULES, rule_deck.kit_rules()) == []


def test_value_five_nm_off_fails():
    table = dict(RULES)
    value, text = table["M1.b"]
    table["M1.b"] = (round(value + 0.005, 3), text)
    problems = rule_deck.compare(table, rule_deck.kit_rules())
    assert len(problems) == 1 and problems[0].startswith("M1.b:")


def test_value_five_nm_low_fails():
    table = {"MIM.c": (0.595, "Min. Metal5 enclosure of MIM")}
    assert rule_deck.compare(table, rule_deck.kit_rules())


def test_rule_missing_from_deck_fails():
    table = {"Mn.c1": (0.05, "Min. Metal(n) endcap enclosure of Via(n-1)")}
    problems = rule_deck.compare(table, rule_deck.kit_rules())
    assert problems == ["Mn.c1: the kit deck has no rule Mn_c1"]


def test_rule_without_number_fails():
    problems = rule_deck.compare({"LBE.h": (0.0, "")}, {"LBE_h": "No value"})
    assert "no number" in problems[0]


def test_deck_keys():
    assert deck_key("MIM.c") == "Mim_c"
    assert deck_key("M1.a") == "M1_a"
    assert deck_key("Mn.e") == "Mn_e"
    assert deck_key("grid") == "grid"


def test_defaults_win_over_technology_file(tmp_path):
    default = tmp_path / "default.json"
    technology = tmp_path / "technology.json"
    default.write_text(json.dumps({"drc_rules": {"M1_a": 0.16}}))
    technology.write_text(json.dumps({"drc_rules": {"M1_a": 0.2, "M1_b": 0.18}}))
    assert rule_deck.deck_rules(default, technology) == {"M1_a": 0.16, "M1_b": 0.18}


def test_missing_deck_file_fails(tmp_path):
    technology = tmp_path / "technology.json"
    technology.write_text(json.dumps({"drc_rules": {"M1_a": 0.16}}))
    with pytest.raises(rule_deck.DeckError, match="no such rule file"):
        rule_deck.deck_rules(tmp_path / "absent.json", technology)


def test_garbled_deck_file_fails():
    with pytest.raises(rule_deck.DeckError, match="unreadable"):
        rule_deck.read_rules(CASES / "deck_garbled.json")


def test_deck_file_without_table_fails():
    with pytest.raises(rule_deck.DeckError, match="no drc_rules"):
        rule_deck.read_rules(CASES / "deck_without_table.json")


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(rule_deck.DeckError, match="PDK_ROOT"):
        rule_deck.kit_rules()


def test_unknown_rule_name_raises():
    with pytest.raises(KeyError, match="not in the rule table"):
        rule("M9.a")
