import os
import re
from pathlib import Path

import pytest

from wisp_rail import rules
from wisp_rail.rules import RULES, Rule, RuleError, check

TECH = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech"


def deck_text(deck):
    path = TECH / "klayout" / "drc" / deck
    assert path.is_file(), f"missing KLayout deck {path}"
    return path.read_text()


def magic_text():
    path = TECH / "magic" / "sky130A.tech"
    assert path.is_file(), f"missing Magic tech file {path}"
    return path.read_text()


def deck_value(text, name):
    """The number that the deck's message gives for a rule, in um."""
    quoted = re.escape(name)
    messages = re.findall(rf'output\("{quoted}",\s*"([^"]*)"', text)
    messages += re.findall(rf'output\("[^"]*",\s*"({quoted}\s*:[^"]*)"', text)
    return {float(numbers[-1]) for message in messages if (numbers := re.findall(r"([0-9.]+)\s*um", message))}


def test_every_entry_on_grid_with_both_names():
    for name, rule in RULES.items():
        assert rule.klayout and rule.magic, name
        if rule.unit == "um":
            assert rules.on_grid(rule.value), name


def test_names_are_the_decks():
    decks = {deck: deck_text(deck) for deck in rules.DECKS}
    magic = magic_text()
    drc = magic[magic.index("\ndrc\n"):]
    for name, rule in RULES.items():
        assert re.search(rf'"{re.escape(rule.klayout)}(\s*:|")', decks[rule.deck]), f"{name}: {rule.klayout} not in {rule.deck}"
        if ":" in rule.magic:
            layer, directive = (part.strip() for part in rule.magic.split(":", 1))
            block = re.search(rf"^\s*(?:templayer|layer)\s+{re.escape(layer)}\b(.*?)(?=^\s*(?:templayer|layer|end)\b)", magic, re.M | re.S)
            assert block and directive in " ".join(block[1].split()), f"{name}: Magic's {layer} has no '{directive}'"
        elif rule.magic.startswith("gridlimit"):
            assert rule.magic in magic, name
        else:
            assert f"({rule.magic})" in drc, f"{name}: Magic has no rule ({rule.magic})"


def test_values_match_deck_or_say_why():
    decks = {deck: deck_text(deck) for deck in rules.DECKS}
    for name, rule in RULES.items():
        if rule.unit != "um" or name == "grid":
            continue
        values = deck_value(decks[rule.deck], rule.klayout)
        if values and rule.value not in values:
            assert any(f"{value:g} um" in rule.note for value in values), f"{name}: {rule.deck} gives {values}, the table {rule.value}"


@pytest.mark.parametrize("entry, message", [
    (Rule(0.153, "poly.1a", "poly.1a"), "off the"),
    (Rule(0.15, "", "poly.1a"), "no klayout"),
    (Rule(0.15, "poly.1a", ""), "no magic"),
    (Rule(-0.15, "poly.1a", "poly.1a"), "positive"),
    (Rule(0.15, "poly.1a", "poly.1a", deck="nokit.drc"), "unknown KLayout deck"),
    (Rule(0.15, "poly.1a", "poly.1a", unit="mm"), "unknown unit"),
])
def test_garbled_entry_refused(entry, message):
    with pytest.raises(RuleError, match=message):
        check({"garbled": entry})


def test_area_may_be_off_length_grid():
    check({"li1.area": Rule(0.0561, "li.6", "li.6", unit="um2")})


def test_one_step_off_grid_refused():
    with pytest.raises(RuleError):
        check({"poly.width": Rule(0.15 + rules.GRID / 2, "poly.1a", "poly.1a")})
