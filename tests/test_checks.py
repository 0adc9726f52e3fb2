import re
import subprocess
import sys
from fractions import Fraction

import klayout.db as db
import pytest

import shuttra.checks.__main__ as checks
from cases import layouts
from shuttra import primitives
from shuttra.checks import Result, centroid, layout, ring
from shuttra.kit import KITS, ROOT, load
from shuttra.kit.geometry import um
from shuttra.views import spice

STEP = 5  # the grid of both kits in database units
PAIR = ("GA", "GB", "B")


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load(request.param)


def verdict(kit, path, check):
    """The one result of `check` on the top cell of the GDS at `path`."""
    found = db.Layout()
    found.read(str(path))
    results = check.check(kit, layout.read(kit.tech, path, found.top_cell().name))
    assert len(results) == 1
    return results[0]


def judged(kit, path, name):
    """The centroid check's result on the cell `name`, wherever it sits in the GDS at `path`."""
    ok, text = centroid.judge(layout.read(kit.tech, path, name), *PAIR)
    return Result(ok, centroid.NAME, name, "GA/GB", text)


def passes(result):
    assert result.ok, result.line()


def fails(result, *words):
    assert not result.ok, result.line()
    for word in words:
        assert word in result.text, result.line()


def apart(dx, dy, unit=1):
    """How a centroid check message gives two centroids (dx, dy) database units apart, in a
    database unit of `unit` nm."""
    return f"({float(dx * unit):+g}, {float(dy * unit):+g}) nm apart"


def where(box):
    """How a check message gives a box drawn in database units of 1 nm."""
    b = box.to_dtype(0.001)
    return f"({b.left:.3f}, {b.bottom:.3f})..({b.right:.3f}, {b.top:.3f}) um"


def test_grid_is_one_step(kit):
    assert um(kit.tech.grid) == STEP


# CLEAN CELLS

@pytest.mark.parametrize("cell", ["diffpair", "ptap_ring", "crosspair_nmos", "crosspair_pmos", "mirror_nmos", "mirror_pmos",
                                  "nwell_ring"])
def test_built_cell_passes_the_ring_check(kit, tmp_path, cell):
    passes(verdict(kit, layouts.clean(kit, tmp_path / f"{cell}.gds", cell), ring))


@pytest.mark.parametrize("cell", ["diffpair", "crosspair_nmos", "crosspair_pmos"])
def test_built_pair_passes_the_centroid_check(kit, tmp_path, cell):
    result = verdict(kit, layouts.clean(kit, tmp_path / f"{cell}.gds", cell), centroid)
    passes(result)
    assert apart(0, 0) in result.text


@pytest.mark.parametrize("cell", ["mirror_nmos", "mirror_pmos"])
def test_built_mirror_passes_the_centroid_check(kit, tmp_path, cell):
    result = verdict(kit, layouts.clean(kit, tmp_path / f"{cell}.gds", cell), centroid)
    passes(result)
    assert apart(0, 0) in result.text and f"at the ratio 1:{kit.primitives[cell]['ratio']}" in result.text


# HIERARCHY

PLACEMENTS = {
    "one level moved": [db.Trans(1200, -3400)],
    "two levels rotated and mirrored": [db.Trans(db.Trans.R90, 700, 1500),
                                        db.Trans(db.Trans.M45, -2500, 300)],
}


@pytest.mark.parametrize("placements", PLACEMENTS.values(), ids=PLACEMENTS.keys())
@pytest.mark.parametrize("check", [ring, centroid], ids=["ring", "centroid"])
def test_nested_diffpair_passes(kit, tmp_path, placements, check):
    passes(verdict(kit, layouts.nested(kit, tmp_path / "diffpair.gds", placements), check))


