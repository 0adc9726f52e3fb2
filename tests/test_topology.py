from pathlib import Path

import pytest

from shuttra import primitives
from shuttra.checks import topology
from shuttra.kit import KITS, load
from shuttra.views import spice

CASES = Path(__file__).parent / "cases" / "topology"

# Models to kinds, as each kit's devices give them
SG13G2 = {"sg13_lv_nmos": "nmos", "rppd": "resistor"}
SKY130 = {"sky130_fd_pr__nfet_01v8": "nmos", "sky130_fd_pr__pfet_01v8": "pmos",
          "sky130_fd_pr__res_xhigh_po": "resistor"}


def judge(first, second, cell="diffpair", view="schematic"):
    """The result on two case files, the first read as sg13g2, the second as sky130, each
    holding `cell` by that name."""
    return topology.judge(view, ("sg13g2", cell, CASES / first, SG13G2),
                          ("sky130", cell, CASES / second, SKY130))


def passes(result, *words):
    assert result.ok, result.line()
    for word in words:
        assert word in result.text, result.line()


def fails(result, *words):
    assert not result.ok, result.line()
    for word in words:
        assert word in result.text, result.line()


# EQUAL

def test_identical_schematics_pass():
    result = judge("diffpair.sg13g2.spice", "diffpair.sky130.spice")
    passes(result, "2 nmos devices and 6 ports", "sg13g2 (4 instances, 2 dummies)")
    assert result.item == "schematic sg13g2/sky130"


def test_extracted_netlists_with_parasitics_pass():
    result = judge("extracted.sg13g2.spice", "extracted.sky130.spice", view="extracted")
    passes(result, "2 nmos devices and 6 ports", "sg13g2 (6 instances, 2 dummies)",
           "sky130 (6 instances, 2 dummies)")
    assert result.item == "extracted sg13g2/sky130"


def test_extracted_netlist_equals_its_schematic():
    schematic = ("sg13g2", "diffpair", CASES / "diffpair.sg13g2.spice", SG13G2)
    extracted = ("sg13g2", "diffpair", CASES / "extracted.sg13g2.spice", SG13G2)
    passes(topology.judge("extracted", schematic, extracted))


def test_fingers_and_dummies_are_merged_and_dropped():
    passes(judge("fingers.sg13g2.spice", "single.sky130.spice"),
           "2 nmos devices", "sg13g2 (10 instances, 2 dummies)", "sky130 (2 instances, 0 dummies)")


def test_deviceless_cells_with_the_same_ports_pass():
    result = judge("ptap_ring.sg13g2.spice", "ptap_ring.sky130.spice", cell="ptap_ring")
    passes(result, "no devices and 1 port")


# DIFFERENT

@pytest.mark.parametrize("first, second", [
    ("swapped.sg13g2.spice", "diffpair.sky130.spice"),  # first kit changed
    ("diffpair.sg13g2.spice", "swapped.sky130.spice"),  # second kit changed
])
def test_swapped_nets_fail(first, second):
    fails(judge(first, second), "same devices, different wiring at DA, DB")


def test_changed_device_type_fails():
    fails(judge("diffpair.sg13g2.spice", "pmos.sky130.spice"),
          "devices differ after merging: 2 nmos devices against 1 nmos and 1 pmos devices")


def test_different_port_order_fails():
    fails(judge("diffpair.sg13g2.spice", "ports.sky130.spice"),
          "ports differ: DA DB GA GB S B against DB DA GA GB S B")


def test_diode_connected_device_against_a_plain_one_fails():
    fails(judge("diffpair.sg13g2.spice", "diode.sky130.spice"), "same devices, different wiring at DA, GA")


# UNREADABLE

def test_missing_netlist_fails():
    result = judge("absent.sg13g2.spice", "diffpair.sky130.spice")
    fails(result, f"cannot read the sg13g2 netlist {CASES / 'absent.sg13g2.spice'}: no such netlist file")


@pytest.mark.parametrize("case, error", [
    ("noends", "line 1: .subckt diffpair has no .ends"),
    ("short", "line 2: XA has DA GA S sg13_lv_nmos where a MOS instance has four nodes and a model"),
    ("other", "line 1: .subckt ptap_ring where only .subckt diffpair belongs"),
])
def test_garbled_netlist_fails(case, error):
    path = CASES / f"{case}.sg13g2.spice"
    fails(judge(path.name, "diffpair.sky130.spice"), f"cannot read the sg13g2 netlist {path}: {error}")


def test_model_unknown_to_the_kit_fails():
    fails(judge("diffpair.sg13g2.spice", "unknown.sky130.spice"),
          "line 3: XB has model sky130_fd_pr__nfet_g5v0d10v5, which is no device of the kit")


@pytest.mark.parametrize("case, error", [
    ("source", "line 4: VB is a V element"),
    ("resistor", "line 4: RS is no parasitic resistor"),
])
def test_ideal_element_fails(case, error):
    fails(judge("diffpair.sg13g2.spice", f"{case}.sky130.spice"), f"{CASES / case}.sky130.spice: {error}")


# KIT RESISTORS
# A poly resistor's two ends are interchangeable and its body terminal is a net of its own

def test_resistor_loads_with_ends_swapped_pass():
    passes(judge("preamp.sg13g2.spice", "preamp.sky130.spice", cell="preamp"), "2 nmos and 2 resistor devices")


# Both loads on one output merge as parallel fingers, so the count of devices differs
def test_resistor_on_the_other_output_fails():
    fails(judge("preamp.sg13g2.spice", "preamp_moved.sky130.spice", cell="preamp"), "1 resistor")


def test_resistor_body_on_another_net_fails():
    fails(judge("preamp.sg13g2.spice", "preamp_body.sky130.spice", cell="preamp"), "different wiring")


def test_resistor_with_four_nodes_fails():
    fails(judge("preamp_four.sg13g2.spice", "preamp.sky130.spice", cell="preamp"), "a resistor has three")


# BUILT NAMES
# Each kit names its cells with its own tag, so each side is read by its own name

@pytest.fixture(scope="module")
def kits():
    return [load(name) for name in KITS]


@pytest.fixture
def build(kits, tmp_path):
    """Every kit's schematics in KIT/spice and again in KIT/extracted, each file and
    .subckt named by its cell's built name."""
    for kit in kits:
        for folder in topology.VIEWS.values():
            views = tmp_path / kit.name / folder
            views.mkdir(parents=True)
            for cell in [*kit.primitives, "comparator"]:
                name = primitives.built_name(kit, cell) if cell in kit.primitives else cell
                (views / f"{name}.spice").write_text(spice.render(kit, cell))
    return tmp_path


def test_each_kit_is_read_by_its_own_names(kits, build):
    first, second = kits
    results = topology.check(first, build, [second])
    assert all(result.ok for result in results), [result.line() for result in results if not result.ok]
    cells = [primitives.built_name(first, cell) for cell in first.primitives for _ in topology.VIEWS]
    assert [result.cell for result in results] == cells + ["comparator"]


def test_other_kit_schematic_under_this_kit_name_fails(kits, build):
    first, second = kits
    mine, theirs = (primitives.built_name(kit, "diffpair") for kit in kits)
    path = build / second.name / "spice" / f"{theirs}.spice"
    path.write_text(path.read_text().replace(theirs, mine))
    failed = [result for result in topology.check(first, build, [second]) if not result.ok]
    assert len(failed) == 1, [result.line() for result in failed]
    fails(failed[0], f".subckt {mine} where only .subckt {theirs} belongs")
    assert failed[0].cell == mine and failed[0].item == f"schematic {first.name}/{second.name}"
