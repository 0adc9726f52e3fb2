import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from shuttra.kit import ROOT

# Device models and finger parameter of each kit
KITS = {
    "sg13g2": ({"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}, "ng"),
    "sky130": ({"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"}, "nf"),
}

# Kind of each cell's devices; the ring alone has none
CELLS = {"diffpair": "nmos", "ptap_ring": None, "nmos_device": "nmos", "pmos_device": "pmos"}


def build(tmp_path, environment, kit="sg13g2"):
    return subprocess.run(
        [sys.executable, "-m", "shuttra.views", "--kit", kit, "--out", str(tmp_path / "out")],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


@pytest.fixture(scope="module", params=KITS)
def views(request, tmp_path_factory):
    tmp_path = tmp_path_factory.mktemp(request.param)
    done = build(tmp_path, os.environ, request.param)
    assert done.returncode == 0, done.stderr
    return request.param, tmp_path / "out" / request.param


@pytest.mark.parametrize("cell", CELLS)
def test_views_build_every_primitive(views, cell):
    _, out = views
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{cell}.gds"))
    assert [top.name for top in layout.top_cells()] == [cell]
    assert not layout.top_cell().bbox().empty()
    spice = (out / "spice" / f"{cell}.spice").read_text()
    assert spice.startswith(f".subckt {cell} ")
    assert ("\nX" in spice) == bool(CELLS[cell])


@pytest.mark.parametrize("cell", [cell for cell, kind in CELLS.items() if kind])
def test_spice_uses_the_kit_models_and_finger_parameter(views, cell):
    kit, out = views
    models, fingers = KITS[kit]
    devices = [line.split() for line in (out / "spice" / f"{cell}.spice").read_text().splitlines()
               if line.startswith("X")]
    assert devices
    for words in devices:
        assert words[5] == models[CELLS[cell]], words
        assert [word.split("=")[0] for word in words[6:]] == ["w", "l", fingers], words


# A folder where the kit's PCell library would write its preprocessed module makes
# that write fail, as a second build deleting the file under it once did.
def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    shared = tmp_path / "shared"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    done = build(tmp_path, {**os.environ, "TMPDIR": str(shared)})
    assert done.returncode == 0, done.stderr


# COMPARATOR SCHEMATIC AND BENCHES

PORTS = "INP INN CLK OUTP OUTN IBIAS VDD VSS"
RESISTORS = {"sg13g2": "rppd", "sky130": "sky130_fd_pr__res_xhigh_po"}


def test_comparator_schematic_has_the_plan_ports(views):
    _, out = views
    lines = (out / "spice" / "comparator.spice").read_text().splitlines()
    assert lines[0] == f".subckt comparator {PORTS}"
    assert lines[-1] == ".ends"


# Every element is a kit device or resistor, so no ideal element stays in the cell
def test_comparator_schematic_holds_only_kit_devices(views):
    kit, out = views
    models, _ = KITS[kit]
    elements = [line.split() for line in (out / "spice" / "comparator.spice").read_text().splitlines()
                if line and line[0] not in "*."]
    assert len(elements) == 29
    for words in elements:
        assert words[0].startswith("X"), words
        model = [word for word in words if "=" not in word][-1]
        assert model in {*models.values(), RESISTORS[kit]}, words


# SKY130 models run under a micron scale, so a unit suffix would shrink every device a millionfold
def test_comparator_sizes_carry_the_kit_unit(views):
    kit, out = views
    sizes = re.findall(r"\b[wl]=(\S+)", (out / "spice" / "comparator.spice").read_text())
    assert sizes
    assert all(size.endswith("u") == (kit == "sg13g2") for size in sizes), sizes


def test_benches_keep_the_supply_open_and_carry_no_models(views):
    _, out = views
    decks = sorted((out / "benches").glob("*.sp"))
    assert [deck.stem for deck in decks] == ["decide", "delay", "offset", "op"]
    for deck in decks:
        text = deck.read_text()
        assert "{vdd}" in text, deck.name
        assert not re.search(r"(?im)^\.(lib|include)\b", text), deck.name
        assert re.search(rf"(?m)^XDUT inp inn clk outp outn ibias \S+ vss comparator$", text), deck.name