@pytest.mark.parametrize("broken, other", [(ring, centroid), (centroid, ring)], ids=["ring", "centroid"])
def test_check_that_raises_fails_each_of_its_items(kit, tmp_path, monkeypatch, broken, other):
    def judge(*_args):
        raise ValueError("probe")

    monkeypatch.setattr(broken, "judge", judge)
    for cell in kit.primitives:
        layouts.clean(kit, tmp_path / f"{primitives.built_name(kit, cell)}.gds", cell)
    results = checks.run(kit, tmp_path)
    raised = [result for result in results if result.check == broken.NAME]
    owned = [item for cell in kit.primitives for item in broken.items(kit, cell)]
    assert raised and [result.item for result in raised] == owned
    for result in raised:
        fails(result, "ValueError: probe")
    others = [result for result in results if result.check == other.NAME]
    assert others and all(result.ok for result in others), others


# RING

@pytest.mark.parametrize("cell", ["diffpair", "ptap_ring", "nwell_ring"])
def test_ring_gap_of_one_grid_step_is_open(kit, tmp_path, cell):
    path = layouts.ring_gap(kit, tmp_path / f"{cell}.gds", cell)
    fails(verdict(kit, path, ring), "ring open", "broken at")


@pytest.mark.parametrize("cell", ["diffpair", "nwell_ring"])
def test_ring_gap_is_named_where_it_is(kit, tmp_path, cell):
    result = verdict(kit, layouts.ring_gap(kit, tmp_path / f"{cell}.gds", cell), ring)
    found = re.search(r"broken at \(([-\d.]+), ([-\d.]+)\)\.\.\(([-\d.]+), ([-\d.]+)\) um", result.text)
    assert found, result.line()
    left, bottom, right, top = map(float, found.groups())
    slot = layouts.ring_gap_slot(kit, cell)
    step = kit.tech.grid
    assert abs(left - slot.left) <= step and abs(right - slot.right) <= step, result.line()
    assert slot.bottom - step <= bottom < top <= slot.top + step, result.line()


def test_gap_in_the_tap_alone_is_open(kit, tmp_path):
    path = layouts.ring_gap(kit, tmp_path / "diffpair.gds", roles=["tap"])
    fails(verdict(kit, path, ring), "ring open")


def test_gap_in_the_ring_metal_alone_fails(kit, tmp_path):
    path = layouts.ring_gap(kit, tmp_path / "diffpair.gds", roles=["metal1"])
    fails(verdict(kit, path, ring), "ring metal open")


def test_ring_halves_touching_at_corners_are_open(kit, tmp_path):
    path = layouts.ring_halves(kit, tmp_path / "diffpair.gds", touching=True)
    fails(verdict(kit, path, ring), "ring open", "touch only at corner points")


def test_ring_metal_halves_touching_at_corners_are_open(kit, tmp_path):
    path = layouts.ring_halves(kit, tmp_path / "diffpair.gds", touching=True, roles=["metal1"])
    fails(verdict(kit, path, ring), "ring metal open")


def test_ring_halves_overlapping_pass(kit, tmp_path):
    passes(verdict(kit, layouts.ring_halves(kit, tmp_path / "diffpair.gds", touching=False), ring))


def test_ring_without_contacts_is_not_contacted(kit, tmp_path):
    path = layouts.ring_contacts_removed(kit, tmp_path / "diffpair.gds", layouts.CUTS)
    fails(verdict(kit, path, ring), "ring not contacted")


def test_ring_without_one_layer_of_cuts_is_not_contacted(kit, tmp_path):
    for cut in [role for role in layouts.CUTS if role in kit.tech.roles]:
        path = layouts.ring_contacts_removed(kit, tmp_path / f"{cut}.gds", [cut])
        fails(verdict(kit, path, ring), f"ring not contacted: no {cut} ")


def test_ring_contacted_along_one_side_alone_is_not_contacted_all_round(kit, tmp_path):
    path = layouts.ring_contacted_on_one_side(kit, tmp_path / "diffpair.gds", "bottom")
    fails(verdict(kit, path, ring), "ring not contacted all round: no contact along the side")


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_one_side_bare_is_not_contacted_all_round(kit, tmp_path, side):
    path = layouts.ring_side_bare(kit, tmp_path / "diffpair.gds", [side])
    result = verdict(kit, path, ring)
    fails(result, "ring not contacted all round: no contact along the side")
    assert where(layouts.loop_sides(layouts.Drawn(kit))[side]) in result.text, result.line()


