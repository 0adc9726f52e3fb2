import os
import random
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


def signals(inputs_mv, results, delays_ps=None, marks=None, supplies=None, held=None, held_lead_ps=None):
    """Breakpoints of one decision a period, as the benches run them.

    Decision k evaluates from the rising edge at (k + 1/2) periods, its input, mark
    and supply change at the falling edge k periods in, and its deciding output
    crosses mid-rail delays_ps[k] after the rising edge. The outputs start at
    mid-rail and hold each result, or move to held[k] when it differs, halfway
    through the low phase after decision k or held_lead_ps before the next rising edge.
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
                when = (k + 1.25) * PERIOD if held_lead_ps is None else (k + 1.5) * PERIOD - held_lead_ps * 1e-12
                move(found[side], when, later)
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


def without(wave, column):
    return measure.Waveform({name: values for name, values in wave.columns.items() if name != column}, wave.name)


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


# OUTP rises through mid-rail 300 ps after the edge, dips under it from 500 ps and rises again at 700 ps
def test_delay_is_the_first_rise_of_the_deciding_output():
    found = signals([200, -200, 1], [1, -1, 1], delays_ps=[100, 100, 300], marks=[0, 0, 1])
    rise = 2.5 * PERIOD
    found["v(outp)"] = sorted(found["v(outp)"] + [(rise + 485e-12, VDD), (rise + 515e-12, 0.1),
                                                  (rise + 685e-12, 0.1), (rise + 715e-12, VDD)])
    wave = waveform(found)
    assert len([time for time in wave.crossings("v(outp)", rising=True) if time > rise]) == 2
    assert measure.delay(wave).values["delay_ps"] == pytest.approx(300.0, abs=0.5)


# OUTP reaches exactly half the supply 200 ps after the edge, stays there for 200 ps, then rises
def test_delay_counts_an_output_that_reaches_half_the_supply():
    found = signals([200, -200, 1], [1, -1, 1], delays_ps=[100, 100, 900], marks=[0, 0, 1])
    rise = 2.5 * PERIOD
    found["v(outp)"] = [point for point in found["v(outp)"] if point[0] < rise] + [
        (rise, 0.0), (rise + 200e-12, VDD / 2), (rise + 400e-12, VDD / 2), (rise + 430e-12, VDD)]
    wave = waveform(found)
    assert VDD / 2 in wave.column("v(outp)")
    assert measure.delay(wave).values["delay_ps"] == pytest.approx(200.0, abs=0.01)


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


# Decision 1's outputs move from its rising edge to 30 ps after it, so a read after the edge
# would find them already changed
def test_decide_reads_the_held_outputs_before_the_rising_edge():
    figures = measure.decide(bench([200, -200, 200], [1, -1, 1], delays_ps=[100, 15, 100]))
    assert figures.values == {"wrong_decisions": 0, "wrong_held_outputs": 0}


# Decision 0's outputs flip 45 ps before the next rising edge, which sets them right again
# 15 ps after it, so a read after the edge would miss the flip
def test_decide_counts_outputs_flipped_just_before_the_rising_edge():
    figures = measure.decide(bench([200, 200, -200], [1, 1, -1], delays_ps=[100, 15, 100],
                                   held=[-1, 1, -1], held_lead_ps=45))
    assert figures.values == {"wrong_decisions": 0, "wrong_held_outputs": 1}
    assert figures.notes == ["outputs at 2.975 ns held -1 after decision 0 at 1.00 ns gave +1"]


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


def written(folder, name):
    """Synthetic files of a bench under its default names."""
    files = {
        "decide": {"decide.txt": lambda: bench([200, -1], [1, -1])},
        "energy": {"energy.txt": lambda: metered(ENERGY_RESULTS),
                   "energy_1ghz.txt": lambda: metered(ENERGY_RESULTS, supply_ua=100, clock_ff=20)},
        "overdrive": {"overdrive.txt": lambda: overdriven(OVERDRIVE_DELAYS)},
        "kickback": {"kickback.txt": lambda: driven(9, {("v(inp)", 3.5 * PERIOD + 50e-12): 4,
                                                        ("v(inn)", 5.5 * PERIOD + 50e-12): -2.5}),
                     "kickback_10mv.txt": lambda: driven(9, {("v(inp)", 4.5 * PERIOD + 50e-12): 3,
                                                             ("v(inn)", 4.5 * PERIOD + 50e-12): -3}, held_mv=10),
                     "kickback_100mv.txt": lambda: driven(9, {("v(inn)", 2.5 * PERIOD + 50e-12): 2}, held_mv=100)},
    }[name]
    return [write(folder / file, wrdata(make())) for file, make in files.items()]


# The second energy file doubles both currents at the same period, so its figures are twice the first's
PRINTED = {
    "energy": {"energy_fj": 134.4, "energy_clock_fj": 14.4, "output_toggles": 5,
               "energy_1ghz_fj": 268.8, "energy_clock_1ghz_fj": 28.8, "output_toggles_1ghz": 5,
               "review_energy_fj": 143},
    "overdrive": {"delay_100uv_ps": 420, "delay_1mv_ps": 250, "delay_10mv_ps": 190, "delay_100mv_ps": 120},
    "kickback": {"kickback_mv": 4, "kickback_differential_mv": 6},
}


@pytest.mark.parametrize("name", PRINTED)
def test_command_prints_the_figures_of_a_bench(tmp_path, name):
    written(tmp_path, name)
    done = run(name, folder=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if "_note: " not in line)
    assert list(printed) == list(PRINTED[name])
    assert {figure: float(value) for figure, value in printed.items()} == pytest.approx(PRINTED[name], rel=1e-4)


@pytest.mark.parametrize("name", ["decide", "energy", "overdrive", "kickback"])
def test_command_reports_a_garbled_file(tmp_path, name):
    paths = written(tmp_path, name)
    write(paths[-1], garble(paths[-1].read_text().splitlines(), 3, "1.2e+0x"))
    done = run(name, *paths)
    assert done.returncode == 2
    assert done.stdout.startswith("error: ") and "line 4: not numbers" in done.stdout and " = " not in done.stdout


@pytest.mark.parametrize("name", ["energy", "overdrive", "kickback"])
def test_command_reports_a_missing_file(tmp_path, name):
    paths = written(tmp_path, name)
    paths[-1].unlink()
    done = run(name, *paths)
    assert done.returncode == 2
    assert done.stdout.startswith("error: ") and "no such file" in done.stdout and " = " not in done.stdout


def test_command_energy_refuses_one_file(tmp_path):
    done = run("energy", written(tmp_path, "energy")[0])
    assert done.returncode == 2
    assert done.stdout.startswith("error: energy reads 2 files") and " = " not in done.stdout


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


# ENERGY

# Decisions 1 and 10 raise an output outside the measured periods, and 2 to 9 raise one at
# each change of result, five times
ENERGY_RESULTS = [1, -1, 1, 1, -1, 1, -1, -1, -1, 1, -1]


def metered(results, supply_ua=50, clock_ff=10, other_ua=250, high_fc=0.0, low_fc=0.0):
    """The energy bench of one decision a period, with the currents of both sources.

    ngspice writes a source's current as negative while it delivers charge. The supply gives
    supply_ua over the measured periods, 2 to 10 periods in, and other_ua before and after
    them. The clock source charges clock_ff on each rising edge and takes the charge back on
    the falling one, as a triangle of current under each edge. It also gives high_fc as a
    triangle 300 ps into each high phase, and low_fc 300 ps into each low phase.
    """
    found = signals(results, results)

    supply = [(0.0, -other_ua * 1e-6)]
    move(supply, 1.75 * PERIOD, -supply_ua * 1e-6)
    move(supply, 10.25 * PERIOD, -other_ua * 1e-6)
    found["i(vdd)"] = supply

    clock = [(0.0, 0.0)]
    for (start, before), (end, after) in zip(found["v(clk)"], found["v(clk)"][1:]):
        if after != before:
            peak = -2 * clock_ff * 1e-15 * (after - before) / (end - start)
            clock += [(start, 0.0), ((start + end) / 2, peak), (end, 0.0)]
            charge = high_fc if after > before else low_fc
            middle = end + 300e-12
            clock += [(middle - EDGE / 2, 0.0), (middle, -2 * charge * 1e-15 / EDGE), (middle + EDGE / 2, 0.0)]
    found["i(vclk)"] = clock
    return waveform(found)


# 50 uA for 2 ns at 1.2 V is 120 fJ a period, and 10 fF charged to 1.2 V draws 14.4 fJ
def test_energy_of_known_charges():
    values = measure.energy(metered(ENERGY_RESULTS)).values
    assert values["energy_fj"] == pytest.approx(120 + 14.4, rel=1e-6)
    assert values["energy_clock_fj"] == pytest.approx(14.4, rel=1e-6)


# Charge the clock source gives while CLK is high counts, as a driver's pull-up gives it, and
# charge in the low phase does not. 5 fC at 1.2 V is 6 fJ.
@pytest.mark.parametrize("high_fc, low_fc, clock_fj", [(5, 0, 20.4), (0, 5, 14.4), (-5, -5, 8.4)])
def test_energy_counts_the_clock_charge_while_high(high_fc, low_fc, clock_fj):
    values = measure.energy(metered(ENERGY_RESULTS, high_fc=high_fc, low_fc=low_fc)).values
    assert values["energy_clock_fj"] == pytest.approx(clock_fj, rel=1e-6)
    assert values["energy_fj"] == pytest.approx(120 + clock_fj, rel=1e-6)


@pytest.mark.parametrize("count", [1, 3])
def test_energies_need_both_clock_rates(count):
    with pytest.raises(BenchError, match=f"{count} energy runs, 2 needed"):
        measure.energies([metered(ENERGY_RESULTS)] * count)


def test_energy_counts_output_rises_in_the_measured_periods():
    assert measure.energy(metered(ENERGY_RESULTS)).values["output_toggles"] == 5


def test_energy_with_nine_pulses_is_a_bench_error():
    with pytest.raises(BenchError, match="9 clock pulses, 10 needed"):
        measure.energy(metered(ENERGY_RESULTS[:9]))


def test_energy_without_the_clock_current_is_a_bench_error():
    with pytest.raises(BenchError, match=r"no column i\(vclk\)"):
        measure.energy(without(metered(ENERGY_RESULTS), "i(vclk)"))


# OVERDRIVE

# Positive then negative delays at 0.1, 1, 10 and 100 mV
OVERDRIVE_DELAYS = [(420, 310), (250, 240), (180, 190), (120, 110)]
OVERDRIVE_WORST = {"delay_100uv_ps": 420, "delay_1mv_ps": 250, "delay_10mv_ps": 190, "delay_100mv_ps": 120}


def overdriven(delays_ps, sizes_mv=measure.OVERDRIVES_MV, wrong=(), dropped=()):
    """The overdrive bench, each size of each sign marked after 200 mV of the other sign.

    delays_ps holds the positive and negative delays of each size. Unmarked decisions take
    600 ps, longer than any marked one, the decisions numbered in `wrong` give the wrong
    result, and those in `dropped` give the right one and lose it in the low phase after.
    """
    inputs, delays = [], []
    for size, pair in zip(sizes_mv, delays_ps):
        for sign, delay_ps in zip((1, -1), pair):
            inputs += [-200 * sign, size * sign]
            delays += [600, delay_ps]
    results = [(-1 if index in wrong else 1) * (1 if level > 0 else -1) for index, level in enumerate(inputs)]
    held = [-result if index in dropped else result for index, result in enumerate(results)]
    return bench(inputs, results, delays_ps=delays, marks=[0, 1] * (len(inputs) // 2), held=held)


@pytest.mark.parametrize("positive, negative", [(420, 310), (310, 420)])
def test_overdrive_is_the_worse_sign(positive, negative):
    wave = overdriven([(positive, negative)] + OVERDRIVE_DELAYS[1:])
    assert measure.overdrive(wave).values == pytest.approx(OVERDRIVE_WORST, abs=0.5)


@pytest.mark.parametrize("factor", [1.015, 0.985])
def test_overdrive_refuses_an_input_off_its_overdrive(factor):
    with pytest.raises(BenchError, match="none of the overdrives 0.1, 1, 10, 100 mV"):
        measure.overdrive(overdriven(OVERDRIVE_DELAYS, sizes_mv=(0.1, 1, 10 * factor, 100)))


@pytest.mark.parametrize("factor", [1.005, 0.995])
def test_overdrive_accepts_an_input_near_its_overdrive(factor):
    wave = overdriven(OVERDRIVE_DELAYS, sizes_mv=(0.1, 1, 10 * factor, 100))
    assert measure.overdrive(wave).values == pytest.approx(OVERDRIVE_WORST, abs=0.5)


# Decision 5 is +1 mV after -200 mV, so a wrong result leaves OUTP low
def test_overdrive_fails_where_the_output_never_rises():
    lines = measure.overdrive(overdriven(OVERDRIVE_DELAYS, wrong=[5])).lines()
    assert lines[:4] == ["delay_100uv_ps = 420", "delay_1mv_ps = failed", "delay_10mv_ps = 190", "delay_100mv_ps = 120"]
    assert lines[4:] == ["overdrive_note: decision 5 at 11.00 ns did not rise on v(outp), input +1.000 mV"]


# Decision 7 is -1 mV after +200 mV. OUTN rises and falls again before the next rising edge.
def test_overdrive_fails_where_the_decision_is_not_held():
    lines = measure.overdrive(overdriven(OVERDRIVE_DELAYS, dropped=[7])).lines()
    assert lines[:4] == ["delay_100uv_ps = 420", "delay_1mv_ps = failed", "delay_10mv_ps = 190", "delay_100mv_ps = 120"]
    assert lines[4:] == ["overdrive_note: decision 7 at 15.00 ns held +1 at 16.975 ns, input -1.000 mV"]


# The high phase ends 1000 ps after each rising edge
@pytest.mark.parametrize("delay, late", [(1200, ["overdrive_note: decision 1 at 3.00 ns settled 200 ps after the "
                                                  "falling clock edge, input +0.100 mV"]), (990, [])])
def test_overdrive_notes_a_decision_settling_after_the_falling_edge(delay, late):
    figures = measure.overdrive(overdriven([(delay, 310)] + OVERDRIVE_DELAYS[1:]))
    assert figures.values == pytest.approx(OVERDRIVE_WORST | {"delay_100uv_ps": delay}, abs=0.5)
    assert figures.lines()[4:] == late


# The unmarked decision after the 1 mV one moves the outputs within 30 ps of its rising edge
def test_overdrive_reads_the_held_decision_before_the_next_rising_edge():
    wave = bench([-200, 1, -200], [-1, 1, -1], delays_ps=[100, 250, 15], marks=[0, 1, 0])
    figures = measure.overdrive(wave, overdrives_mv=(1,))
    assert figures.values == pytest.approx({"delay_1mv_ps": 250.0}, abs=0.5)
    assert figures.notes == []


def test_overdrive_names_a_fraction_of_a_millivolt():
    assert [measure.overdrive_name(value) for value in (0.25, 0.1, 1, 1.5, 100)] == [
        "delay_250uv_ps", "delay_100uv_ps", "delay_1mv_ps", "delay_1p5mv_ps", "delay_100mv_ps"]


def test_overdrive_fails_without_a_marked_decision_at_an_overdrive():
    figures = measure.overdrive(overdriven(OVERDRIVE_DELAYS[:3], sizes_mv=(0.1, 1, 10)))
    assert figures.values["delay_10mv_ps"] == pytest.approx(190, abs=0.5)
    assert figures.values["delay_100mv_ps"] is None
    assert figures.notes == ["no marked decision at 100 mV"]


def test_overdrive_without_a_mark_is_a_bench_error():
    with pytest.raises(BenchError, match=r"no column v\(mark\)"):
        measure.overdrive(without(overdriven(OVERDRIVE_DELAYS), "v(mark)"))


# KICKBACK

def kick(points, time, volts):
    """Add a spike of `volts` at `time` on a flat stretch of `points`, one edge wide at its foot."""
    base = sampled(points, time)
    points += [(time - EDGE / 2, base), (time, base + volts), (time + EDGE / 2, base)]
    points.sort()


def driven(count, kicks_mv, held_mv=None):
    """The kickback bench of `count` periods, 1 mV changing sign every period, or held_mv held.

    The inputs follow their drives except for a spike of kicks_mv[(side, time)] on INP or INN.
    """
    inputs = [1 if period % 2 else -1 for period in range(count)] if held_mv is None else [held_mv] * count
    found = signals(inputs, [1 if level > 0 else -1 for level in inputs])
    found["v(drive_p)"] = list(found["v(inp)"])
    found["v(drive_n)"] = list(found["v(inn)"])
    for (side, time), size_mv in kicks_mv.items():
        kick(found[side], time, size_mv * 1e-3)
    return waveform(found)


@pytest.mark.parametrize("inp_mv, inn_mv", [(4, -2.5), (-4, 2.5), (2.5, -4), (-2.5, 4)])
def test_kickback_is_the_largest_excursion(inp_mv, inn_mv):
    wave = driven(9, {("v(inp)", 3.5 * PERIOD + 50e-12): inp_mv, ("v(inn)", 5.5 * PERIOD + 50e-12): inn_mv})
    assert measure.kickback(wave).values == pytest.approx({"kickback_mv": 4, "kickback_differential_mv": 4}, abs=1e-6)


@pytest.mark.parametrize("inp_mv, inn_mv, differential_mv", [(3, -2, 5), (-3, 2, 5), (3, 2, 1)])
def test_kickback_differential_of_kicks_together(inp_mv, inn_mv, differential_mv):
    time = 4.5 * PERIOD + 50e-12
    wave = driven(9, {("v(inp)", time): inp_mv, ("v(inn)", time): inn_mv})
    expected = {"kickback_mv": 3, "kickback_differential_mv": differential_mv}
    assert measure.kickback(wave).values == pytest.approx(expected, abs=1e-6)


# The span runs from the falling edge at 1 period to the one at 9
@pytest.mark.parametrize("first_mv, last_mv", [(-1.5, 1), (-1, 1.5)])
def test_kickback_leaves_out_the_settling_period_and_after(first_mv, last_mv):
    wave = driven(10, {("v(inp)", 0.95 * PERIOD): 9, ("v(inn)", 9 * PERIOD + 50e-12): -9,
                       ("v(inn)", PERIOD + 50e-12): first_mv, ("v(inp)", 9 * PERIOD - 50e-12): last_mv})
    assert measure.kickback(wave).values["kickback_mv"] == pytest.approx(1.5, abs=1e-6)


# A held 100 mV puts the sources 100 mV apart, so subtracting the common mode or the other
# source from an input is 50 mV or 100 mV off
def test_kickback_subtracts_each_input_its_own_source():
    wave = driven(9, {("v(inn)", 6.5 * PERIOD + 50e-12): 2}, held_mv=100)
    assert measure.kickback(wave).values == pytest.approx({"kickback_mv": 2, "kickback_differential_mv": 2}, abs=1e-6)


# The worst run of each figure, whichever run comes first
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kickbacks_take_the_worst_run_of_each_figure(order):
    time = 4.5 * PERIOD + 50e-12
    runs = [driven(9, {("v(inp)", time): 5, ("v(inn)", time): 4}),
            driven(9, {("v(inp)", time): 3, ("v(inn)", time): -3}, held_mv=10)]
    figures = measure.kickbacks([runs[index] for index in order])
    assert figures.values == pytest.approx({"kickback_mv": 5, "kickback_differential_mv": 6}, abs=1e-6)
    assert len(figures.notes) == 2


def test_kickbacks_without_a_run_are_a_bench_error():
    with pytest.raises(BenchError, match="no kickback run"):
        measure.kickbacks([])


def test_kickback_one_falling_edge_short_is_a_bench_error():
    with pytest.raises(BenchError, match="8 falling clock edges, 9 needed"):
        measure.kickback(driven(8, {}))


def test_kickback_without_a_drive_is_a_bench_error():
    with pytest.raises(BenchError, match=r"no column v\(drive_p\)"):
        measure.kickback(without(driven(9, {}), "v(drive_p)"))


# NOISE

def normal_counts(levels, counts, sigma, offset):
    """Pairs with the +1 share at each level rounded from the Gaussian CDF, the record a perfect
    comparator of that sigma and offset gives on average."""
    pairs = []
    for level, count in zip(levels, counts):
        ones = round(count * measure.normal_cdf((level - offset) / sigma))
        pairs += [(level, 1)] * ones + [(level, -1)] * (count - ones)
    return pairs


# The bench's design, 200 decisions at zero and 400 at each of +-1.6 sigma
DESIGN = ([0.0, 0.8, -0.8], [200, 400, 400])


def test_fit_finds_the_sigma_and_offset_of_an_exact_record():
    fit = measure.cdf_fit(normal_counts(*DESIGN, sigma=0.5, offset=0.05))
    assert abs(fit.sigma - 0.5) < fit.sigma_error
    assert fit.sigma == pytest.approx(0.5, rel=0.01)
    assert fit.offset == pytest.approx(0.05, abs=0.01)
    assert fit.decisions == 1000


# Hand figure of the Fisher information at 1.6 sigma, where the zeros carry no information on
# sigma: relative error 1 / sqrt(800 x 1.6^2 x phi(1.6)^2 / (Phi(1.6) (1 - Phi(1.6)))) = 4.53 %
def test_fit_standard_error_follows_the_fisher_information():
    fit = measure.cdf_fit(normal_counts(*DESIGN, sigma=0.5, offset=0.0))
    assert fit.sigma_error / fit.sigma == pytest.approx(0.0453, rel=0.05)


# Records drawn with fixed seeds land within three standard errors of the sigma they were drawn with
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_fit_of_a_drawn_record(seed):
    draw = random.Random(seed)
    pairs = [(level, 1 if draw.gauss(0.1, 0.5) < level else -1)
             for level, count in zip(*DESIGN) for _ in range(count)]
    fit = measure.cdf_fit(pairs)
    assert abs(fit.sigma - 0.5) < 3 * fit.sigma_error
    assert abs(fit.offset - 0.1) < 0.1


def test_fit_needs_its_fewest_decisions():
    pairs = normal_counts([0.0, 1.0, -1.0], [20, 40, 40], sigma=0.8, offset=0.0)
    assert measure.cdf_fit(pairs, min_decisions=100).decisions == 100
    with pytest.raises(BenchError, match="100 decisions, at least 101 needed"):
        measure.cdf_fit(pairs, min_decisions=101)


def test_fit_refuses_a_standard_error_just_past_its_bound():
    pairs = normal_counts(*DESIGN, sigma=0.5, offset=0.0)
    relative = measure.cdf_fit(pairs).sigma_error / 0.5
    measure.cdf_fit(pairs, max_relative_error=relative * 1.01)
    with pytest.raises(BenchError, match="standard error"):
        measure.cdf_fit(pairs, max_relative_error=relative * 0.99)


# Offsets just inside and just outside the levels, which span -0.8 to +0.8
@pytest.mark.parametrize("offset, inside", [(0.75, True), (-0.75, True), (0.85, False), (-0.85, False)])
def test_fit_refuses_an_offset_outside_its_levels(offset, inside):
    pairs = normal_counts([0.0, 0.8, -0.8, 0.4, -0.4], [200] * 5, sigma=0.5, offset=offset)
    if inside:
        assert measure.cdf_fit(pairs).offset == pytest.approx(offset, abs=0.03)
    else:
        with pytest.raises(BenchError, match="outside the levels"):
            measure.cdf_fit(pairs)


@pytest.mark.parametrize("case", ["all ones", "all minus ones", "clean split", "split at a mixed level"])
def test_fit_refuses_a_record_without_overlap(case):
    pairs = {
        "all ones": [(level, 1) for level in (-0.8, 0.0, 0.8) for _ in range(100)],
        "all minus ones": [(level, -1) for level in (-0.8, 0.0, 0.8) for _ in range(100)],
        "clean split": [(level, 1 if level > 0 else -1) for level in (-0.8, 0.0, 0.8) for _ in range(100)],
        "split at a mixed level": [(-0.8, -1)] * 100 + [(0.0, 1)] * 60 + [(0.0, -1)] * 40 + [(0.8, 1)] * 100,
    }[case]
    with pytest.raises(BenchError, match="part cleanly"):
        measure.cdf_fit(pairs)


# One +1 below the split is enough overlap for a finite sigma
def test_fit_accepts_a_record_with_one_crossing():
    pairs = [(-0.8, -1)] * 99 + [(-0.8, 1)] + [(0.0, 1)] * 60 + [(0.0, -1)] * 40 + [(0.8, 1)] * 100
    assert measure.cdf_fit(pairs, max_relative_error=1).sigma > 0


def test_fit_refuses_outputs_that_fall_as_the_level_rises():
    pairs = [(level, -result) for level, result in normal_counts(*DESIGN, sigma=0.5, offset=0.0)]
    with pytest.raises(BenchError, match="turn to -1"):
        measure.cdf_fit(pairs)


@pytest.mark.parametrize("pairs, message", [
    ([], "0 decisions"),
    ([(0.0, 0)] * 200, "a decision of 0"),
    ([(float("nan"), 1)] * 200, "finite level"),
])
def test_fit_refuses_an_empty_or_garbled_record(pairs, message):
    with pytest.raises(BenchError, match=message):
        measure.cdf_fit(pairs)


# NOISE FIGURES

NOISE_FIGURES = {
    "preamp_gain": 4.0, "noise_density_v": 9e-9, "noise_model_v": 4e-4, "latch_gm_s": 8e-4,
    "latch_current_a": 1e-4, "latch_target_a": 1e-4, "latch_pmos_vth_v": 0.4, "latch_gamma": 0.9,
    "latch_node_p_f": 9.8e-15, "latch_node_n_f": 10.2e-15, "kelvin": 300.0, "noise_threshold_v": -2e-5,
}


def figure_lines(figures):
    return [f"{name} = {value:g}" for name, value in figures.items()]


def test_figures_are_read_by_name(tmp_path):
    path = write(tmp_path / "noise_figures.txt", figure_lines(NOISE_FIGURES))
    assert measure.read_figures(path, measure.NOISE_FIGURES) == pytest.approx(NOISE_FIGURES)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("kelvin")], "no kelvin"),
    (lambda lines: lines + [lines[0]], "given twice"),
    (lambda lines: lines + ["supply_v = 1.2"], "unknown figure supply_v"),
    (lambda lines: [lines[0].replace("4", "4x")] + lines[1:], "not a number"),
    (lambda lines: [lines[0].replace("4", "nan")] + lines[1:], "preamp_gain is nan"),
    (lambda lines: [lines[0].replace(" = ", " ")] + lines[1:], "not a `name = value` line"),
])
def test_figures_refuse_a_broken_file(tmp_path, change, message):
    path = write(tmp_path / "noise_figures.txt", change(figure_lines(NOISE_FIGURES)))
    with pytest.raises(BenchError, match=message):
        measure.read_figures(path, measure.NOISE_FIGURES)


def test_figures_refuse_a_missing_file(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        measure.read_figures(tmp_path / "noise_figures.txt", measure.NOISE_FIGURES)


# By hand: factor 4 x 0.9 / (8 x 0.4) = 1.125, node 10 fF the mean of 9.8 and 10.2, 2 k 300 K / 10 fF = 8.283e-7 V^2,
# times the factor 9.318e-7 V^2, 0.9653 mV at the latch and 0.2413 mV over a gain of 4
def test_latch_estimate_by_hand():
    assert measure.latch_factor(NOISE_FIGURES) == pytest.approx(1.125)
    assert measure.latch_noise_v(NOISE_FIGURES) * 1e3 == pytest.approx(0.2413, rel=1e-3)


def noisy(levels_mv, results):
    """A noise bench waveform: the level column in place of the inputs, and the results."""
    found = signals(levels_mv, results)
    found["v(level)"] = [(time, 2 * (value - COMMON_MODE)) for time, value in found.pop("v(inp)")]
    del found["v(inn)"], found["v(mark)"]
    return waveform(found)


NOISE_RECORD = normal_counts([0.0, 0.6, -0.6, 0.6, -0.6], [24] * 5, sigma=0.4, offset=0.0)


def noise_waveform(pairs=NOISE_RECORD):
    return noisy([level for level, _ in pairs], [result for _, result in pairs])


# Decisions in the order of the record, which groups each level, so the waveform fits as the pairs do
def test_noise_fits_the_decisions_of_the_waveform():
    figures = measure.noise(noise_waveform(), NOISE_FIGURES).values
    fit = measure.cdf_fit(NOISE_RECORD, min_decisions=100)
    assert figures["noise_mv_rms"] == pytest.approx(fit.sigma, rel=1e-6)
    assert figures["noise_decisions"] == 120 and figures["noise_unresolved"] == 0
    assert figures["latch_noise_mv_rms"] == pytest.approx(0.2413, rel=1e-3)
    assert figures["noise_total_mv_rms"] == pytest.approx((fit.sigma ** 2 + 0.2413 ** 2) ** 0.5, rel=1e-3)
    assert figures["noise_model_mv_rms"] == pytest.approx(0.4) and figures["noise_density_nv"] == pytest.approx(9)


def test_noise_leaves_out_an_unresolved_decision():
    pairs = NOISE_RECORD[:1] + [(0.0, 0)] + NOISE_RECORD[1:]
    result = measure.noise(noise_waveform(pairs), NOISE_FIGURES)
    assert result.values["noise_unresolved"] == 1 and result.values["noise_decisions"] == 120
    assert "1 decisions unresolved" in result.notes[0]


# The replica's current just inside and just past 1 % of the evaluation current, either side
@pytest.mark.parametrize("current, kept", [(1.009e-4, True), (0.991e-4, True), (1.011e-4, False), (0.989e-4, False)])
def test_noise_needs_the_replica_at_its_evaluation_current(current, kept):
    figures = NOISE_FIGURES | {"latch_current_a": current}
    if kept:
        measure.noise(noise_waveform(), figures)
    else:
        with pytest.raises(BenchError, match="evaluation current"):
            measure.noise(noise_waveform(), figures)


@pytest.mark.parametrize("name", ["latch_node_p_f", "preamp_gain", "latch_gamma"])
def test_noise_refuses_a_figure_at_or_below_zero(name):
    for value in (0.0, -1.0):
        with pytest.raises(BenchError, match=f"{name} is"):
            measure.noise(noise_waveform(), NOISE_FIGURES | {name: value})


# A threshold of either sign is a figure, not a fault
@pytest.mark.parametrize("threshold", [-2e-5, 2e-5])
def test_noise_prints_a_threshold_of_either_sign(threshold):
    figures = measure.noise(noise_waveform(), NOISE_FIGURES | {"noise_threshold_v": threshold}).values
    assert figures["noise_threshold_mv"] == pytest.approx(threshold * 1e3)


# Latch nodes 4.9 % and 5.1 % apart, each way round
@pytest.mark.parametrize("first, second, kept", [(10e-15, 9.51e-15, True), (9.51e-15, 10e-15, True),
                                                 (10e-15, 9.49e-15, False), (9.49e-15, 10e-15, False)])
def test_noise_needs_the_latch_nodes_to_agree(first, second, kept):
    figures = NOISE_FIGURES | {"latch_node_p_f": first, "latch_node_n_f": second}
    if kept:
        measure.noise(noise_waveform(), figures)
    else:
        with pytest.raises(BenchError, match="symmetric point"):
            measure.noise(noise_waveform(), figures)


def test_noise_without_the_level_column_is_a_bench_error():
    wave = noise_waveform()
    with pytest.raises(BenchError, match="no column v\\(level\\)"):
        measure.noise(without(wave, "v(level)"), NOISE_FIGURES)


def test_command_prints_the_noise_figures(tmp_path):
    write(tmp_path / "noise.txt", wrdata(noise_waveform()))
    write(tmp_path / "noise_figures.txt", figure_lines(NOISE_FIGURES))
    done = run("noise", folder=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["latch_noise_mv_rms"]) == pytest.approx(0.2413, rel=1e-3)
    assert list(printed)[0] == "noise_mv_rms" and "noise_total_mv_rms" in printed


@pytest.mark.parametrize("broken", ["noise.txt", "noise_figures.txt"])
def test_command_reports_a_broken_noise_file(tmp_path, broken):
    write(tmp_path / "noise.txt", wrdata(noise_waveform()))
    write(tmp_path / "noise_figures.txt", figure_lines(NOISE_FIGURES))
    write(tmp_path / broken, garble((tmp_path / broken).read_text().splitlines(), 3, "1.2e+0x"))
    done = run("noise", folder=tmp_path)
    assert done.returncode == 2 and done.stdout.startswith("error: ") and " = " not in done.stdout
