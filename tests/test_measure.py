import os
import subprocess
import sys
from pathlib import Path

import pytest

from shuttra.bench import measure
from shuttra.bench.measure import BenchError

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 2e-9
EDGE = 30e-12
VDD = 1.2
COMMON_MODE = 0.6


# SYNTHETIC WAVEFORMS

def move(points, time, value):
    """Add an edge centred on `time` from the last value of `points` to `value`."""
    points += [(time - EDGE / 2, points[-1][1]), (time + EDGE / 2, value)]


def outputs(result, supply):
    return {1: (supply, 0.0), -1: (0.0, supply), 0: (supply / 2, supply / 2)}[result]


def signals(inputs_mv, results, delays_ps=None, marks=None, supplies=None, held=None):
    """Breakpoints of one decision a period, as the benches run them.

    Decision k evaluates from the rising edge at (k + 1/2) periods, its input, mark
    and supply change at the falling edge k periods in, and its deciding output
    crosses mid-rail delays_ps[k] after the rising edge. The outputs start at
    mid-rail and hold each result, or move to held[k] halfway through the low phase
    after decision k when it differs.
    """
    count = len(inputs_mv)
    delays_ps = delays_ps or [100.0] * count
    marks = marks or [0] * count
    supplies = supplies or [VDD] * count
    held = held or results
    found = {
        "v(clk)": [(0.0, 0.0)],
        "v(outp)": [(0.0, supplies[0] / 2)],
        "v(outn)": [(0.0, supplies[0] / 2)],
        "v(inp)": [(0.0, COMMON_MODE + inputs_mv[0] / 2e3)],
        "v(inn)": [(0.0, COMMON_MODE - inputs_mv[0] / 2e3)],
        "v(vdd)": [(0.0, supplies[0])],
        "v(mark)": [(0.0, marks[0])],
    }
    for k in range(count):
        if k:
            move(found["v(inp)"], k * PERIOD, COMMON_MODE + inputs_mv[k] / 2e3)
            move(found["v(inn)"], k * PERIOD, COMMON_MODE - inputs_mv[k] / 2e3)
            move(found["v(vdd)"], k * PERIOD, supplies[k])
            move(found["v(mark)"], k * PERIOD, marks[k])
        rise = (k + 0.5) * PERIOD
        move(found["v(clk)"], rise, supplies[k])
        move(found["v(clk)"], (k + 1) * PERIOD, 0.0)
        decided = outputs(results[k], supplies[k])
        kept = outputs(held[k], supplies[k])
        for side, value, later in zip(("v(outp)", "v(outn)"), decided, kept):
            move(found[side], rise + delays_ps[k] * 1e-12, value)
            if held[k] != results[k]:
                move(found[side], (k + 1.25) * PERIOD, later)
    return found


def sampled(points, time):
    for (start, before), (end, after) in zip(points, points[1:]):
        if start <= time <= end:
            return before + (after - before) * (time - start) / (end - start)
    return points[-1][1]


def waveform(found, end=None):
    """The waveform of breakpoint lists sampled at every breakpoint, which are not evenly spaced."""
    end = end or max(time for points in found.values() for time, _ in points) + PERIOD / 4
    times = sorted({time for points in found.values() for time, _ in points if time < end} | {end})
    columns = {column: [sampled(points, time) for time in times] for column, points in found.items()}
    return measure.Waveform({"time": times} | columns, "synthetic")


def bench(*arguments, **options):
    return waveform(signals(*arguments, **options))


