import ast
import os
import re
from pathlib import Path

import sikra
from sikra.kit import KIT, KLAYOUT_DECK, RULES, rule
from sikra.ring import CUT, TAP_WIDTH

PACKAGE = Path(sikra.__file__).parent


def test_no_assert_in_the_library():
    # python -O drops assert statements, so a rule check written as one would vanish
    found = []
    for path in sorted(PACKAGE.rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.Assert):
                found.append(f"{path.name}:{node.lineno}")
    assert found == []


def test_ring_tap_encloses_its_contacts_by_licon_7():
    assert "licon.7" in RULES
    assert TAP_WIDTH == round(CUT + 2 * rule("licon.7"), 3)


def test_deck_rules_hold_the_decks_values(kit):
    # each rule taken from the KLayout deck has the value the deck's own marker text gives
    text = (Path(os.environ["PDK_ROOT"]) / KIT / KLAYOUT_DECK).read_text()
    for name, (value, deck, _) in RULES.items():
        if deck == KLAYOUT_DECK:
            found = re.search(rf'"{re.escape(name)}\s*:[^"]*?:\s*([0-9.]+)um', text)
            assert found and float(found.group(1)) == value, name
