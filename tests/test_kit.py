import ast
from pathlib import Path

import sikra
from sikra.kit import RULES, rule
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
