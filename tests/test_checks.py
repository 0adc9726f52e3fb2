import subprocess
import sys

import pytest

from cases import layouts
from shuttra import primitives
from shuttra.checks import centroid, layout, ring
from shuttra.kit import KITS, ROOT, load
from shuttra.kit.geometry import um
from shuttra.views import spice

STEP = 5  # the grid of both kits in database units


@pytest.fixture(scope="module", params=KITS)
def kit(request):
    return load(request.param)


def verdict(kit, path, check, cell="diffpair"):
    """The one result of `check` on the cell of the GDS at `path`."""
    results = check.check(kit, layout.read(kit.tech, path, cell))
    assert len(results) == 1
    return results[0]


def fails(result, *words):
    assert not result.ok, result.line()
    for word in words:
        assert word in result.text, result.line()


def test_grid_is_one_step(kit):
    assert um(kit.tech.grid) == STEP


# CLEAN CELLS

@pytest.mark.parametrize("cell", ["diffpair", "ptap_ring"])
def test_built_cell_passes_the_ring_check(kit, tmp_path, cell):
    result = verdict(kit, layouts.clean(kit, tmp_path / f"{cell}.gds", cell), ring, cell)
    assert result.ok, result.line()


def test_built_diffpair_passes_the_centroid_check(kit, tmp_path):
    result = verdict(kit, layouts.clean(kit, tmp_path / "diffpair.gds"), centroid)
    assert result.ok, result.line()


# RING

@pytest.mark.parametrize("cell", ["diffpair", "ptap_ring"])
def test_ring_gap_of_one_grid_step_is_open(kit, tmp_path, cell):
    path = layouts.ring_gap(kit, tmp_path / f"{cell}.gds", cell)
    fails(verdict(kit, path, ring, cell), "ring open", "broken at")


def test_gap_in_the_tap_alone_is_open(kit, tmp_path):
    path = layouts.ring_gap(kit, tmp_path / "diffpair.gds", roles=["tap"])
    fails(verdict(kit, path, ring), "ring open")


def test_gap_in_the_ring_metal_alone_fails(kit, tmp_path):
    path = layouts.ring_gap(kit, tmp_path / "diffpair.gds", roles=["metal1"])
    fails(verdict(kit, path, ring), "ring metal open")


@pytest.mark.parametrize("cell", ["diffpair", "ptap_ring"])
def test_deleted_ring_is_missing(kit, tmp_path, cell):
    path = layouts.ring_deleted(kit, tmp_path / f"{cell}.gds", cell)
    fails(verdict(kit, path, ring, cell), "ring missing")


def test_deleted_ring_is_missing_while_another_tap_ties_the_substrate(kit, tmp_path):
    path = layouts.ring_deleted(kit, tmp_path / "diffpair.gds", stray_tie=True)
    fails(verdict(kit, path, ring), "ring missing", "stray tap")


def test_ring_metal_away_from_its_label_fails(kit, tmp_path):
    path = layouts.ring_label_away(kit, tmp_path / "diffpair.gds")
    fails(verdict(kit, path, ring), "does not reach label B")


# CENTROID

@pytest.mark.parametrize("dx, dy, apart", [
    (-STEP, 0, "(-0.0050, +0.0000) um apart"),  # A off to the left
    (STEP, 0, "(+0.0050, +0.0000) um apart"),  # A off to the right
    (0, STEP, "(+0.0000, +0.0050) um apart"),  # A off upwards
    (0, -STEP, "(+0.0000, -0.0050) um apart"),  # A off downwards
])
def test_centroids_one_grid_step_apart_fail(kit, tmp_path, dx, dy, apart):
    path = layouts.gates_moved(kit, tmp_path / "diffpair.gds", "GA", dx, dy)
    fails(verdict(kit, path, centroid), apart)


@pytest.mark.parametrize("dx, dy", [(STEP - 1, 0), (0, STEP - 1), (-(STEP - 1), -(STEP - 1))])
def test_centroids_under_one_grid_step_apart_pass(kit, tmp_path, dx, dy):
    path = layouts.gates_moved(kit, tmp_path / "diffpair.gds", "GB", dx, dy)
    result = verdict(kit, path, centroid)
    assert result.ok, result.line()


def test_one_finger_moved_one_grid_step_stays_within_the_grid(kit, tmp_path):
    path = layouts.gates_moved(kit, tmp_path / "diffpair.gds", "GA", STEP, count=1)
    result = verdict(kit, path, centroid)
    assert result.ok, result.line()


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(kit, tmp_path, end):
    path = layouts.dummy_dropped(kit, tmp_path / "diffpair.gds", end)
    result = verdict(kit, path, centroid)
    fails(result, f"no dummy at the {end} end of row 1")
    other = "right" if end == "left" else "left"
    assert f"{other} end" not in result.text


def test_two_rows_in_common_centroid_pass(kit, tmp_path):
    result = verdict(kit, layouts.rows(kit, tmp_path / "diffpair.gds", ["dABd", "dBAd"]), centroid)
    assert result.ok, result.line()
    assert "2 row(s)" in result.text


def test_missing_dummy_in_the_second_row_fails(kit, tmp_path):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABd", "dBA"])
    fails(verdict(kit, path, centroid), "no dummy at the right end of row 2")


def test_rows_without_common_centroid_fail(kit, tmp_path):
    path = layouts.rows(kit, tmp_path / "diffpair.gds", ["dABd", "dABd"])
    fails(verdict(kit, path, centroid), "(-0.5000, +0.0000) um apart")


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
    assert found == [["PASS", "ring", built["diffpair"]], ["PASS", "centroid", built["diffpair"]],
                     ["PASS", "ring", built["ptap_ring"]]], out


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


# A device cell has no ring and no matched pair, so only a GDS that does not read makes a line
@pytest.mark.parametrize("cell", ["nmos_device", "pmos_device"])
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
    assert len(lines) == 5 and all(line.startswith("FAIL") for line in lines), out
    assert out.count("no such GDS file") == 5, out


def test_command_fails_a_kit_error():
    code, out = command("--kit", "nokit")
    assert code != 0
    assert out.startswith("FAIL kit nokit"), out
