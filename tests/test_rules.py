import re
from pathlib import Path

import pytest

from mazlay.sky130 import kit_root

RULES = Path(__file__).parents[1] / "mazlay" / "sky130" / "rules.py"


def drawing_rules() -> list[tuple[str, float, str]]:
    rules = []
    for line in RULES.read_text().splitlines():
        if match := re.fullmatch(r"([A-Z_0-9]+) = ([0-9.]+)\s+# (.+)", line):
            rules.append((match[1], float(match[2]), match[3]))
    return rules


def deck_values(text: str, rule: str) -> list[float]:
    pattern = rf'"{re.escape(rule)}\s*:[^"]*:\s*([0-9.]+)um'
    return [float(value) for value in re.findall(pattern, text)]


def magic_values(text: str, rule: str) -> list[float]:
    """Values in um of every Magic DRC statement whose message names the rule."""
    statements = re.sub(r"\\\n", " ", text).splitlines()
    values = []
    for statement in statements:
        if f"({rule})" not in statement:
            continue
        body, _, message = statement.partition('"')
        values += [int(number) / 1000 for number in re.findall(r"\s(\d+)\s", body + " ")]
        values += [int(number) / 1e6 for number in re.findall(r"\s(\d+)\s", body + " ")]
        values += [float(number) for number in re.findall(r"([0-9.]+)um", message)]
    return values


def magic_npc_growth(text: str) -> list[float]:
    block = text[text.index(" layer NPC pc") :].split("\n layer ")[0]
    return [int(number) / 1000 for number in re.findall(r"grow (\d+)", block)]


@pytest.fixture(scope="module")
def kit_texts():
    root = kit_root()
    # a few resistor rules are named only in the kit's second KLayout deck
    decks = root / "libs.tech" / "klayout" / "drc"
    deck = (decks / "sky130A_mr.drc").read_text() + (decks / "sky130A.lydrc").read_text()
    magic = (root / "libs.tech" / "magic" / "sky130A.tech").read_text()
    return deck, magic


def test_rules_are_listed():
    assert len(drawing_rules()) >= 40


@pytest.mark.parametrize("constant, value, names", drawing_rules())
def test_rule_value_is_the_kits(kit_texts, constant, value, names):
    deck, magic = kit_texts
    for name in names.split(", "):
        if name == "the npc that Magic writes":
            found = magic_npc_growth(magic)
        elif name.startswith("Magic's "):
            found = magic_values(magic, name.removeprefix("Magic's "))
        else:
            found = deck_values(deck, name) or magic_values(magic, name)
        assert found, f"{constant}: rule {name} is in neither the KLayout deck nor the Magic technology file"
        assert any(abs(value - candidate) < 1e-9 for candidate in found), f"{constant} = {value}, the kit gives {name} = {found}"


def test_a_wrong_value_is_caught(kit_texts):
    deck, magic = kit_texts
    assert 0.22 not in deck_values(deck, "poly.2")
    assert 0.12 not in magic_values(magic, "poly.8")


def test_the_decks_disagree_on_capm_11(kit_texts):
    deck, magic = kit_texts
    assert 1.34 not in deck_values(deck, "capm.11")
    assert 1.34 in magic_values(magic, "capm.11")