def test_ring_with_one_cut_on_each_side_passes(kit, tmp_path):
    path = layouts.ring_side_bare(kit, tmp_path / "diffpair.gds", ["bottom", "top", "left", "right"], keep=1)
    result = verdict(kit, path, ring)
    passes(result)
    assert "along all 4 sides" in result.text, result.line()


def test_ring_with_a_notch_in_its_hole_passes(kit, tmp_path):
    result = verdict(kit, layouts.ring_notched(kit, tmp_path / "diffpair.gds"), ring)
    passes(result)
    assert "along all 5 sides" in result.text, result.line()


def test_nwell_ring_with_one_side_bare_is_not_contacted_all_round(kit, tmp_path):
    path = layouts.ring_side_bare(kit, tmp_path / "nwell_ring.gds", ["left"], name="nwell_ring", kind="nwell")
    fails(verdict(kit, path, ring), "ring not contacted all round")


# Only SKY130 has a second cut layer (mcon) between its tap and metal1
def test_ring_with_one_side_bare_of_its_upper_cut_is_not_contacted_all_round(tmp_path):
    kit = load("sky130")
    path = layouts.ring_side_bare(kit, tmp_path / "diffpair.gds", ["right"], roles=["local_contact"])
    fails(verdict(kit, path, ring), "ring not contacted all round: no local_contact along the side")


def test_metal_loop_within_the_tap_width_is_open(kit, tmp_path):
    path = layouts.ring_metal_spot_loop(kit, tmp_path / "diffpair.gds")
    fails(verdict(kit, path, ring), "ring metal open")


@pytest.mark.parametrize("cell", ["diffpair", "ptap_ring", "nwell_ring"])
def test_deleted_ring_is_missing(kit, tmp_path, cell):
    path = layouts.ring_deleted(kit, tmp_path / f"{cell}.gds", cell)
    fails(verdict(kit, path, ring), "ring missing")


def test_deleted_ring_is_missing_while_another_tap_ties_the_substrate(kit, tmp_path):
    path = layouts.ring_deleted(kit, tmp_path / "diffpair.gds", stray_tie=True)
    fails(verdict(kit, path, ring), "ring missing", "stray tap")


def test_ring_metal_away_from_its_label_fails(kit, tmp_path):
    path = layouts.ring_label_away(kit, tmp_path / "diffpair.gds")
    fails(verdict(kit, path, ring), "does not reach label B")


def test_ring_metal_touching_its_label_at_a_corner_fails(kit, tmp_path):
    path = layouts.ring_label_away(kit, tmp_path / "diffpair.gds", corner=True)
    fails(verdict(kit, path, ring), "does not reach label B")


def test_nwell_ring_metal_away_from_its_label_fails(kit, tmp_path):
    path = layouts.ring_label_away(kit, tmp_path / "nwell_ring.gds", name="nwell_ring", net="VDD")
    fails(verdict(kit, path, ring), "does not reach label VDD")


# Every ring-bearing cell whose port S runs on a metal2 strap
SHORTED = {"diffpair": "ptap", "crosspair_nmos": "ptap", "mirror_nmos": "ptap",
           "crosspair_pmos": "nwell", "mirror_pmos": "nwell"}


@pytest.mark.parametrize("cell", SHORTED)
def test_ring_metal_shorted_to_another_port_fails(kit, tmp_path, cell):
    path = layouts.ring_shorted(kit, tmp_path / f"{cell}.gds", cell, "S", SHORTED[cell])
    fails(verdict(kit, path, ring), "ring metal shorted to another port", "carries B, S")


@pytest.mark.parametrize("cell, kind, net, port", [("ptap_ring", "ptap", "VSS", "VDD"), ("nwell_ring", "nwell", "VDD", "VSS"),
                                                   ("diffpair", "ptap", "B", "GA")])
def test_ring_metal_with_a_second_port_label_fails(kit, tmp_path, cell, kind, net, port):
    path = layouts.ring_labelled_twice(kit, tmp_path / f"{cell}.gds", cell, port, kind)
    fails(verdict(kit, path, ring), "ring metal shorted to another port", ", ".join(sorted([net, port])))


