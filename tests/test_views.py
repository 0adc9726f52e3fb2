import dataclasses
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest
import yaml

from shuttra import primitives
from shuttra.kit import KitError, ROOT, load
from shuttra.views import __main__ as command
from shuttra.views import names as names_module
from shuttra.views.names import configuration

# Device models and finger parameter of each kit
KITS = {
    "sg13g2": ({"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}, "ng"),
    "sky130": ({"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}, "nf"),
}

# Kind of each cell's devices; a ring alone has none
CELLS = {"diffpair": "nmos", "ptap_ring": None, "nmos_device": "nmos", "pmos_device": "pmos",
         "crosspair_nmos": "nmos", "crosspair_pmos": "pmos", "mirror_nmos": "nmos", "mirror_pmos": "pmos",
         "nwell_ring": None, "dummy_row_nmos": "nmos", "dummy_row_pmos": "pmos"}

# Ports of each cell in the plan's order
PORTS = {
    "diffpair": ["DA", "DB", "GA", "GB", "S", "B"],
    "ptap_ring": ["VSS"],
    "nmos_device": ["D", "G", "S", "VSS"],
    "pmos_device": ["D", "G", "S", "VDD"],
    "crosspair_nmos": ["DA", "DB", "S", "B"],
    "crosspair_pmos": ["DA", "DB", "S", "B"],
    "mirror_nmos": ["IN", "OUT", "S", "B"],
    "mirror_pmos": ["IN", "OUT", "S", "B"],
    "nwell_ring": ["VDD"],
    "dummy_row_nmos": ["VSS"],
    "dummy_row_pmos": ["VDD"],
}

# Cells that draw their ring or tap with a ring cell's tap width, and that ring cell
BORROW_TAP_WIDTH = {"diffpair": "ptap_ring", "nmos_device": "ptap_ring", "pmos_device": "ptap_ring",
                    "crosspair_nmos": "ptap_ring", "crosspair_pmos": "nwell_ring", "mirror_nmos": "ptap_ring",
                    "mirror_pmos": "nwell_ring", "dummy_row_nmos": "ptap_ring", "dummy_row_pmos": "nwell_ring"}


def build(tmp_path, environment, kit="sg13g2"):
    return subprocess.run(
        [sys.executable, "-m", "shuttra.views", "--kit", kit, "--out", str(tmp_path / "out")],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


# Each build goes over views of older names, which it must not leave behind
@pytest.fixture(scope="module", params=KITS)
def views(request, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp(request.param)
    out = tmp_path / "out" / request.param
    for folder, stale in (("gds", "diffpair.gds"), ("spice", "diffpair.spice"), ("benches", "old.sp")):
        (out / folder).mkdir(parents=True)
        (out / folder / stale).write_text("")
    done = build(tmp_path, os.environ, request.param)
    assert done.returncode == 0, done.stderr
    return load(request.param), out


def names(kit):
    return {cell: primitives.built_name(kit, cell) for cell in kit.primitives}


# CELLS AND PORTS

@pytest.mark.parametrize("cell", CELLS)
def test_views_build_every_primitive(views, cell):
    kit, out = views
    name = names(kit)[cell]
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    assert [each.name for each in layout.each_cell()] == [name]
    assert not layout.top_cell().bbox().empty()
    spice = (out / "spice" / f"{name}.spice").read_text()
    assert ("\nX" in spice) == bool(CELLS[cell])


@pytest.mark.parametrize("cell", CELLS)
def test_cell_box_starts_at_the_origin_in_the_gds_and_the_lef(views, cell):
    kit, out = views
    name = names(kit)[cell]
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0, 0), box
    lef = (out / "lef" / f"{name}.lef").read_text()
    assert re.search(r"(?m)^  ORIGIN (\S+) (\S+) ;$", lef).groups() == ("0.000", "0.000")
    assert re.search(r"(?m)^  SIZE (\S+) BY (\S+) ;$", lef).groups() == (f"{box.width():.3f}", f"{box.height():.3f}")


@pytest.mark.parametrize("cell", CELLS)
def test_gds_labels_every_port_on_metal(views, cell):
    kit, out = views
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{names(kit)[cell]}.gds"))
    top = layout.top_cell()
    labels = []
    for metal, (pin, note) in kit.tech.pins.items():
        drawn = db.Region(top.begin_shapes_rec(kit.tech.layer(layout, metal)))
        pins = db.Region(top.begin_shapes_rec(kit.tech.layer(layout, pin)))
        for text in db.Texts(top.begin_shapes_rec(kit.tech.layer(layout, note))).each():
            spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
            assert spot.inside(drawn).count() == 1, f"{text.string} is off {metal}"
            assert spot.inside(pins).count() == 1, f"{text.string} is off the {metal} pin"
            labels.append(text.string)
    assert sorted(labels) == sorted(PORTS[cell])


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_names_the_cell_and_its_ports(views, cell):
    kit, out = views
    name = names(kit)[cell]
    lines = (out / "spice" / f"{name}.spice").read_text().splitlines()
    assert lines[0] == f".subckt {name} {' '.join(PORTS[cell])}"
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("cell", [cell for cell, kind in CELLS.items() if kind])
def test_spice_uses_the_kit_models_and_finger_parameter(views, cell):
    kit, out = views
    models, fingers = KITS[kit.name]
    devices = [line.split() for line in (out / "spice" / f"{names(kit)[cell]}.spice").read_text().splitlines()
               if line.startswith("X")]
    assert devices
    for words in devices:
        assert words[5] == models[CELLS[cell]], words
        assert [word.split("=")[0] for word in words[6:]] == ["w", "l", fingers], words


def test_build_holds_exactly_the_cells_of_the_kit(views):
    kit, out = views
    built = sorted(names(kit).values())
    assert sorted(path.stem for path in (out / "gds").iterdir()) == built
    assert sorted(path.stem for path in (out / "spice").iterdir()) == sorted(built + ["comparator"])
    assert sorted(path.stem for path in (out / "benches").iterdir()) == ["decide", "delay", "energy", "kickback", "noise", "offset", "op", "overdrive"]
    assert sorted(path.name for path in out.parent.iterdir()) == [kit.name]


def test_signoff_configuration_names_the_built_cells(views):
    kit, out = views
    built = sorted(path.stem for path in (out / "gds").iterdir())
    with open(ROOT / "signoff" / f"comparator-{kit.name}.toml", "rb") as file:
        configuration = tomllib.load(file)
    assert sorted(configuration["library"]["cells"]) == built
    assert sorted(cell["name"] for cell in configuration["cell"]) == sorted(built + ["comparator"])


# BUILT NAMES

def resized(kit, cell, key, value):
    """`kit` with one size of one primitive changed, its tech shared."""
    entries = {**kit.primitives, cell: {**kit.primitives[cell], key: value}}
    return dataclasses.replace(kit, primitives=entries)


def test_two_sizes_of_one_primitive_sit_in_one_layout(views):
    kit, _ = views
    built = [primitives.build(each, "diffpair") for each in (kit, resized(kit, "diffpair", "fingers", 8))]
    for layout, top in built:
        assert [cell.name for cell in layout.each_cell()] == [top.name]

    target = kit.tech.new_layout()
    holder = target.create_cell("holder")
    x = 0
    for _, top in built:
        placed = target.create_cell(top.name)
        placed.copy_tree(top)
        holder.insert(db.CellInstArray(placed.cell_index(), db.Trans(x, 0)))
        x += 2 * top.bbox().width()
    found = sorted(cell.name for cell in target.each_cell())
    assert found == sorted(["holder", built[0][1].name, built[1][1].name])
    assert built[0][1].name != built[1][1].name


def test_tag_is_the_sha1_of_the_drawn_sizes_in_any_process(views):
    kit, _ = views
    entries = yaml.safe_load(kit.source.read_text())["primitives"]
    script = ("import sys; from shuttra import primitives; from shuttra.kit import load; "
              "kit = load(sys.argv[1]); "
              "print(' '.join(primitives.built_name(kit, cell) for cell in kit.primitives))")
    done = subprocess.run([sys.executable, "-c", script, kit.name], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    expected = []
    for cell in kit.primitives:
        sizes = {cell: entries[cell]}
        if cell in BORROW_TAP_WIDTH:
            ring = BORROW_TAP_WIDTH[cell]
            sizes[ring] = {"tap_width": entries[ring]["tap_width"]}

        # Numbers go in as floats, so that 4 and 4.0 in the kit file give one tag
        sizes = {owner: {key: float(value) if isinstance(value, int) else value
                         for key, value in entry.items()}
                 for owner, entry in sizes.items()}
        text = json.dumps(sizes, sort_keys=True, separators=(",", ":"))
        expected.append(f"{cell}_{kit.name}_{hashlib.sha1(text.encode()).hexdigest()[:6]}")
    assert done.stdout.split() == expected
    assert list(names(kit).values()) == expected


def changed(value):
    if isinstance(value, str):
        return value + "X"
    return value + 1 if isinstance(value, int) else round(value + 0.005, 6)


@pytest.mark.parametrize("cell", CELLS)
def test_tag_follows_every_drawn_size(views, cell):
    kit, _ = views
    name = primitives.built_name(kit, cell)
    drawn = [(cell, key) for key in kit.primitives[cell]]
    if cell in BORROW_TAP_WIDTH:
        drawn.append((BORROW_TAP_WIDTH[cell], "tap_width"))
    for owner, key in drawn:
        other = resized(kit, owner, key, changed(kit.primitives[owner][key]))
        assert primitives.built_name(other, cell) != name, f"{owner}.{key}"


# A size the cell is not drawn from leaves its layout and so its name as they were
@pytest.mark.parametrize("cell", CELLS)
def test_sizes_of_other_primitives_leave_the_cell_alone(views, cell):
    kit, _ = views
    layout, _ = primitives.build(kit, cell)
    for owner, entry in kit.primitives.items():
        for key, value in entry.items():
            borrowed = (owner, key) == (BORROW_TAP_WIDTH.get(cell), "tap_width")
            if owner == cell or borrowed or isinstance(value, str):
                continue
            other = resized(kit, owner, key, changed(value))
            assert primitives.built_name(other, cell) == primitives.built_name(kit, cell)
            again, _ = primitives.build(other, cell)
            same = db.LayoutDiff().compare(layout, again, db.LayoutDiff.Silent)
            assert same, f"{owner}.{key} redraws {cell}"


@pytest.mark.parametrize("name, cell", [
    ("diffpair_sg13g2_fe4ca3", "diffpair"),
    ("nmos_device_sky130_043e1d", "nmos_device"),
    ("nwell_ring_sg13g2_dbff2b", "nwell_ring"),
    ("dummy_row_pmos_sky130_b2c7a3", "dummy_row_pmos"),
    ("ptap_ring", "ptap_ring"),
    ("diffpair_sg13g2", None),
    ("mirror_sg13g2_fe4ca3", None),
])
def test_built_name_maps_back_to_its_primitive(name, cell):
    assert primitives.primitive_of(name) == cell


# FAILED BUILDS

def with_extracted(kit, out, tmp_path):
    """A copy of the built views under `tmp_path`, with a netlist extracted from them."""
    shutil.copytree(out, tmp_path / kit.name)
    (tmp_path / kit.name / "extracted").mkdir()
    (tmp_path / kit.name / "extracted" / f"{names(kit)['diffpair']}.spice").write_text(".end\n")


def test_failed_build_leaves_no_views(views, tmp_path, monkeypatch, capsys):
    kit, out = views
    with_extracted(kit, out, tmp_path)

    # The ring is the second cell, so the diffpair is already written aside when it fails
    assert list(kit.primitives)[:2] == ["diffpair", "ptap_ring"]

    def fail(*_):
        raise RuntimeError("the ring cannot be drawn")

    monkeypatch.setitem(primitives.BUILDERS, "ptap_ring", fail)
    with pytest.raises(RuntimeError, match="the ring cannot be drawn"):
        command.main(["--kit", kit.name, "--out", str(tmp_path)])
    assert capsys.readouterr().out.startswith(f"{primitives.built_name(kit, 'diffpair')}: ")
    assert sorted(path.name for path in tmp_path.iterdir()) == [kit.name]
    assert list((tmp_path / kit.name).iterdir()) == []


def test_kit_that_does_not_load_leaves_no_views(views, tmp_path, monkeypatch):
    kit, out = views
    with_extracted(kit, out, tmp_path)

    def refuse(_):
        raise KitError(f"kits/{kit.name}.yaml: primitives: must be a mapping")

    monkeypatch.setattr(command, "load", refuse)
    assert command.main(["--kit", kit.name, "--out", str(tmp_path)]) == 2
    assert list((tmp_path / kit.name).iterdir()) == []


def test_build_over_old_netlists_removes_them(views, tmp_path):
    kit, out = views
    with_extracted(kit, out, tmp_path)
    assert command.main(["--kit", kit.name, "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in (tmp_path / kit.name).iterdir()) == sorted(command.FOLDERS)


# NAMES IN THE SIGNOFF CONFIGURATION

def test_names_follow_a_change_of_size(views):
    kit, _ = views
    text = configuration(kit).read_text()
    wider = resized(kit, "diffpair", "fingers", kit.primitives["diffpair"]["fingers"] + 4)
    old, new = names(kit)["diffpair"], names(wider)["diffpair"]
    renamed, changed = names_module.rename(wider, text)
    assert changed == [(old, new)]
    assert renamed == text.replace(old, new)
    assert renamed.count(new) == 2
    assert names_module.rename(wider, renamed) == (renamed, [])


def test_names_leave_a_configuration_up_to_date_alone(views):
    kit, _ = views
    text = configuration(kit).read_text()
    assert names_module.rename(kit, text) == (text, [])


def test_names_refuse_a_cell_the_kit_does_not_hold(views):
    kit, _ = views
    text = configuration(kit).read_text() + f'\n[[cell]]\nname = "resistor_pair_{kit.name}_000000"\n'
    with pytest.raises(names_module.NamesError, match="names resistor_pair, which"):
        names_module.rename(kit, text)


def test_names_refuse_a_configuration_without_a_primitive(views):
    kit, _ = views
    text = configuration(kit).read_text().replace(names(kit)["nwell_ring"], "a_ring")
    with pytest.raises(names_module.NamesError, match="names no built nwell_ring"):
        names_module.rename(kit, text)


def test_names_refuse_a_garbled_configuration(views):
    kit, _ = views
    with pytest.raises(names_module.NamesError, match="not TOML"):
        names_module.rename(kit, configuration(kit).read_text() + "\n[library\n")


def test_names_command_rewrites_an_old_name(views, tmp_path):
    kit, _ = views
    copy = tmp_path / "configuration.toml"
    old = f"diffpair_{kit.name}_000000"
    copy.write_text(configuration(kit).read_text().replace(names(kit)["diffpair"], old))
    done = subprocess.run([sys.executable, "-m", "shuttra.views.names", "--kit", kit.name, "--configuration", str(copy)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"{old} is now {names(kit)['diffpair']}" in done.stdout
    assert copy.read_text() == configuration(kit).read_text()


def test_names_command_fails_on_a_missing_configuration(views, tmp_path):
    kit, _ = views
    done = subprocess.run([sys.executable, "-m", "shuttra.views.names", "--kit", kit.name,
                           "--configuration", str(tmp_path / "none.toml")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "no such configuration" in done.stderr, done.stderr


# A folder where the kit's PCell library would write its preprocessed module makes
# that write fail, as a second build deleting the file under it once did.
def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    shared = tmp_path / "shared"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    done = build(tmp_path, {**os.environ, "TMPDIR": str(shared)})
    assert done.returncode == 0, done.stderr


# COMPARATOR SCHEMATIC AND BENCHES

COMPARATOR_PORTS = "INP INN CLK OUTP OUTN IBIAS VDD VSS"
RESISTORS = {"sg13g2": "rppd", "sky130": "sky130_fd_pr__res_xhigh_po"}


def test_comparator_schematic_has_the_plan_ports(views):
    _, out = views
    lines = (out / "spice" / "comparator.spice").read_text().splitlines()
    assert lines[0] == f".subckt comparator {COMPARATOR_PORTS}"
    assert lines[-1] == ".ends"


# Every element is a kit device or resistor, so no ideal element stays in the cell
def test_comparator_schematic_holds_only_kit_devices(views):
    kit, out = views
    models, _ = KITS[kit.name]
    elements = [line.split() for line in (out / "spice" / "comparator.spice").read_text().splitlines()
                if line and line[0] not in "*."]
    assert len(elements) == 29
    for words in elements:
        assert words[0].startswith("X"), words
        model = [word for word in words if "=" not in word][-1]
        assert model in {*models.values(), RESISTORS[kit.name]}, words


# SKY130 models run under a micron scale, so a unit suffix would shrink every device a millionfold
def test_comparator_sizes_carry_the_kit_unit(views):
    kit, out = views
    sizes = re.findall(r"\b[wl]=(\S+)", (out / "spice" / "comparator.spice").read_text())
    assert sizes
    assert all(size.endswith("u") == (kit.name == "sg13g2") for size in sizes), sizes


def test_benches_keep_the_supply_open_and_carry_no_models(views):
    _, out = views
    decks = sorted((out / "benches").glob("*.sp"))
    assert [deck.stem for deck in decks] == ["decide", "delay", "energy", "kickback", "noise", "offset", "op", "overdrive"]
    for deck in decks:
        text = deck.read_text()
        assert "{vdd}" in text, deck.name
        assert not re.search(r"(?im)^\.(lib|include)\b", text), deck.name
        assert re.search(rf"(?m)^XDUT inp inn clk outp outn ibias \S+ vss comparator$", text), deck.name
