import re
from pathlib import Path

import pytest

from shuttra.kit import load
from shuttra.kit.sky130 import KIT_RULES

KLAYOUT_DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
MAGIC_TECHNOLOGY = "libs.tech/magic/sky130A.tech"

# Kit rules neither deck states, each with the reason
UNSTATED = {
    "licon.13": "sky130A_mr.drc checks npc spacing to diffusion licon as licon.4; Magic writes npc itself",
    "licon.15": "sky130A_mr.drc checks npc enclosure of poly licon in the core only; Magic writes npc itself",
}

# Magic's rule groups under the kit's names
MAGIC_GROUPS = {"diff/tap": "difftap", "met1": "m1", "met2": "m2", "mcon": "ct"}

# Position of the value among a Magic statement's whole numbers, and its count per um (um2 for an area)
MAGIC_VALUES = {
    "width": (0, 1e3),
    "spacing": (0, 1e3),
    "surround": (0, 1e3),
    "overhang": (0, 1e3),
    "extend": (0, 1e3),
    "edge4way": (0, 1e3),
    "widespacing": (1, 1e3),
    "area": (0, 1e6),
}

# Magic states some rules again, with other values, for these devices; the kit's are the periphery's
SPECIAL = re.compile(r"standard cell|SRAM|SONOS|core", re.IGNORECASE)


def klayout_rules(path):
    """{rule: [values in um or um2]} of each output message ending in a value, and the
    grid of the ongrid checks."""
    text = path.read_text()
    found = {}
    for name, message in re.findall(r'output\("([^"]+)",\s*"([^"]*)"\)', text):
        value = re.search(r":\s*([0-9.]+)\s*um²?$", message)
        if value:
            # The deck states some rules in parts, as via.1a_a and via.1a_b
            found.setdefault(re.sub(r"_[a-z/]+$", "", name), []).append(float(value.group(1)))
    if not found:
        raise ValueError(f"{path}: no rule message with a value")
    found["grid"] = [float(step) for step in re.findall(r"\.ongrid\(([0-9.]+)\)", text)]
    return found


def magic_rules(path):
    """{rule: [values in um or um2]} of the DRC statements naming one rule, in the kit's spelling."""
    text = path.read_text().replace("\\\n", " ")
    section = re.search(r"^drc$(.*?)^end$", text, re.MULTILINE | re.DOTALL)
    if section is None:
        raise ValueError(f"{path}: no drc section")
    found = {}
    statement = re.compile(r'^\s*(\w+)\s+(.*?)"([^"]*)\(([\w/]+)\.(\w+)\)"\s*$', re.MULTILINE)
    for keyword, arguments, message, group, number in statement.findall(section.group(1)):
        if SPECIAL.search(message):
            continue
        if keyword in MAGIC_VALUES:
            position, scale = MAGIC_VALUES[keyword]
            value = [int(word) for word in arguments.split() if word.isdigit()][position] / scale
        elif keyword == "cifmaxwidth" and re.search(r"<\s*[0-9.]+um", message):
            # A derived-layer rule such as latch-up states its distance in the message alone
            value = float(re.search(r"<\s*([0-9.]+)um", message).group(1))
        else:
            continue
        found.setdefault(f"{MAGIC_GROUPS.get(group, group)}.{number}", []).append(value)
    if not found:
        raise ValueError(f"{path}: no DRC statement naming a rule")
    return found


# THE KIT AGAINST THE DECKS

@pytest.fixture(scope="module")
def stated():
    """Every value the two decks state for each rule, with the deck that states it."""
    path = load("sky130").path
    found = {}
    for deck, read in ((KLAYOUT_DECK, klayout_rules), (MAGIC_TECHNOLOGY, magic_rules)):
        for rule, values in read(path / deck).items():
            found.setdefault(rule, []).extend((Path(deck).name, value) for value in values)
    return found


@pytest.mark.parametrize("rule", KIT_RULES)
def test_kit_rule_matches_the_decks(stated, rule):
    found = stated.get(rule, [])
    assert found or rule in UNSTATED, f"{rule} is stated by neither deck, and not listed as unstated"
    differ = [(deck, value) for deck, value in found if round(value, 6) != round(KIT_RULES[rule], 6)]
    assert not differ, f"{rule} is {KIT_RULES[rule]} in the kit and {differ} in the decks"


def test_unstated_rules_are_kit_rules():
    assert set(UNSTATED) <= set(KIT_RULES)


# READING THE DECKS

# Magic's combined values name several rules and state none of them alone
def test_combined_magic_value_states_no_rule(tmp_path):
    path = tmp_path / "sky130A.tech"
    path.write_text('drc\n width v1/m1 260 "Via1 width < %d (via.1a + 2 * via.4a)"\n'
                    ' spacing v1 v1 60 \\\n  touching_ok "Via1 spacing < %d (via.2 - 2 * via.4a)"\n'
                    ' width *li 170 "Local interconnect width < %d (li.1)"\nend\n')
    assert magic_rules(path) == {"li.1": [0.17]}


def test_magic_distance_in_the_message_is_read(tmp_path):
    path = tmp_path / "sky130A.tech"
    path.write_text('drc\n cifmaxwidth ptap_missing 0 bend_illegal \\\n'
                    '  "N-diff distance to P-tap must be < 15.0um (LU.2)"\n'
                    ' cifmaxwidth nwell_missing_tap 0 bend_illegal "All nwells must contain taps (nwell.4)"\nend\n')
    assert magic_rules(path) == {"LU.2": [15.0]}


@pytest.mark.parametrize("read", [klayout_rules, magic_rules])
def test_missing_deck_fails(tmp_path, read):
    with pytest.raises(FileNotFoundError):
        read(tmp_path / "absent")


@pytest.mark.parametrize("read", [klayout_rules, magic_rules])
def test_garbled_deck_fails(tmp_path, read):
    path = tmp_path / "garbled"
    path.write_text('drc\n output("poly.2" width 210 (poly.2\nend\n')
    with pytest.raises(ValueError):
        read(path)
