from pathlib import Path

import klayout.db as db
import pytest
import yaml

from shuttra import kit, primitives
from shuttra.kit import KitError
from shuttra.kit.geometry import um
from shuttra.primitives import rings

ROOT = Path(__file__).resolve().parents[1]
KITS = {"sg13g2": "ihp-sg13g2", "sky130": "sky130"}
CELLS = {"diffpair", "ptap_ring", "nmos_device", "pmos_device", "crosspair_nmos", "crosspair_pmos", "mirror_nmos",
         "mirror_pmos", "nwell_ring", "dummy_row_nmos", "dummy_row_pmos"}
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


def value_at(loaded, dotted):
    node = {"primitives": loaded.primitives, "comparator": loaded.comparator,
            "specification": loaded.specification}
    for part in dotted.split("."):
        node = node[part]
    return node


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

@pytest.mark.parametrize("name, case", [p for p in for_kits(KEY_CASES) if "says" in p.values[1]])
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
    assert value_at(kit.load(str(path)), case["key"]) == limit


# GOOD VALUES

@pytest.mark.parametrize("name, case", [p for p in for_kits(KEY_CASES) if "says" not in p.values[1]])
def test_good_value_is_accepted(name, case, tmp_path):
    path = rewrite(name, tmp_path / f"{name}.yaml", case)
    assert value_at(kit.load(str(path)), case["key"]) == case["value"]


# RING OPENINGS
# The least opening takes each layer's hole to be the opening less the layer's reach on
# both sides, so every layer the ring draws must stay out of that hole
@pytest.mark.parametrize("cell", rings.CELLS)
@pytest.mark.parametrize("name", KITS)
def test_ring_layers_stay_out_of_their_holes(name, cell):
    loaded = kit.load(name)
    kind = rings.CELLS[cell][0]
    params = loaded.primitives[cell]
    least, _ = rings.least_opening(loaded.tech, um(params["tap_width"]), kind)
    params["inner_width"] = params["inner_height"] = least / 1000
    layout, top = primitives.build(loaded, cell)

    # The cell's box starts at the origin, so the opening is found as the tap loop's hole
    tap = db.Region(top.begin_shapes_rec(loaded.tech.layer(layout, "tap"))).merged()
    loop = next(polygon for polygon in tap.each() if polygon.holes())
    opening = db.Polygon(list(loop.each_point_hole(0))).bbox()
    assert (opening.width(), opening.height()) == (least, least)
    for role, reach, _, _ in loaded.tech.tap_loop_rules(um(params["tap_width"]), kind):
        shapes = db.Region(top.begin_shapes_rec(loaded.tech.layer(layout, role)))
        assert not shapes.is_empty(), f"the ring draws no {role}"
        inside = shapes & db.Region(opening.enlarged(-reach, -reach))
        assert inside.is_empty(), f"{role} reaches further into the hole than {reach} nm"


# A strap wider than each kit's wide-metal widths takes the wider metal1 space
@pytest.mark.parametrize("name, width, rule", [
    ("sg13g2", 0.3, "M1.b"),
    ("sg13g2", 0.305, "M1.e"),
    ("sg13g2", 10.0, "M1.e"),
    ("sg13g2", 10.005, "M1.f"),
    ("sky130", 3.0, "m1.2"),
    ("sky130", 3.005, "m1.3b"),
])
def test_metal1_space_of_wide_straps(name, width, rule):
    found = {role: space for role, _, space, _ in kit.load(name).tech.tap_loop_rules(um(width))}
    assert found["metal1"][0] == rule


# The implant sets the least opening under a 10 um strap and metal1 above it
@pytest.mark.parametrize("width, least, rule", [(10.0, 370, "pSD.b"), (10.005, 600, "M1.f")])
def test_least_opening_takes_the_widest_need(width, least, rule):
    found, reason = rings.least_opening(kit.load("sg13g2").tech, um(width))
    assert found == least
    assert reason.startswith(f"the kit's {rule} space")


# Both kits' straps need more than the least device width, so a made-up size takes the other branch
def test_least_finger_names_what_sets_it():
    sizes = {"min_width": 2.0, "model": "nokit_nmos"}
    assert primitives.least_finger(sizes, 1.29, "the straps") == (2.0, "the least width of nokit_nmos")
    assert primitives.least_finger(sizes, 2.005, "the straps") == (2.005, "the straps")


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


def test_unknown_kit_name_lists_the_known_kits():
    path = ROOT / "kits" / "nokit.yaml"
    assert not path.exists()
    assert reason(path, name="nokit") == "no such kit file, and 'nokit' is not one of the known kits sg13g2, sky130"


def test_known_kit_name_without_file(tmp_path):
    with pytest.raises(KitError) as caught:
        kit.load("sg13g2", root=tmp_path)
    assert str(caught.value) == f"{tmp_path / 'kits' / 'sg13g2.yaml'}: no such kit file"
