import tomllib
from pathlib import Path

import pytest
import yaml

ROOT = Path(__file__).resolve().parents[1]
KITS = {"sg13g2": "ihp-sg13g2", "sky130": "sky130"}

# Supply and temperature of each locked corner, named by their keys in the YAML
CORNERS = {
    "tt": ("nominal", "nominal"),
    "ss_cold": ("minimum", "minimum"),
    "ss_hot": ("minimum", "maximum"),
    "ff_cold": ("maximum", "minimum"),
    "ff_hot": ("maximum", "maximum"),
    "sf_low": ("minimum", "nominal"),
    "fs_low": ("minimum", "nominal"),
}
TEMPERATURES = {"minimum": -40, "nominal": 27, "maximum": 125}
SUPPLIES = {
    "sg13g2": {"minimum": 1.08, "nominal": 1.20, "maximum": 1.32},
    "sky130": {"minimum": 1.62, "nominal": 1.80, "maximum": 1.98},
}


def lock(kit):
    return ROOT / "signoff" / f"comparator-{kit}.limits.toml"


def read(kit, locked_path=None):
    locked = tomllib.loads((locked_path or lock(kit)).read_text())
    specification = yaml.safe_load((ROOT / "kits" / f"{kit}.yaml").read_text())["specification"]
    return locked, specification


def same(first, second):
    # Python takes True for 1, so a bool only matches a bool
    return (isinstance(first, bool), first) == (isinstance(second, bool), second)


def mismatches(locked, specification):
    """Every limit, supply and temperature where the YAML departs from the locked TOML."""
    found = []

    # LIMITS
    rows = {row["name"]: row for row in locked["spec"]}
    limits = specification["limits"]
    for name in sorted(rows.keys() - limits.keys()):
        found.append(f"limit {name} is locked but missing from the YAML")
    for name in sorted(limits.keys() - rows.keys()):
        found.append(f"limit {name} is in the YAML but not locked")
    for name in sorted(rows.keys() & limits.keys()):
        for bound, default in (("min", None), ("max", None), ("stretch", False)):
            want = rows[name].get(bound, default)
            have = limits[name].get(bound, default)
            if not same(want, have):
                found.append(f"limit {name} {bound} is {have} in the YAML and {want} in the lock")

    # CORNERS
    corners = {corner["name"]: corner for corner in locked["corner"]}
    for name in sorted(CORNERS.keys() - corners.keys()):
        found.append(f"corner {name} is missing from the lock")
    for name in sorted(corners.keys() - CORNERS.keys()):
        found.append(f"corner {name} is locked but not in the plan")
    for name in sorted(corners.keys() & CORNERS.keys()):
        supply, temperature = CORNERS[name]
        for field, table, key in (("vdd", "supply_v", supply), ("temp", "temperature_c", temperature)):
            want = corners[name][field]
            have = specification[table][key]
            if not same(want, have):
                found.append(f"corner {name} {field} is {want} in the lock and {table}.{key} is {have}")
    return found


# THE KIT AGAINST THE LOCK

@pytest.mark.parametrize("kit", KITS)
def test_kit_matches_lock(kit):
    assert mismatches(*read(kit)) == []


@pytest.mark.parametrize("kit", KITS)
def test_lock_names_the_signoff_kit(kit):
    locked, _ = read(kit)
    assert locked["kit"] == KITS[kit]


@pytest.mark.parametrize("kit", KITS)
def test_supplies_and_temperatures_span_the_plan(kit):
    _, specification = read(kit)
    assert specification["supply_v"] == SUPPLIES[kit]
    assert specification["temperature_c"] == TEMPERATURES


# THE COMPARISON CAN FAIL

def locked_row(locked, name):
    return next(entry for entry in locked["spec"] if entry["name"] == name)


def locked_corner(locked, name):
    return next(entry for entry in locked["corner"] if entry["name"] == name)


def increase(entry, key, step):
    entry[key] = round(entry[key] + step, 6)


# Each change edits one side, and names the lines the comparison must then print.
# Supplies move from each kit's own values, so every change runs on both kits.
CHANGES = [
    pytest.param(lambda locked, spec: spec["limits"]["delay"].update(max=700.5),
                 ["limit delay max"], id="yaml_max_larger"),
    pytest.param(lambda locked, spec: locked_row(locked, "delay").update(max=700.5),
                 ["limit delay max"], id="lock_max_larger"),
    pytest.param(lambda locked, spec: spec["limits"]["offset_mean"].update(min=-2.5),
                 ["limit offset_mean min"], id="yaml_min_larger"),
    pytest.param(lambda locked, spec: locked_row(locked, "offset_mean").update(min=-2.5),
                 ["limit offset_mean min"], id="lock_min_larger"),
    pytest.param(lambda locked, spec: spec["limits"]["energy"].update(min=0),
                 ["limit energy min"], id="yaml_min_added"),
    pytest.param(lambda locked, spec: spec["limits"]["kickback"].pop("stretch"),
                 ["limit kickback stretch"], id="yaml_stretch_dropped"),
    pytest.param(lambda locked, spec: locked_row(locked, "kickback").pop("stretch"),
                 ["limit kickback stretch"], id="lock_stretch_dropped"),
    pytest.param(lambda locked, spec: spec["limits"]["kickback"].update(stretch=1),
                 ["limit kickback stretch"], id="yaml_stretch_as_number"),
    pytest.param(lambda locked, spec: spec["limits"].pop("noise"),
                 ["limit noise"], id="yaml_row_missing"),
    pytest.param(lambda locked, spec: locked["spec"].remove(locked_row(locked, "noise")),
                 ["limit noise"], id="lock_row_missing"),
    pytest.param(lambda locked, spec: increase(spec["supply_v"], "nominal", 0.05),
                 ["corner tt vdd"], id="yaml_supply_larger"),
    pytest.param(lambda locked, spec: increase(locked_corner(locked, "ss_cold"), "vdd", 0.02),
                 ["corner ss_cold vdd"], id="lock_supply_larger"),
    pytest.param(lambda locked, spec: spec["temperature_c"].update(minimum=-30),
                 ["corner ff_cold temp", "corner ss_cold temp"], id="yaml_cold_warmer"),
    pytest.param(lambda locked, spec: locked_corner(locked, "ff_hot").update(temp=150),
                 ["corner ff_hot temp"], id="lock_hot_hotter"),
    pytest.param(lambda locked, spec: locked["corner"].remove(locked_corner(locked, "fs_low")),
                 ["corner fs_low"], id="lock_corner_missing"),
]


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("change, names", CHANGES)
def test_comparison_finds_change(kit, change, names):
    locked, specification = read(kit)
    change(locked, specification)
    found = mismatches(locked, specification)
    assert len(found) == len(names), found
    assert all(any(line.startswith(name) for line in found) for name in names), found


@pytest.mark.parametrize("kit", KITS)
def test_garbled_lock_fails(kit, tmp_path):
    garbled = tmp_path / lock(kit).name
    garbled.write_text('[[spec]]\nname = "offset"\nmax = \n')
    with pytest.raises(tomllib.TOMLDecodeError):
        read(kit, garbled)


@pytest.mark.parametrize("kit", KITS)
def test_missing_lock_fails(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        read(kit, tmp_path / lock(kit).name)


@pytest.mark.parametrize("kit", KITS)
def test_lock_without_rows_fails(kit):
    locked, specification = read(kit)
    del locked["spec"]
    with pytest.raises(KeyError):
        mismatches(locked, specification)