def test_nwell_ring_around_a_pmos_row_passes(kit, tmp_path):
    result = verdict(kit, layouts.pmos_in_nwell_ring(kit, tmp_path / "nwell_ring.gds"), ring)
    passes(result)
    assert "around 2 gates" in result.text, result.line()


@pytest.mark.parametrize("whole", [True, False], ids=["removed", "cut to the hole"])
def test_nwell_ring_outside_its_well_fails(kit, tmp_path, whole):
    path = layouts.well_cut(kit, tmp_path / "nwell_ring.gds", whole)
    fails(verdict(kit, path, ring), "ring outside its well", f"the {kit.tech.roles['nwell']} leaves")


@pytest.mark.parametrize("place", ["middle", "edge"])
def test_nwell_ring_over_a_hole_in_its_well_fails(kit, tmp_path, place):
    path = layouts.well_hole(kit, tmp_path / "nwell_ring.gds", place)
    fails(verdict(kit, path, ring), "ring outside its well", f"the {kit.tech.roles['nwell']} leaves")


# CENTROID

@pytest.mark.parametrize("dx, dy", [(-STEP, 0), (STEP, 0), (0, STEP), (0, -STEP)])
def test_centroids_one_grid_step_apart_fail(kit, tmp_path, dx, dy):
    path = layouts.gates_moved(kit, tmp_path / "diffpair.gds", "GA", dx, dy)
    fails(verdict(kit, path, centroid), apart(dx, dy))


# Device A of the crosspair has its gates on DB, and device B on DA
@pytest.mark.parametrize("dx, dy", [(-STEP, 0), (STEP, 0), (0, STEP), (0, -STEP)])
@pytest.mark.parametrize("net, sign", [("DB", 1), ("DA", -1)], ids=["A moved", "B moved"])
def test_pmos_crosspair_centroids_one_grid_step_apart_fail(kit, tmp_path, net, sign, dx, dy):
    path = layouts.gates_moved(kit, tmp_path / "crosspair_pmos.gds", net, dx, dy, name="crosspair_pmos")
    fails(verdict(kit, path, centroid), apart(sign * dx, sign * dy), "must coincide")


