# ============================================================================
# rule_deck.py   compare the rule table with the kit's KLayout deck
# ============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

from udtally.rules import RULES, deck_key

KIT = "ihp-sg13g2"
DEFAULT_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
TOLERANCE = 1e-9


class DeckError(Exception):
    """The kit's rule values cannot be read."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise DeckError(f"no kit {KIT} under {root}")
    return folder


def read_rules(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DeckError(f"{path}: no such rule file") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DeckError(f"{path}: unreadable rule file ({error})") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise DeckError(f"{path}: no drc_rules table")
    return rules


def deck_rules(default_path, tech_path):
    """Rule values as the deck's get_drc_values merges them.

    The deck reads the technology file, then the default file, and merges the
    defaults over it, so a key in both files takes the default value.
    """
    return {**read_rules(tech_path), **read_rules(default_path)}


def kit_rules():
    folder = kit_folder()
    return deck_rules(folder / DEFAULT_FILE, folder / TECH_FILE)


def compare(table, deck):
    """Problems of a rule table against the deck's values; empty when they agree."""
    problems = []
    for name, (value, _) in table.items():
        key = deck_key(name)
        if key not in deck:
            problems.append(f"{name}: the kit deck has no rule {key}")
        elif isinstance(deck[key], bool) or not isinstance(deck[key], (int, float)):
            problems.append(f"{name}: the kit deck gives {key} no number ({deck[key]!r})")
        elif abs(deck[key] - value) > TOLERANCE:
            problems.append(f"{name}: {value} in the rule table, {deck[key]} in the kit deck")
    return problems


def main(argv=None):
    argparse.ArgumentParser(description="Compare udtally/rules.py with the kit's DRC rule values.").parse_args(argv)
    try:
        problems = compare(RULES, kit_rules())
    except DeckError as error:
        print(f"rule deck: ERROR {error}")
        return 1
    for problem in problems:
        print(f"rule deck: FAIL {problem}")
    if not problems:
        print(f"rule deck: pass, {len(RULES)} rules agree with the kit deck")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
