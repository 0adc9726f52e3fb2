from pathlib import Path

import pytest
import yaml

from shuttra import kit
from shuttra.kit import KitError

ROOT = Path(__file__).resolve().parents[1]
GOOD = ROOT / "kits" / "sg13g2.yaml"
CASES = ROOT / "tests" / "cases"
KEY_CASES = yaml.safe_load((CASES / "kit_cases.yaml").read_text())
FILE_CASES = yaml.safe_load((CASES / "kit_files.yaml").read_text())


def params(cases):
    return [pytest.param(case, id=case["name"]) for case in cases]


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


def reason(path, key=None, name=None):
    """Loads a bad kit, by name or path, and returns the reason after its file and key."""
    with pytest.raises(KitError) as caught:
        kit.load(name or str(path))
    message = str(caught.value)
    prefix = f"{path}: {key}: " if key is not None else f"{path}: "
    assert message.startswith(prefix), message
    return message[len(prefix):]


# GOOD KIT

def test_good_kit_loads():
    loaded = kit.load("sg13g2")
    assert loaded.name == "sg13g2"
    assert loaded.signoff_kit == "ihp-sg13g2"
    assert loaded.source == GOOD
    assert loaded.path.is_dir()
    assert set(loaded.primitives) == {"diffpair", "ptap_ring"}


# The bad cases are rewritten by yaml.safe_dump, so we show that the rewrite alone keeps a good kit good
def test_rewritten_good_kit_loads(tmp_path):
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(yaml.safe_load(GOOD.read_text()), sort_keys=False))
    assert kit.load(str(path)).primitives == kit.load("sg13g2").primitives


# ONE BAD KEY

@pytest.mark.parametrize("case", params(KEY_CASES))
def test_bad_key_is_refused(case, tmp_path, monkeypatch):
    for name, value in case.get("environment", {}).items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)

    # An unexpanded kit path is relative, so we load from an empty folder
    monkeypatch.chdir(tmp_path)

    path = tmp_path / "sg13g2.yaml"
    data = edit(yaml.safe_load(GOOD.read_text()), case["key"], case)
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    assert case["says"] in reason(path, case["names"])


def test_small_fingers_refused_for_different_reasons(tmp_path):
    reasons = {}
    for width in (0.295, 0.29):
        path = tmp_path / f"finger_{width}.yaml"
        data = yaml.safe_load(GOOD.read_text())
        data["primitives"]["diffpair"]["finger_width"] = width
        path.write_text(yaml.safe_dump(data, sort_keys=False))
        reasons[width] = reason(path, "primitives.diffpair.finger_width")

    assert reasons[0.295] != reasons[0.29]
    assert "contacts" in reasons[0.295]
    assert "contacts" not in reasons[0.29]
    assert "minimum" in reasons[0.29]


# WHOLE FILES

@pytest.mark.parametrize("case", params(FILE_CASES))
def test_bad_file_is_refused(case, tmp_path):
    path = tmp_path / "sg13g2.yaml"
    if "text" in case:
        path.write_text(case["text"])
    elif not case.get("absent"):
        path.write_text(GOOD.read_text().replace(case["replace"]["old"], case["replace"]["new"]))
    assert case["says"] in reason(path, case.get("names"))


# A replacement that no longer finds its text would leave the good kit unchanged
@pytest.mark.parametrize("case", [c for c in FILE_CASES if "replace" in c], ids=lambda c: c["name"])
def test_file_edits_find_their_text(case):
    assert GOOD.read_text().count(case["replace"]["old"]) == 1


def test_kit_name_without_file():
    path = ROOT / "kits" / "nokit.yaml"
    assert not path.exists()
    assert "no such kit file" in reason(path, name="nokit")