# One finger of the four on a net moves that net's centroid a quarter as far
@pytest.mark.parametrize("dx, dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP), (STEP, STEP)])
@pytest.mark.parametrize("net, sign", [("GA", 1), ("GB", -1)])
def test_one_finger_moved_one_grid_step_fails(kit, tmp_path, net, sign, dx, dy):
    path = layouts.gates_moved(kit, tmp_path / "diffpair.gds", net, dx, dy, count=1)
    fails(verdict(kit, path, centroid), apart(Fraction(sign * dx, 4), Fraction(sign * dy, 4)), "must coincide")


# One finger moved one database unit puts the centroids a quarter unit apart, the least
# offset this geometry can take
@pytest.mark.parametrize("dx, dy", [(1, 0), (-1, 0), (0, 1), (0, -1)])
@pytest.mark.parametrize("net, sign", [("GA", 1), ("GB", -1)])
def test_centroids_a_quarter_unit_apart_fail(kit, tmp_path, net, sign, dx, dy):
    path = layouts.gates_moved(kit, tmp_path / "diffpair.gds", net, dx, dy, count=1)
    fails(verdict(kit, path, centroid), apart(Fraction(sign * dx, 4), Fraction(sign * dy, 4)), "must coincide")


def test_sixteen_fingers_per_device_pass(kit, tmp_path):
    path = layouts.clean(layouts.resized(kit, fingers=16), tmp_path / "diffpair.gds")
    passes(verdict(kit, path, centroid))


@pytest.mark.parametrize("dx, dy", [(STEP, 0), (0, -STEP), (STEP, STEP)])
@pytest.mark.parametrize("net, sign", [("GA", 1), ("GB", -1)])
def test_one_of_sixteen_fingers_moved_one_grid_step_fails(kit, tmp_path, net, sign, dx, dy):
    sixteen = layouts.resized(kit, fingers=16)
    path = layouts.gates_moved(sixteen, tmp_path / "diffpair.gds", net, dx, dy, count=1)
    fails(verdict(kit, path, centroid), apart(Fraction(sign * dx, 16), Fraction(sign * dy, 16)), "must coincide")


# A database unit as large as the grid, where one of two fingers moved one unit puts the
# centroids half a unit apart
@pytest.mark.parametrize("moved, ok", [({}, True), ({(0, 1): STEP}, False)], ids=["clean", "moved"])
def test_two_fingers_on_a_unit_as_large_as_the_grid(kit, tmp_path, moved, ok):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABBAd"], moved=moved, unit=kit.tech.grid)
    result = verdict(kit, path, centroid)
    if ok:
        passes(result)
    else:
        fails(result, apart(Fraction(1, 2), 0, unit=STEP), "must coincide")


@pytest.mark.parametrize("net", ["GA", "GB"])
def test_one_finger_one_grid_step_wider_fails(kit, tmp_path, net):
    result = verdict(kit, layouts.finger_widened(kit, tmp_path / "diffpair.gds", net, STEP), centroid)
    params = kit.primitives["diffpair"]
    each = um(params["finger_width"]) * um(params["length"]) * params["fingers"]
    areas = {"GA": each, "GB": each}
    areas[net] += STEP * um(params["length"])
    fails(result, f"gate areas of GA and GB differ, {areas['GA'] / 1e6:.6f} and {areas['GB'] / 1e6:.6f} um2")


# Two fingers 10 nm wider and two 10 nm narrower, in mirrored places, keep the area and
# the centroid of their device
@pytest.mark.parametrize("net", ["GA", "GB"])
def test_wider_and_narrower_fingers_fail(kit, tmp_path, net):
    extra = {0: 2 * STEP, 3: 2 * STEP, 1: -2 * STEP, 2: -2 * STEP}
    result = verdict(kit, layouts.fingers_resized(kit, tmp_path / "diffpair.gds", net, extra), centroid)
    params = kit.primitives["diffpair"]
    length, width = params["length"], params["finger_width"]
    usual = f"where 4 gates of GA and GB are {length:g} by {width:g} um"
    fails(result, f"is {length:g} by {width + 0.01:g} um, {usual}", f"is {length:g} by {width - 0.01:g} um, {usual}")
    assert result.text.count(usual) == 4, result.line()
    assert "must coincide" not in result.text and "areas" not in result.text, result.line()


@pytest.mark.parametrize("net", ["GA", "GB"])
def test_one_finger_one_grid_step_longer_fails(kit, tmp_path, net):
    result = verdict(kit, layouts.fingers_lengthened(kit, tmp_path / "diffpair.gds", net, STEP), centroid)
    params = kit.primitives["diffpair"]
    gate = layouts.Drawn(kit).gates()[net][0]
    place = where(db.Box(gate.left, gate.bottom, gate.right + STEP, gate.top))
    fails(result, f"the {net} gate at {place} is {params['length'] + 0.005:g} by {params['finger_width']:g} um, "
                  "where 7 gates")


def test_every_finger_of_one_net_longer_fails(kit, tmp_path):
    path = layouts.fingers_lengthened(kit, tmp_path / "diffpair.gds", "GA", STEP, count=None)
    fails(verdict(kit, path, centroid), "come in 2 sizes, none of them shared by most gates")


@pytest.mark.parametrize("row, counts", [("dABAd", "GA and GB have 2 and 1 gates"), ("dBABd", "GA and GB have 1 and 2 gates")])
def test_unequal_gate_counts_fail(kit, tmp_path, row, counts):
    fails(verdict(kit, layouts.rows(kit, tmp_path / "diffpair.gds", [row]), centroid), counts)


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(kit, tmp_path, end):
    path = layouts.dummy_dropped(kit, tmp_path / "diffpair.gds", end)
    result = verdict(kit, path, centroid)
    fails(result, f"no dummy at the {end} end of row 1")
    other = "right" if end == "left" else "left"
    assert f"{other} end" not in result.text


# MIRRORS
MIRRORS = ["mirror_nmos", "mirror_pmos"]


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("cell", MIRRORS)
def test_mirror_without_a_dummy_fails(kit, tmp_path, cell, end):
    path = layouts.dummy_dropped(kit, tmp_path / f"{cell}.gds", end, name=cell)
    result = verdict(kit, path, centroid)
    fails(result, f"no dummy at the {end} end of row 1")
    other = "right" if end == "left" else "left"
    assert f"{other} end" not in result.text


# An output finger moved one grid step moves the output's centroid by one step over its
# finger count
@pytest.mark.parametrize("dx, dy", [(STEP, 0), (-STEP, 0), (0, STEP), (0, -STEP)])
@pytest.mark.parametrize("cell", MIRRORS)
def test_one_output_finger_moved_one_grid_step_fails(kit, tmp_path, cell, dx, dy):
    path = layouts.gates_moved(kit, tmp_path / f"{cell}.gds", "OUT", dx, dy, count=1, name=cell)
    params = kit.primitives[cell]
    fingers = params["fingers"] * params["ratio"]
    fails(verdict(kit, path, centroid), apart(Fraction(-dx, fingers), Fraction(-dy, fingers)), "must coincide")


@pytest.mark.parametrize("cell", MIRRORS)
def test_one_reference_finger_moved_one_grid_step_fails(kit, tmp_path, cell):
    path = layouts.gates_moved(kit, tmp_path / f"{cell}.gds", "IN", STEP, count=1, name=cell)
    fails(verdict(kit, path, centroid), apart(Fraction(STEP, kit.primitives[cell]["fingers"]), 0), "must coincide")


# Every arrangement the loader takes puts both centroids on the row's centre
@pytest.mark.parametrize("fingers, ratio", [(4, 1), (4, 3), (2, 6), (6, 2)])
@pytest.mark.parametrize("cell", MIRRORS)
def test_mirror_at_other_sizes_passes(kit, tmp_path, cell, fingers, ratio):
    sized = layouts.resized(kit, cell, fingers=fingers, ratio=ratio)
    result = verdict(sized, layouts.clean(sized, tmp_path / f"{cell}.gds", cell), centroid)
    passes(result)
    counts = f"{fingers} gates of" if ratio == 1 else f"{fingers} and {fingers * ratio} gates of"
    assert counts in result.text, result.line()


# Hand-drawn mirrors at the ratio 1:2 of mirror_nmos in both kits' files, where each gate
# belongs to the device whose drain strip lies beside it
RATIO_ROWS = {
    "clean": ("dBBAABBd", "ssosisoss"),
    "one output finger fewer": ("dBBAABd", "ssosisos"),
    "one output finger more": ("dBBAABBBd", "ssosisosos"),
}


def test_hand_drawn_mirror_passes(kit, tmp_path):
    gates, strips = RATIO_ROWS["clean"]
    path = layouts.rows(kit, tmp_path / "mirror.gds", [gates], name="mirror_nmos", strips=[strips])
    passes(verdict(kit, path, centroid))


@pytest.mark.parametrize("case, count", [("one output finger fewer", 3), ("one output finger more", 5)])
def test_mirror_one_finger_off_its_ratio_fails(kit, tmp_path, case, count):
    assert kit.primitives["mirror_nmos"]["ratio"] == 2
    gates, strips = RATIO_ROWS[case]
    path = layouts.rows(kit, tmp_path / "mirror.gds", [gates], name="mirror_nmos", strips=[strips])
    each = layouts.LENGTH * layouts.HEIGHT / 1e6
    fails(verdict(kit, path, centroid), f"IN and OUT have 2 and {count} gates, off the ratio 1:2",
          f"gate areas of IN and OUT are {2 * each:.6f} and {count * each:.6f} um2, off the ratio 1:2")


def test_mirror_gate_between_both_drains_fails(kit, tmp_path):
    path = layouts.rows(kit, tmp_path / "mirror.gds", ["dBBAABBd"], name="mirror_nmos", strips=["ssooisoss"])
    fails(verdict(kit, path, centroid), "lies between drains on IN, OUT")


@pytest.mark.parametrize("net", ["GA", "GB"])
def test_pair_without_the_gates_of_one_net_fails(kit, tmp_path, net):
    result = verdict(kit, layouts.net_dropped(kit, tmp_path / "diffpair.gds", net), centroid)
    fails(result, f"no gate on {net}")
    assert "no gate on" not in result.text.replace(f"no gate on {net}", "")


def test_two_rows_in_common_centroid_pass(kit, tmp_path):
    result = verdict(kit, layouts.rows(kit, tmp_path / "diffpair.gds", ["dABd", "dBAd"]), centroid)
    passes(result)
    assert "2 row(s)" in result.text


def test_missing_dummy_in_the_second_row_fails(kit, tmp_path):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABd", "dBA"])
    fails(verdict(kit, path, centroid), "no dummy at the right end of row 2")


def test_rows_without_common_centroid_fail(kit, tmp_path):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABd", "dABd"])
    fails(verdict(kit, path, centroid), apart(-500, 0))


# Gates 1 to 4 of the row dABBAd: A, B, B, A
@pytest.mark.parametrize("gate, second, joined", [(1, "GB", "GA, GB"), (1, "B", "B, GA"), (2, "B", "B, GB")])
def test_gate_joined_to_two_nets_fails(kit, tmp_path, gate, second, joined):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABBAd"], labels={(0, gate): second})
    fails(verdict(kit, path, centroid), f"joins {joined}")


# A hole of 50 by 200 nm, centred across the gate's length and 700 nm up its 1 um width
HOLE = db.Box(40, 600, 90, 800)


# The hole takes 0.01 um2 at (0.75, 0.7) um out of A's 0.26 um2 at (1.5, 0.5) um
def test_gate_with_a_hole_counts_its_area_and_centroid_without_it(kit, tmp_path):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABBAd"], holes={(0, 1): HOLE})
    result = verdict(kit, path, centroid)
    fails(result, "centroids of GA and GB at (1.53000, 0.49200) and (1.50000, 0.50000) um",
          "gate areas of GA and GB differ, 0.250000 and 0.260000 um2")


def test_gates_with_like_holes_pass(kit, tmp_path):
    holes = {(0, gate): HOLE for gate in range(1, 5)}
    passes(verdict(kit, layouts.rows(kit, tmp_path / "diffpair.gds", ["dABBAd"], holes=holes), centroid))


# PRIMITIVES PLACED IN A BIGGER LAYOUT

@pytest.mark.parametrize("moved", ["small", "large"])
def test_each_pair_of_an_assembly_is_read_alone(kit, tmp_path, moved):
    cells = {"small": layouts.Drawn(kit), "large": layouts.Drawn(layouts.resized(kit, fingers=8))}
    layouts.move(cells[moved], "GA", STEP, count=1)
    path = layouts.assembly(tmp_path / "assembly.gds", cells)
    for name in cells:
        result = judged(kit, path, name)
        if name == moved:
            fails(result, "must coincide")
        else:
            passes(result)


# Read together, the two moves would cancel
def test_opposite_moves_side_by_side_each_fail(kit, tmp_path):
    cells = {"plus": layouts.Drawn(kit), "minus": layouts.Drawn(kit)}
    layouts.move(cells["plus"], "GA", STEP, count=1)
    layouts.move(cells["minus"], "GA", -STEP, count=1)
    path = layouts.assembly(tmp_path / "assembly.gds", cells)
    fails(judged(kit, path, "plus"), apart(Fraction(STEP, 4), 0))
    fails(judged(kit, path, "minus"), apart(Fraction(-STEP, 4), 0))


# COMMAND LINE

def command(*args):
    run = subprocess.run([sys.executable, "-m", "shuttra.checks", *map(str, args)],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    return run.returncode, run.stdout + run.stderr


def layout_lines(out):
    """The lines of the ring and centroid checks and of cells not read; tests/test_topology.py
    covers the topology check."""
    return [line for line in out.splitlines() if line.split()[1:2] != ["topology"]]


def names(kit):
    return {cell: primitives.built_name(kit, cell) for cell in kit.primitives}


@pytest.fixture
def build(kit, tmp_path):
    """A build folder holding the kit's clean cells in KIT/gds, and every kit's schematics in
    KIT/spice and again in KIT/extracted, so that the topology check passes and the layout
    checks alone decide. Each file is named by its cell's built name."""
    gds = tmp_path / kit.name / "gds"
    gds.mkdir(parents=True)
    for cell, name in names(kit).items():
        layouts.clean(kit, gds / f"{name}.gds", cell)
    for other in map(load, KITS):
        for folder in ("spice", "extracted"):
            views = tmp_path / other.name / folder
            views.mkdir(parents=True)
            for cell, name in [*names(other).items(), ("comparator", "comparator")]:
                (views / f"{name}.spice").write_text(spice.render(other, cell))
    return tmp_path


def test_command_passes_the_clean_cells(kit, build):
    code, out = command("--kit", kit.name, "--build", build)
    assert code == 0, out
    found = [line.split()[:3] for line in layout_lines(out)]
    built = names(kit)
    expected = [["PASS", check.NAME, built[cell]] for cell in kit.primitives
                for check in (ring, centroid) for _item in check.items(kit, cell)]
    assert found == expected, out


def test_command_fails_a_missing_gds(kit, build):
    built = names(kit)
    (build / kit.name / "gds" / f"{built['diffpair']}.gds").unlink()
    code, out = command("--kit", kit.name, "--build", build)
    assert code != 0
    assert f"FAIL ring {built['diffpair']}" in out and f"FAIL centroid {built['diffpair']}" in out, out
    assert "no such GDS file" in out
    assert f"PASS ring {built['ptap_ring']}" in out


@pytest.mark.parametrize("garble", ["noise", "truncated", "empty"])
def test_command_fails_a_garbled_gds(kit, build, garble):
    name = names(kit)["diffpair"]
    path = build / kit.name / "gds" / f"{name}.gds"
    data = {"noise": b"GDS? no\x00\x01" * 40, "truncated": path.read_bytes()[:1000], "empty": b""}[garble]
    path.write_bytes(data)
    code, out = command("--kit", kit.name, "--build", build)
    assert code != 0
    assert f"FAIL ring {name}" in out and "not a readable GDS" in out, out


# A device cell or dummy row has no ring and no matched pair, so only a GDS that does not read makes a line
@pytest.mark.parametrize("cell", ["nmos_device", "pmos_device", "dummy_row_nmos", "dummy_row_pmos"])
@pytest.mark.parametrize("garble, says", [("missing", "no such GDS file"), ("noise", "not a readable GDS")])
def test_command_fails_a_device_cell_not_read(kit, build, cell, garble, says):
    name = names(kit)[cell]
    path = build / kit.name / "gds" / f"{name}.gds"
    if garble == "missing":
        path.unlink()
    else:
        path.write_bytes(b"GDS? no\x00\x01" * 40)
    code, out = command("--kit", kit.name, "--build", build)
    assert code != 0
    failed = [line for line in layout_lines(out) if line.startswith("FAIL")]
    assert len(failed) == 1 and failed[0].startswith(f"FAIL read {name} gds: cannot read"), out
    assert says in failed[0], out


def test_command_fails_a_gds_without_its_top_cell(kit, build):
    name = names(kit)["ptap_ring"]
    layout = kit.tech.new_layout()
    layout.create_cell("other")
    layout.write(str(build / kit.name / "gds" / f"{name}.gds"))
    code, out = command("--kit", kit.name, "--build", build)
    assert code != 0
    assert f"FAIL ring {name}" in out and f"no cell named {name}" in out, out


def test_command_fails_a_missing_folder(kit, tmp_path):
    code, out = command("--kit", kit.name, "--build", tmp_path, "--gds", tmp_path / "absent")
    assert code != 0
    lines = layout_lines(out)

    # A cell with neither ring nor pair gives one line of its own
    expected = sum(len(ring.items(kit, cell) + centroid.items(kit, cell)) or 1 for cell in kit.primitives)
    assert len(lines) == expected and all(line.startswith("FAIL") for line in lines), out
    assert out.count("no such GDS file") == expected, out


def test_command_fails_a_kit_error():
    code, out = command("--kit", "nokit")
    assert code != 0
    assert out.startswith("FAIL kit nokit"), out
