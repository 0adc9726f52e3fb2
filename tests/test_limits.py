import json
import tomllib
from pathlib import Path

import pytest
import yaml

from shuttra import kit
from shuttra.bench import decks
from shuttra.kit import KitError
from shuttra.kit.lock import default_path

ROOT = Path(__file__).resolve().parents[1]
KITS = ["sg13g2", "sky130"]
GARBLED = '[[spec]]\nname = "offset"\nmax = \n'


def good_kit(name):
    return yaml.safe_load((ROOT / "kits" / f"{name}.yaml").read_text())


def good_lock(name):
    return tomllib.loads(default_path(name).read_text())


def write_kit(data, path):
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    # JSON spells booleans, numbers and plain strings as TOML does
    return json.dumps(value)


def write_lock(data, path):
    """Writes top-level values first, then each list of tables, the shape of the locked limits."""
    tables = {key: value for key, value in data.items()
              if isinstance(value, list) and value and all(isinstance(entry, dict) for entry in value)}
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if key not in tables]
    for table, entries in tables.items():
        for entry in entries:
            lines += ["", f"[[{table}]]", *(f"{key} = {toml_value(value)}" for key, value in entry.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def refusal(kit_file, lock_file):
    with pytest.raises(KitError) as caught:
        kit.load(str(kit_file), lock=lock_file)
    return str(caught.value)


def row(locked, name):
    return next(entry for entry in locked["spec"] if entry["name"] == name)


def corner(locked, name):
    return next(entry for entry in locked["corner"] if entry["name"] == name)


def increase(entry, key, step):
    entry[key] = round(entry[key] + step, 6)


# GOOD FILES

# The cases rewrite both files, so we show that the rewrite alone keeps a good pair good
@pytest.mark.parametrize("name", KITS)
def test_rewritten_kit_and_lock_load(name, tmp_path):
    kit_file = write_kit(good_kit(name), tmp_path / f"{name}.yaml")
    lock_file = write_lock(good_lock(name), tmp_path / default_path(name).name)
    assert tomllib.loads(lock_file.read_text()) == good_lock(name)
    assert kit.load(str(kit_file), lock=lock_file).specification == kit.load(name).specification


# ONE CHANGE
# Each change edits the kit or the lock as read, and names the file, key and reason of the
# refusal. A reason may name the lock file or a locked corner's field, which are filled in
# from the changed lock, so every change runs on both kits.

CHANGES = [
    # Limits, larger and smaller on both sides
    pytest.param(lambda spec, locked: spec["limits"]["delay"].update(max=700.5),
                 "kit", "specification.limits.delay.max",
                 "700.5 is not the locked 700 ({lock})", id="kit_max_larger"),
    pytest.param(lambda spec, locked: spec["limits"]["delay"].update(max=699.5),
                 "kit", "specification.limits.delay.max",
                 "699.5 is not the locked 700 ({lock})", id="kit_max_smaller"),
    pytest.param(lambda spec, locked: row(locked, "delay").update(max=700.5),
                 "kit", "specification.limits.delay.max",
                 "700 is not the locked 700.5 ({lock})", id="lock_max_larger"),
    pytest.param(lambda spec, locked: spec["limits"]["offset_mean"].update(min=-2.5),
                 "kit", "specification.limits.offset_mean.min",
                 "-2.5 is not the locked -3 ({lock})", id="kit_min_larger"),
    pytest.param(lambda spec, locked: row(locked, "offset_mean").update(min=-2.5),
                 "kit", "specification.limits.offset_mean.min",
                 "-3 is not the locked -2.5 ({lock})", id="lock_min_larger"),
    pytest.param(lambda spec, locked: row(locked, "offset_mean").update(min=-3.5),
                 "kit", "specification.limits.offset_mean.min",
                 "-3 is not the locked -3.5 ({lock})", id="lock_min_smaller"),
    pytest.param(lambda spec, locked: spec["limits"]["energy"].update(min=0),
                 "kit", "specification.limits.energy.min",
                 "0 where the lock has no min ({lock})", id="kit_min_added"),
    pytest.param(lambda spec, locked: row(locked, "energy").update(min=0),
                 "kit", "specification.limits.energy.min",
                 "missing, locked at 0 ({lock})", id="lock_min_added"),

    # Stretch
    pytest.param(lambda spec, locked: spec["limits"]["kickback"].pop("stretch"),
                 "kit", "specification.limits.kickback.stretch",
                 "false is not the locked true ({lock})", id="kit_stretch_dropped"),
    pytest.param(lambda spec, locked: row(locked, "kickback").pop("stretch"),
                 "kit", "specification.limits.kickback.stretch",
                 "true is not the locked false ({lock})", id="lock_stretch_dropped"),
    pytest.param(lambda spec, locked: spec["limits"]["kickback"].update(stretch=1),
                 "kit", "specification.limits.kickback.stretch",
                 "must be true or false", id="kit_stretch_as_number"),
    pytest.param(lambda spec, locked: row(locked, "kickback").update(stretch=1),
                 "lock", "spec.kickback.stretch",
                 "must be true or false", id="lock_stretch_as_number"),

    # Rows
    pytest.param(lambda spec, locked: spec["limits"].pop("noise"),
                 "kit", "specification.limits.noise",
                 "missing, locked at max 1.0 ({lock})", id="kit_row_missing"),
    pytest.param(lambda spec, locked: locked["spec"].remove(row(locked, "noise")),
                 "kit", "specification.limits.noise",
                 "no such row in the lock ({lock})", id="lock_row_missing"),
    pytest.param(lambda spec, locked: spec["limits"].update(jitter={"max": 1}),
                 "kit", "specification.limits.jitter",
                 "no such row in the lock ({lock})", id="kit_row_added"),

    # Corners, each refused at the first locked corner that takes the changed key
    pytest.param(lambda spec, locked: increase(spec["supply_v"], "nominal", 0.05),
                 "kit", "specification.supply_v.nominal",
                 "is not the locked vdd {tt[vdd]} of corner tt ({lock})", id="kit_supply_larger"),
    pytest.param(lambda spec, locked: increase(spec["supply_v"], "maximum", -0.05),
                 "kit", "specification.supply_v.maximum",
                 "is not the locked vdd {ff_cold[vdd]} of corner ff_cold ({lock})", id="kit_supply_smaller"),
    pytest.param(lambda spec, locked: increase(corner(locked, "ss_cold"), "vdd", 0.02),
                 "kit", "specification.supply_v.minimum",
                 "is not the locked vdd {ss_cold[vdd]} of corner ss_cold ({lock})", id="lock_supply_larger"),
    pytest.param(lambda spec, locked: increase(corner(locked, "fs_low"), "vdd", -0.02),
                 "kit", "specification.supply_v.minimum",
                 "is not the locked vdd {fs_low[vdd]} of corner fs_low ({lock})", id="lock_supply_smaller"),
    pytest.param(lambda spec, locked: spec["temperature_c"].update(minimum=-30),
                 "kit", "specification.temperature_c.minimum",
                 "-30 is not the locked temp {ss_cold[temp]} of corner ss_cold ({lock})", id="kit_cold_warmer"),
    pytest.param(lambda spec, locked: corner(locked, "ff_hot").update(temp=150),
                 "kit", "specification.temperature_c.maximum",
                 "is not the locked temp 150 of corner ff_hot ({lock})", id="lock_hot_hotter"),
    pytest.param(lambda spec, locked: locked["corner"].remove(corner(locked, "fs_low")),
                 "lock", "corner.fs_low",
                 "missing, every corner of the plan is locked", id="lock_corner_missing"),
    pytest.param(lambda spec, locked: locked["corner"].append(corner(locked, "tt") | {"name": "tt_hot"}),
                 "lock", "corner.tt_hot",
                 "not a corner of the plan", id="lock_corner_unknown"),

    # Kit
    pytest.param(lambda spec, locked: locked.update(kit="nokit"),
                 "kit", "signoff_kit",
                 'is not the locked "nokit" ({lock})', id="lock_names_nokit"),

    # Incomplete locks
    pytest.param(lambda spec, locked: locked.pop("kit"),
                 "lock", "kit",
                 "missing key", id="lock_kit_missing"),
    pytest.param(lambda spec, locked: locked.pop("spec"),
                 "lock", "spec",
                 "missing key", id="lock_rows_missing"),
    pytest.param(lambda spec, locked: locked.pop("corner"),
                 "lock", "corner",
                 "missing key", id="lock_corners_missing"),
    pytest.param(lambda spec, locked: row(locked, "delay").pop("name"),
                 "lock", "spec.2.name",
                 "missing key", id="lock_row_unnamed"),
    pytest.param(lambda spec, locked: locked["spec"].append(row(locked, "delay")),
                 "lock", "spec.delay",
                 "named twice", id="lock_row_twice"),
    pytest.param(lambda spec, locked: row(locked, "delay").pop("max"),
                 "lock", "spec.delay",
                 "needs min or max", id="lock_row_unbounded"),
    pytest.param(lambda spec, locked: row(locked, "delay").update(max="700"),
                 "lock", "spec.delay.max",
                 "is not a number", id="lock_bound_as_text"),
    pytest.param(lambda spec, locked: corner(locked, "tt").pop("vdd"),
                 "lock", "corner.tt.vdd",
                 "missing key", id="lock_corner_without_supply"),
    pytest.param(lambda spec, locked: corner(locked, "ss_hot").pop("process"),
                 "lock", "corner.ss_hot.process",
                 "missing key", id="lock_corner_without_process"),
]


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("change, named, key, says", CHANGES)
def test_change_is_refused(name, change, named, key, says, tmp_path):
    data, locked = good_kit(name), good_lock(name)
    change(data["specification"], locked)
    files = {
        "kit": write_kit(data, tmp_path / f"{name}.yaml"),
        "lock": write_lock(locked, tmp_path / default_path(name).name),
    }
    corners = {entry["name"]: entry for entry in locked.get("corner", [])}

    message = refusal(files["kit"], files["lock"])
    assert message.startswith(f"{files[named]}: {key}: "), message
    assert says.format(lock=files["lock"], **corners) in message, message


# LOCK FILES

@pytest.mark.parametrize("name", KITS)
def test_missing_lock_is_refused(name, tmp_path):
    lock_file = tmp_path / default_path(name).name
    assert refusal(ROOT / "kits" / f"{name}.yaml", lock_file) == f"{lock_file}: no such lock file"


@pytest.mark.parametrize("name", KITS)
def test_garbled_lock_is_refused(name, tmp_path):
    lock_file = tmp_path / default_path(name).name
    lock_file.write_text(GARBLED)
    assert refusal(ROOT / "kits" / f"{name}.yaml", lock_file).startswith(f"{lock_file}: not readable TOML (")


# The bench decks take their corners through the same reader
@pytest.mark.parametrize("name", KITS)
def test_deck_corners_refuse_a_garbled_lock(name, tmp_path):
    lock_file = tmp_path / "signoff" / default_path(name).name
    lock_file.parent.mkdir()
    lock_file.write_text(GARBLED)
    with pytest.raises(KitError, match="not readable TOML"):
        decks.corners(kit.load(name), root=tmp_path)
