import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from shuttra import primitives
from shuttra.kit import KITS, ROOT, load
from shuttra.views import __main__ as command
from shuttra.views import lef

# Routing layers by role, as each kit's technology LEF names them
LAYERS = {
    "sg13g2": {"metal1": "Metal1", "metal2": "Metal2"},
    "sky130": {"local": "li1", "metal1": "met1", "metal2": "met2"},
}

# Ports of each cell in the plan's order, and the USE of each port that is no signal
PORTS = {
    "diffpair": ["DA", "DB", "GA", "GB", "S", "B"],
    "ptap_ring": ["VSS"],
    "nmos_device": ["D", "G", "S", "VSS"],
    "pmos_device": ["D", "G", "S", "VDD"],
}
USES = {"B": "GROUND", "VSS": "GROUND", "VDD": "POWER"}


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load(request.param)


# SAMPLE LAYOUT
# In database units of 1 nm. The box runs from (-500, -400) to (2200, 2100), and the two
# unlabelled metal1 pieces of the hook merge into one L.
VSS = (-500, -400, 2200, -100)
OUT = (500, 600, 1700, 900)
OUT_LABEL = (500, 600, 800, 900)
HOOK = [(0, 600, 300, 1500), (0, 1200, 1200, 1500)]
LOOSE_METAL2 = (1000, 1800, 1500, 2100)
LOCAL = (1500, 1000, 2000, 1300)


def sample(kit, labelled=True):
    layout = kit.tech.new_layout()
    top = layout.create_cell("lef_sample")

    def draw(role, corners):
        top.shapes(kit.tech.layer(layout, role)).insert(db.Box(*corners))

    draw("metal1", VSS)
    for piece in HOOK:
        draw("metal1", piece)
    draw("metal2", OUT)
    draw("metal2", LOOSE_METAL2)
    if "local" in kit.tech.roles:
        draw("local", LOCAL)
    if labelled:
        kit.tech.label(top, "metal1", db.Box(*VSS), "VSS")
        kit.tech.label(top, "metal2", db.Box(*OUT_LABEL), "OUT")
    return layout, top


def microns(corners):
    return tuple(round(value / 1000, 3) for value in corners)


def area(rects):
    """RECTs given in um as one merged region in nm, and whether any two of them overlap."""
    boxes = [db.Box(*(round(value * 1000) for value in rect)) for rect in rects]
    region = db.Region(boxes)
    return region.merged(), region.area() != sum(box.area() for box in boxes)


# LEF TEXT

def layers(block):
    """The RECTs of a PORT or OBS block by LEF layer, each as (left, bottom, right, top) in um."""
    found = {}
    layer = None
    for line in block.splitlines():
        named = re.match(r"\s*LAYER (\S+) ;$", line)
        rect = re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;$", line)
        if named:
            layer = named[1]
            found[layer] = []
        elif rect:
            found[layer].append(tuple(round(float(value), 3) for value in rect.groups()))
    return {name: sorted(rects) for name, rects in found.items()}


def pins(text):
    """{pin: (direction, use, rects by layer)}."""
    found = {}
    for name, body in re.findall(r"(?ms)^  PIN (\S+)\n(.*?)^  END \1$", text):
        direction = re.search(r"DIRECTION (\S+) ;", body)[1]
        use = re.search(r"USE (\S+) ;", body)[1]
        found[name] = (direction, use, layers(body))
    return found


def obstructions(text):
    block = re.search(r"(?ms)^  OBS\n(.*?)^  END$", text)
    return layers(block[1]) if block else {}


# SAMPLE CELL

def test_size_and_origin_are_the_cell_box(kit):
    text = lef.render(kit, *sample(kit))
    assert re.search(r"(?m)^MACRO lef_sample$", text)
    assert re.search(r"(?m)^  CLASS BLOCK ;$", text)
    assert re.search(r"(?m)^  SIZE (\S+) BY (\S+) ;$", text).groups() == ("2.700", "2.500")
    assert re.search(r"(?m)^  ORIGIN (\S+) (\S+) ;$", text).groups() == ("0.500", "0.400")
    assert re.search(r"(?m)^END lef_sample$", text)


