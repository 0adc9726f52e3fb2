from pathlib import Path

import klayout.db as db
import pytest
import yaml

from shuttra import kit, primitives
from shuttra.kit import KitError
from shuttra.kit.geometry import um

ROOT = Path(__file__).resolve().parents[1]
KITS = {"sg13g2": "ihp-sg13g2", "sky130": "sky130"}
CELLS = {"diffpair", "ptap_ring", "nmos_device", "pmos_device"}
CASES = ROOT / "tests" / "cases"
KEY_CASES = yaml.safe_load((CASES / "kit_cases.yaml").read_text())
FILE_CASES = yaml.safe_load((CASES / "kit_files.yaml").read_text())


def good(name):
    return ROOT / "kits" / f"{name}.yaml"


def for_kits(cases):
    """Each case once for every kit it runs on, with that kit's own fields over the shared ones."""
    found = []
    for case in cases:
        shared = {key: value for key, value in case.items() if key not in KITS}
        for name in case.get("kits", KITS):
            found.append(pytest.param(name, shared | case.get(name, {}), id=f"{name}-{case['name']}"))
    return found


def edit(data, dotted, case):
    *parents, last = dotted.split(".")
    node = data
    for part in parents:
        node = node[part]
    if case.get("delete"):
        del node[last]
    else:
        node[last] = case["value"]
    return data


def rewrite(name, path, case):
    """Writes the good kit `name` to `path` with the case's one key edited."""
    data = edit(yaml.safe_load(good(name).read_text()), case["key"], case)
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def reason(path, key=None, name=None):
    """Loads a bad kit, by name or path, and returns the reason after its file and key."""
    with pytest.raises(KitError) as caught:
        kit.load(name or str(path))
    message = str(caught.value)
    prefix = f"{path}: {key}: " if key is not None else f"{path}: "
    assert message.startswith(prefix), message
    return message[len(prefix):]


# GOOD KITS

@pytest.mark.parametrize("name", KITS)
def test_good_kit_loads(name):
    loaded = kit.load(name)
    assert loaded.name == name
    assert loaded.signoff_kit == KITS[name]
    assert loaded.source == good(name)
    assert loaded.path.is_dir()
    assert set(loaded.primitives) == CELLS
    assert set(loaded.comparator) == {"preamplifier", "latch", "output"}


# The bad cases are rewritten by yaml.safe_dump, so we show that the rewrite alone keeps a good kit good
@pytest.mark.parametrize("name", KITS)
def test_rewritten_good_kit_loads(name, tmp_path):
    path = tmp_path / f"{name}.yaml"
    path.write_text(yaml.safe_dump(yaml.safe_load(good(name).read_text()), sort_keys=False))
    assert kit.load(str(path)).primitives == kit.load(name).primitives


# ONE BAD KEY

@pytest.mark.parametrize("name, case", for_kits(KEY_CASES))
def test_bad_key_is_refused(name, case, tmp_path, monkeypatch):
    for variable, value in case.get("environment", {}).items():
        if value is None:
            monkeypatch.delenv(variable, raising=False)
        else:
            monkeypatch.setenv(variable, value)

    # An unexpanded kit path is relative, so we load from an empty folder
    monkeypatch.chdir(tmp_path)

    path = rewrite(name, tmp_path / f"{name}.yaml", case)
    assert case["says"] in reason(path, case["names"])


# LIMITS
# Each case with a least value is one step under it, each with a most value one step
# over it, and the kit loads at that value

@pytest.mark.parametrize("name, case", [p for p in for_kits(KEY_CASES) if {"least", "most"} & p.values[1].keys()])
def test_limit_value_is_accepted(name, case, tmp_path):
    bound = "least" if "least" in case else "most"
    limit = case[bound]
    step = 1 if isinstance(limit, int) else kit.load(name).tech.grid
    assert (limit - case["value"]) * (1 if bound == "least" else -1) == pytest.approx(step)

    path = rewrite(name, tmp_path / f"{name}.yaml", {"key": case["key"], "value": limit})
    loaded = kit.load(str(path))
    node = {"primitives": loaded.primitives, "comparator": loaded.comparator,
            "specification": loaded.specification}
    for part in case["key"].split("."):
        node = node[part]
    assert node == limit


# A ring's sides face each other across its inside, so the least inside the loader
# accepts must keep the kit's tap and metal1 spacing across it. Listed miss: the loader
# takes the least diffusion width as the least inside, which the issue on checks and
# loader limits replaces with the least opening from the kit's rules.
@pytest.mark.xfail(strict=True, reason="listed miss: the least ring inside breaks the kit's spacing")
@pytest.mark.parametrize("name", KITS)
def test_ring_at_the_least_inside_keeps_its_spacing(name):
    loaded = kit.load(name)
    least = next(case["least"] for case in KEY_CASES if case["name"] == "inner_width_below_minimum")
    loaded.primitives["ptap_ring"]["inner_width"] = least
    layout, top = primitives.build(loaded, "ptap_ring")
    for role, rule in (("tap", "diffusion.space"), ("metal1", "metal1.space")):
        shapes = db.Region(top.begin_shapes_rec(loaded.tech.layer(layout, role)))
        too_close = shapes.space_check(um(loaded.tech.rules[rule]))
        assert too_close.is_empty(), f"{role} of a ring {least} um wide inside breaks {rule}"


# Only the SG13G2 PCells leave a finger uncontacted
def test_small_fingers_refused_for_different_reasons(tmp_path):
    reasons = {}
    for width in (0.295, 0.29):
        case = {"key": "primitives.diffpair.finger_width", "value": width}
        path = rewrite("sg13g2", tmp_path / f"finger_{width}.yaml", case)
        reasons[width] = reason(path, case["key"])

    assert reasons[0.295] != reasons[0.29]
    assert "contacts" in reasons[0.295]
    assert "contacts" not in reasons[0.29]
    assert "minimum" in reasons[0.29]


# WHOLE FILES

@pytest.mark.parametrize("name, case", for_kits(FILE_CASES))
def test_bad_file_is_refused(name, case, tmp_path):
    path = tmp_path / f"{name}.yaml"
    if "text" in case:
        path.write_text(case["text"])
    elif not case.get("absent"):
        path.write_text(good(name).read_text().replace(case["replace"]["old"], case["replace"]["new"]))
    assert case["says"] in reason(path, case.get("names"))


# A replacement that no longer finds its text would leave the good kit unchanged
@pytest.mark.parametrize("name, case", [p for p in for_kits(FILE_CASES) if "replace" in p.values[1]])
def test_file_edits_find_their_text(name, case):
    assert good(name).read_text().count(case["replace"]["old"]) == 1


def test_kit_name_without_file():
    path = ROOT / "kits" / "nokit.yaml"
    assert not path.exists()
    assert "no such kit file" in reason(path, name="nokit")
