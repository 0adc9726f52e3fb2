import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKEFILE = ROOT / "Makefile"
STUDIES = ROOT / "tests" / "cases" / "studies"

# These run inside make test, whose flags and depth would reach the make we start
OUTER_MAKE = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def make(*arguments, folder=ROOT, unset=()):
    environment = {name: value for name, value in os.environ.items() if name not in (*OUTER_MAKE, *unset)}
    return subprocess.run(["make", "-s", "-C", str(folder), *arguments], capture_output=True, text=True,
                          env=environment, timeout=120)


def phony_targets():
    text = MAKEFILE.read_text()
    return [target for line in re.findall(r"^\.PHONY:(.*)$", text, re.M) for target in line.split()]


def project_copy(folder):
    """A scratch project holding only the Makefile, where make may delete and run freely."""
    folder.mkdir()
    shutil.copy(MAKEFILE, folder / "Makefile")
    return folder


# HELP

def test_help_lists_every_phony_target():
    done = make("help", unset=["PDK_ROOT"])
    assert done.returncode == 0, done.stderr
    listed = {line.split()[0] for line in done.stdout.splitlines()[1:]}
    assert phony_targets()
    assert set(phony_targets()) <= listed, done.stdout
    assert "study-NAME" in listed, done.stdout


# KIT GUARD

# A dry run, so that a Makefile without the guard prints its commands rather than running
# them. The empty target is make's default, all.
@pytest.mark.parametrize("target", ["views", "check", "signoff", "extract", "figures", "test", "study-headroom", ""])
def test_kit_target_needs_pdk_root(target):
    done = make("-n", *target.split(), unset=["PDK_ROOT"])
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr, done.stderr


# CLEAN

def test_clean_removes_build_only(tmp_path):
    project = project_copy(tmp_path / "project")
    (project / "build" / "sg13g2" / "gds").mkdir(parents=True)
    (project / "build" / "sg13g2" / "gds" / "diffpair.gds").write_text("")
    (project / ".venv").mkdir()
    (project / ".venv" / "installed").write_text("")

    done = make("clean", folder=project, unset=["PDK_ROOT"])
    assert done.returncode == 0, done.stderr
    assert not (project / "build").exists()
    assert (project / ".venv" / "installed").is_file()
    assert (project / "Makefile").is_file()


# STUDIES

@pytest.mark.parametrize("target, deck", [("study-nosuch", "nosuch"), ("study-no-such", "no_such")])
def test_study_without_deck_fails(target, deck, tmp_path):
    project = project_copy(tmp_path / "project")
    done = make(target, folder=project)
    assert done.returncode != 0
    assert f"no study deck benches/studies/{deck}.sp" in done.stderr, done.stderr
    assert not (project / "build").exists()


# ngspice refuses the first deck with status 1 and ends the second with status 0. Each
# error line names the deck's own subcircuit or measurement.
@pytest.mark.parametrize("deck, name", [("unknown_subcircuit", "no_such_load"), ("failed_measure", "crossing_v")])
def test_failed_study_prints_the_ngspice_error(deck, name, tmp_path):
    project = project_copy(tmp_path / "project")
    (project / "benches" / "studies").mkdir(parents=True)
    shutil.copy(STUDIES / f"{deck}.sp", project / "benches" / "studies")

    done = make(f"study-{deck.replace('_', '-')}", folder=project)
    assert done.returncode != 0
    assert f"ngspice failed on benches/studies/{deck}.sp" in done.stderr, done.stderr
    assert any(line.startswith("Error") and name in line for line in done.stderr.splitlines()), done.stderr


# BYTECODE
# Each build is its own process, since the kit's PCell library loads once per process

def test_pcell_bytecode_stays_in_one_folder(tmp_path):
    prefix = tmp_path / "pycache"
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONDONTWRITEBYTECODE"}
    build = "from shuttra import kit; kit.load('sg13g2').tech.library()"
    files = []
    for _ in range(2):
        done = subprocess.run([sys.executable, "-X", f"pycache_prefix={prefix}", "-c", build], cwd=ROOT,
                              capture_output=True, text=True, env=environment, timeout=120)
        assert done.returncode == 0, done.stderr
        files.append(sorted(path.relative_to(prefix) for path in prefix.rglob("*")))

    assert any("sg13g2_pycell_lib" in path.parts for path in files[0]), "the kit's own bytecode is not kept"
    assert not [path for path in files[1] if any(part.startswith("sg13g2-pcells-") for part in path.parts)]
    assert files[1] == files[0]