# A pin takes the whole piece of metal its label sits on, however small the label's pin shape
def test_pins_land_where_they_are_drawn(kit):
    names = LAYERS[kit.name]
    assert pins(lef.render(kit, *sample(kit))) == {
        "VSS": ("INOUT", "GROUND", {names["metal1"]: [microns(VSS)]}),
        "OUT": ("INOUT", "SIGNAL", {names["metal2"]: [microns(OUT)]}),
    }


# The L may be cut either way into rectangles, so its RECTs are held to its area
def test_unlabelled_metal_lands_in_obstructions(kit):
    names = LAYERS[kit.name]
    found = obstructions(lef.render(kit, *sample(kit)))
    assert sorted(found) == sorted(names.values())
    hook, overlapping = area(found[names["metal1"]])
    assert not overlapping
    assert (hook ^ db.Region([db.Box(*piece) for piece in HOOK])).is_empty()
    assert found[names["metal2"]] == [microns(LOOSE_METAL2)]
    if "local" in names:
        assert found[names["local"]] == [microns(LOCAL)]


def test_cell_without_labels_fails(kit):
    with pytest.raises(lef.LefError, match="^lef_sample: no port is labelled on metal"):
        lef.render(kit, *sample(kit, labelled=False))


def test_label_off_its_metal_fails(kit):
    layout, top = sample(kit)
    _pin, note = kit.tech.pins["metal2"]
    top.shapes(kit.tech.layer(layout, note)).insert(db.Text("IN", db.Trans(-400, 1000)))
    with pytest.raises(lef.LefError, match=r"^lef_sample: label IN at \(-0\.400, 1\.000\) um is on no metal2"):
        lef.render(kit, layout, top)


def test_metal_off_the_rectangles_fails(kit):
    layout, top = sample(kit)
    corner = [db.Point(1800, 1800), db.Point(2100, 1800), db.Point(1800, 2100)]
    top.shapes(kit.tech.layer(layout, "metal2")).insert(db.Polygon(corner))
    with pytest.raises(lef.LefError, match=r"^lef_sample: the metal2 piece within 1\.800 1\.800 2\.100 2\.100 um "
                                           r"is no rectangle"):
        lef.render(kit, layout, top)


# BUILT CELLS

@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    out = tmp_path_factory.mktemp(kit.name)
    done = subprocess.run([sys.executable, "-m", "shuttra.views", "--kit", kit.name, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out / kit.name


def test_views_write_a_lef_for_every_built_cell(kit, views):
    built = sorted(primitives.built_name(kit, cell) for cell in kit.primitives)
    assert sorted(path.name for path in (views / "lef").iterdir()) == [f"{name}.lef" for name in built]


@pytest.mark.parametrize("cell", PORTS)
def test_built_cell_has_a_pin_for_every_port(kit, views, cell):
    name = primitives.built_name(kit, cell)
    text = (views / "lef" / f"{name}.lef").read_text()
    assert re.search(rf"(?m)^MACRO {name}$", text)
    found = pins(text)
    assert sorted(found) == sorted(PORTS[cell])
    for port, (direction, use, rects) in found.items():
        assert direction == "INOUT", port
        assert use == USES.get(port, "SIGNAL"), port
        assert rects and set(rects) <= set(LAYERS[kit.name].values()), port


# The old views, their LEFs too, go with the failed build
def test_unlabelled_cell_fails_the_whole_build(kit, views, tmp_path, monkeypatch):
    shutil.copytree(views, tmp_path / kit.name)
    build_ring = primitives.BUILDERS["ptap_ring"]

    def unlabelled(ring_kit, params, layout, top):
        build_ring(ring_kit, params, layout, top)
        for _pin, note in ring_kit.tech.pins.values():
            top.shapes(ring_kit.tech.layer(layout, note)).clear()

    monkeypatch.setitem(primitives.BUILDERS, "ptap_ring", unlabelled)
    name = primitives.built_name(kit, "ptap_ring")
    with pytest.raises(lef.LefError, match=f"^{name}: no port is labelled on metal"):
        command.main(["--kit", kit.name, "--out", str(tmp_path)])
    assert sorted(path.name for path in tmp_path.iterdir()) == [kit.name]
    assert list((tmp_path / kit.name).iterdir()) == []
