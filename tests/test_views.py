import os
import subprocess
import sys

from shuttra.kit import ROOT


def build(tmp_path, environment):
    return subprocess.run(
        [sys.executable, "-m", "shuttra.views", "--kit", "sg13g2", "--out", str(tmp_path / "out")],
        cwd=ROOT, env=environment, capture_output=True, text=True,
    )


def test_views_build_every_primitive(tmp_path):
    done = build(tmp_path, os.environ)
    assert done.returncode == 0, done.stderr
    for cell in ("diffpair", "ptap_ring"):
        assert (tmp_path / "out" / "sg13g2" / "gds" / f"{cell}.gds").stat().st_size > 0
        assert ".subckt " + cell in (tmp_path / "out" / "sg13g2" / "spice" / f"{cell}.spice").read_text()


# A folder where the kit's PCell library would write its preprocessed module makes
# that write fail, as a second build deleting the file under it once did.
def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    shared = tmp_path / "shared"
    (shared / "via_stack_code_pre.py").mkdir(parents=True)
    done = build(tmp_path, {**os.environ, "TMPDIR": str(shared)})
    assert done.returncode == 0, done.stderr