def wrdata(wave):
    """Lines of the waveform in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names = list(wave.columns)
    header = " " + "".join(f"{name:<16}" for name in names)
    return [header] + [" " + "  ".join(f"{wave.columns[name][row]:.8e}" for name in names)
                       for row in range(len(wave.time))]


def write(path, rows):
    path.write_text("\n".join(rows) + "\n")
    return path


# DELAY

def test_delay_of_a_marked_decision():
    wave = bench([200, -200, 1], [1, -1, 1], delays_ps=[100, 100, 300], marks=[0, 0, 1])
    assert measure.delay(wave).values["delay_ps"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("positive, negative", [(420, 310), (310, 420)])
def test_delay_is_the_worse_sign(positive, negative):
    wave = bench([200, -200, 1, 200, -1], [1, -1, 1, 1, -1],
                 delays_ps=[100, 100, positive, 100, negative], marks=[0, 0, 1, 0, 1])
    assert measure.delay(wave).values["delay_ps"] == pytest.approx(420.0, abs=0.5)


def test_delay_fails_when_the_marked_output_never_rises():
    wave = bench([200, -200, 1, 200, -1], [1, -1, 1, 1, 1], marks=[0, 0, 1, 0, 1])
    lines = measure.delay(wave).lines()
    assert lines[0] == "delay_ps = failed"
    assert lines[1].startswith("delay_note: decision 4 at 9.00 ns did not rise") and "=" not in lines[1]


def test_delay_fails_when_the_marked_output_rises_after_the_next_edge():
    wave = bench([200, -200, 1, 200], [1, -1, 1, 1], delays_ps=[100, 100, 2050, 100], marks=[0, 0, 1, 0])
    assert measure.delay(wave).values["delay_ps"] is None


def test_delay_counts_a_marked_edge_when_the_run_ends_on_its_falling_edge():
    found = signals([200, -200, 1], [1, -1, 1], delays_ps=[100, 100, 350], marks=[0, 0, 1])
    wave = waveform(found, end=3 * PERIOD)
    assert measure.delay(wave).values["delay_ps"] == pytest.approx(350.0, abs=0.5)


def test_delay_without_a_mark_is_a_bench_error():
    with pytest.raises(BenchError, match="marked"):
        measure.delay(bench([200, -1], [1, -1]))


# DECIDE

def test_decide_counts_a_wrong_decision():
    figures = measure.decide(bench([200, -1, -200, 1], [1, 1, -1, 1]))
    assert figures.values == {"wrong_decisions": 1, "wrong_held_outputs": 0}


def test_decide_counts_a_wrong_held_output():
    figures = measure.decide(bench([200, -1, -200, 1], [1, -1, -1, 1], held=[1, -1, 1, 1]))
    assert figures.values == {"wrong_decisions": 0, "wrong_held_outputs": 1}


def test_decide_counts_an_unresolved_result_as_wrong():
    figures = measure.decide(bench([200, -1, -200, 1], [1, -1, 0, 1]))
    assert figures.values["wrong_decisions"] == 1


def test_decide_counts_both_outputs_high_as_wrong():
    found = signals([200], [1])
    found["v(outn)"] = [(0.0, VDD)]
    assert measure.decide(waveform(found)).values["wrong_decisions"] == 1


def test_decide_ignores_the_read_before_the_first_decision():
    wave = bench([200, -1, -200, 1], [1, -1, -1, 1])
    assert measure.state(wave, PERIOD / 2 - measure.HELD_READ_LEAD) == 0
    assert measure.decide(wave).values == {"wrong_decisions": 0, "wrong_held_outputs": 0}


def test_decide_with_an_input_of_zero_is_a_bench_error():
    with pytest.raises(BenchError, match="exactly 0 V"):
        measure.decide(bench([200, 0], [1, -1]))


def test_decide_level_follows_the_supply():
    # OUTP at 0.7 V is above half of 1.08 V and below half of 1.62 V
    found = signals([1, 1], [1, 1], supplies=[1.08, 1.62])
    found["v(outp)"], found["v(outn)"] = [(0.0, 0.7)], [(0.0, 0.0)]
    figures = measure.decide(waveform(found))
    assert figures.values == {"wrong_decisions": 1, "wrong_held_outputs": 1}
    assert "decision 1 at 3.00 ns gave no result" in figures.notes[0]


# OFFSET

COARSE = [-8, -4, 0, 4, 8]
FINE = [step / 2 for step in range(-7, 8)]


@pytest.mark.parametrize("threshold, expected", [(2.3, 2.25), (-2.3, -2.25)])
def test_offset_of_a_clean_ramp(threshold, expected):
    figures = measure.offset([bench(levels, [1 if level > threshold else -1 for level in levels])
                              for levels in (COARSE, FINE)])
    assert figures.values["offset_mv"] == pytest.approx(expected, abs=1e-9)
    assert figures.values["offset_disorder"] == 0


def test_offset_with_one_out_of_order_decision():
    figures = measure.offset([bench([1, 2, 3, 4, 5, 6], [-1, -1, 1, -1, 1, 1])])
    assert figures.values["offset_mv"] == pytest.approx(3.5, abs=1e-9)
    assert figures.values["offset_disorder"] == 1


def test_offset_outside_the_searched_range_fails():
    figures = measure.offset([bench(COARSE, [-1] * 5)])
    assert figures.lines()[:2] == ["offset_mv = failed", "offset_disorder = 0"]
    assert "outside the searched range" in figures.notes[0]


# A decision at the threshold itself may stay metastable through the high phase
def test_offset_leaves_out_an_unresolved_decision():
    figures = measure.offset([bench(COARSE, [-1, -1, 0, 1, 1])])
    assert figures.values["offset_mv"] == pytest.approx(0.0)
    assert figures.values["offset_unresolved"] == 1
    assert "unresolved" in figures.notes[0]


def test_offset_with_no_resolved_decision_fails():
    figures = measure.offset([bench(COARSE, [0, 0, 0, 0, 0])])
    assert figures.values["offset_mv"] is None
    assert "no decision resolved" in figures.notes[-1]


# READING

def garble(rows, row, word):
    """The rows with the last field of one row replaced by `word`."""
    return rows[:row] + [rows[row].rsplit(maxsplit=1)[0] + "  " + word] + rows[row + 1:]


BROKEN = {
    "empty": (lambda rows: [""], "empty"),
    "missing column": (lambda rows: [rows[0].replace("v(vdd)", "v(vss)")] + rows[1:], r"no column v\(vdd\)"),
    "garbled line": (lambda rows: garble(rows, 3, "1.2e+0x"), "line 4: not numbers"),
    "short line": (lambda rows: rows[:3] + [rows[3].rsplit(maxsplit=1)[0]] + rows[4:], "line 4: 7 fields"),
    "time going back": (lambda rows: [rows[0], rows[2], rows[1]] + rows[3:], "does not increase"),
    "time repeated": (lambda rows: rows[:3] + [rows[2]] + rows[3:], "does not increase"),
    "one row": (lambda rows: rows[:2], "at least 2"),
    "not finite": (lambda rows: garble(rows, 3, "nan"), "is nan"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_reading_rejects_a_broken_file(tmp_path, case):
    edit, message = BROKEN[case]
    path = write(tmp_path / "decide.txt", edit(wrdata(bench([200, -1], [1, -1]))))
    with pytest.raises(BenchError, match=message):
        measure.read(path)


def test_reading_rejects_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        measure.read(tmp_path / "decide.txt")


def test_reading_keeps_the_uneven_time_steps(tmp_path):
    wave = bench([200, -200, 1], [1, -1, 1], delays_ps=[100, 100, 300], marks=[0, 0, 1])
    read = measure.read(write(tmp_path / "delay.txt", wrdata(wave)), measure.COMMON + (measure.MARK,))
    assert read.time == pytest.approx(wave.time, abs=1e-20)
    assert measure.delay(read).values["delay_ps"] == pytest.approx(300.0, abs=0.5)


# COMMAND LINE

def run(*arguments, folder=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "shuttra.bench", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_command_prints_the_figure(tmp_path):
    wave = bench([200, -200, 1], [1, -1, 1], delays_ps=[100, 100, 300], marks=[0, 0, 1])
    done = run("delay", write(tmp_path / "delay.txt", wrdata(wave)))
    assert done.returncode == 0, done.stdout + done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "delay_ps" and float(value) == pytest.approx(300.0, abs=0.5)


def test_command_reports_a_garbled_file(tmp_path):
    path = write(tmp_path / "decide.txt", garble(wrdata(bench([200, -1], [1, -1])), 3, "1.2e+0x"))
    done = run("decide", path)
    assert done.returncode == 2
    assert done.stdout.startswith("error: ") and " = " not in done.stdout


def test_command_reads_the_default_name_in_the_signoff_folder(tmp_path):
    write(tmp_path / "decide.txt", wrdata(bench([200, -1, -200, 1], [1, -1, -1, 1])))
    done = run("decide", folder=tmp_path)
    assert done.stdout == "wrong_decisions = 0\nwrong_held_outputs = 0\n"


def test_command_accepts_a_search_that_stopped_after_stage_one(tmp_path):
    write(tmp_path / "offset1.txt", wrdata(bench(COARSE, [-1] * 5)))
    assert run("offset", folder=tmp_path).stdout.startswith("offset_mv = failed\noffset_disorder = 0\n")
    write(tmp_path / "offset1.txt", wrdata(bench(COARSE, [-1, -1, 1, 1, 1])))
    done = run("offset", folder=tmp_path)
    assert done.returncode == 2 and "offset2.txt: no such file" in done.stdout


# REGENERATION

def latch(tau_ps, start_mv=1.0):
    """The latch nodes parting as start_mv times e^(t / tau) from the marked rising edge at 3 ns,
    sampled every picosecond, up to the full supply."""
    rise = 1.5 * PERIOD
    times = [step * 1e-12 for step in range(4000)]
    parted = [0.0 if time < rise else min(VDD, start_mv * 1e-3 * 2.718281828459045 ** ((time - rise) / (tau_ps * 1e-12)))
              for time in times]
    return measure.Waveform({
        "time": times,
        "v(clk)": [VDD if rise <= time < rise + PERIOD / 2 else 0.0 for time in times],
        "v(xdut.latch_p)": [VDD / 2 + part / 2 for part in parted],
        "v(xdut.latch_n)": [VDD / 2 - part / 2 for part in parted],
        "v(vdd)": [VDD] * len(times),
        "v(mark)": [1.0] * len(times),
    }, "latch")


@pytest.mark.parametrize("tau", [20.0, 50.0])
def test_regeneration_gives_the_time_constant(tau):
    assert measure.regeneration_ps(latch(tau)) == pytest.approx(tau, rel=0.01)


def test_regeneration_fails_when_the_nodes_never_part():
    with pytest.raises(BenchError, match="never part by 20 mV"):
        measure.regeneration_ps(latch(5000.0))
