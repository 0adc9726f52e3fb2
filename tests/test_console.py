import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from shuttra import console
from shuttra.console import SummaryError

ROOT = Path(__file__).resolve().parents[1]
PROJECT = ROOT / "tests" / "cases" / "console"
RUNS = PROJECT / "runs"


def copy_of_runs(tmp_path):
    shutil.copytree(RUNS, tmp_path / "runs")
    return tmp_path / "runs", tmp_path / "runs" / "comparator-nokit"


# PROGRESS

def started(folder, runs, faults=()):
    """Bench run folders under spec/, each (bench, corner, mtime), and fault folders."""
    for bench, corner, mtime in runs:
        path = folder / "spec" / bench / corner
        path.mkdir(parents=True)
        os.utime(path, (mtime, mtime))
    for fault in faults:
        (folder / "faults" / fault).mkdir(parents=True)


def test_progress_before_any_bench_run(tmp_path):
    assert console.progress(tmp_path / "comparator-nokit") == "checking the views, no bench run started yet"


@pytest.mark.parametrize("first, second, latest", [(100, 200, "delay at ss_cold"), (200, 100, "offset at tt_sample_1")])
def test_progress_names_the_latest_run(tmp_path, first, second, latest):
    started(tmp_path, [("offset", "tt_sample_1", first), ("delay", "ss_cold", second)])
    assert console.progress(tmp_path) == f"spec: 2 bench runs started, the latest {latest}"


def test_progress_counts_the_faults(tmp_path):
    started(tmp_path, [("op", "tt", 100)], faults=["ring_open", "wide_input"])
    assert console.progress(tmp_path).endswith("; faults: 2 started")


# SUMMARY

def test_summary_gives_the_verdict_and_every_row():
    lines = console.summary("nokit", RUNS, PROJECT)
    assert lines[0] == "nokit: verdict OPEN (pass: lock; open: lvs, spec; n/a: goals)"
    rows = [line.split() for line in lines[2:6]]
    assert [row[0] for row in rows] == ["offset", "area", "held_outputs", "overdrive_1mv"]
    assert "at most 6 mV" in lines[2] and "5.0776 mV" in lines[2] and "ff_hot, sigma of 40 samples" in lines[2]
    assert "at most 1200 um2" in lines[3] and " - " in lines[3] and lines[3].endswith("not measured")
    assert lines[4].split()[1:6] == ["at", "most", "0", "0", "tt"]
    assert "no limit" in lines[5] and "381.18 ps" in lines[5]
    assert str(RUNS / "comparator-nokit" / "report.json") in lines[-1]
    assert str(RUNS / "comparator-nokit" / "spec" / "table.md") in lines[-1]


def test_summary_fails_without_a_report(tmp_path):
    with pytest.raises(SummaryError, match="no such report"):
        console.summary("nokit", tmp_path, PROJECT)


@pytest.mark.parametrize("text", ["{not json", json.dumps({"verdict": "OPEN"}), json.dumps({"checks": {}}), "[]"],
                         ids=["garbled", "no checks", "no verdict", "a list"])
def test_summary_fails_on_a_broken_report(tmp_path, text):
    runs, folder = copy_of_runs(tmp_path)
    (folder / "report.json").write_text(text)
    with pytest.raises(SummaryError, match="not a signoff report"):
        console.summary("nokit", runs, PROJECT)


def test_summary_fails_without_a_table(tmp_path):
    runs, folder = copy_of_runs(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(SummaryError, match="no such table"):
        console.summary("nokit", runs, PROJECT)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("| Where ", "| Place "), "no column Where"),
    (lambda text: text.replace("| tt | 0 | 0 |", "| tt | 0 |"), "line 5: 7 cells where the header has 8"),
    (lambda text: text.replace("| area |", "| die area |"), "the row 'die area' is in no"),
    (lambda text: text.splitlines()[0], "no table"),
], ids=["column", "cells", "row", "header alone"])
def test_summary_fails_on_a_broken_table(tmp_path, edit, message):
    runs, folder = copy_of_runs(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(edit(table.read_text()))
    with pytest.raises(SummaryError, match=message):
        console.summary("nokit", runs, PROJECT)


def test_summary_command_fails_for_a_kit_without_a_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "shuttra.console", "summary", "nokit"], cwd=tmp_path,
                          env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such report, so no signoff run has finished for nokit" in done.stderr, done.stderr
