import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from shuttra import kit as kits
from shuttra.bench import decks, hand, measure
from shuttra.kit import ROOT
from shuttra.views import spice

KITS = ["sg13g2", "sky130"]

# Listed misses of the delay check, by kit
DELAY_MISSES = {
    "sg13g2": "listed miss: the SG13G2 latch nodes hover near 0.57 V for about 150 ps at tt before they "
              "part, which the hand model leaves out, and the delay reads 2.1 times the hand figure",
}


def typical(kit):
    return decks.corners(kit)["tt"]


@pytest.fixture(scope="module", params=KITS)
def operating_point(request, tmp_path_factory):
    kit = kits.load(request.param)
    folder = tmp_path_factory.mktemp(f"op-{kit.name}")
    return kit, decks.run(kit, "op", typical(kit), folder, spice.render(kit, "comparator"), probes=True)


# The preamplifier output at rest is VDD less the load current through the drawn resistor
def test_preamplifier_common_mode_follows_the_drawn_load(operating_point):
    kit, figures = operating_point
    load = kit.comparator["preamplifier"]["load"]
    expected = hand.load_common_mode(typical(kit)["vdd"], figures["load_current_ua"], hand.drawn_resistance(kit, load))
    assert figures["preamp_cm_v"] == pytest.approx(expected, abs=0.030)


# The latch's fall and regeneration from its time constant, then the output stage's three
# edges at their drive currents
def test_delay_follows_the_latch_time_constant(operating_point, tmp_path, request):
    kit, figures = operating_point
    if kit.name in DELAY_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=DELAY_MISSES[kit.name]))
    decks.run(kit, "delay", typical(kit), tmp_path, spice.render(kit, "comparator"))
    simulated = measure.delay(measure.read(tmp_path / "delay.txt", measure.COMMON + (measure.MARK,))).values["delay_ps"]
    expected = hand.delay_ps(figures, typical(kit)["vdd"], kit.comparator["latch"]["evaluation_current_ua"])
    assert expected / 2 <= simulated <= 2 * expected, (simulated, expected)


# The planted wide-input fault, applied to a copy of the template, against ln(1.2) / (gm/ID)
def test_wide_input_offset_follows_the_pair_gm_over_id(operating_point, tmp_path):
    kit, figures = operating_point
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "comparator.spice.j2").write_text((ROOT / "cells" / "comparator.spice.j2").read_text())
    patch = ROOT / "tests" / "faults" / "wide_input.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    wide = spice.render(kit, "comparator", root=tmp_path)
    assert "scale" not in wide and wide != spice.render(kit, "comparator")

    decks.run(kit, "offset", typical(kit), tmp_path / "run", wide)
    stages = [measure.read(tmp_path / "run" / f"offset{stage}.txt") for stage in (1, 2, 3)]
    simulated = measure.offset(stages).values["offset_mv"]
    expected = hand.systematic_offset_mv(figures["pair_gm_over_id"], 1.2)
    assert simulated < 0
    assert expected / 1.5 >= simulated >= expected * 1.5, (simulated, expected)


# ENERGY

CASES = ROOT / "tests" / "cases"


def energy_figures(folder):
    return measure.energies([measure.read(folder / name, measure.ENERGY) for name in measure.ENERGY_FILES]).values


@pytest.fixture(scope="module", params=KITS)
def energy_bench(request, tmp_path_factory):
    kit = kits.load(request.param)
    folder = tmp_path_factory.mktemp(f"energy-{kit.name}")
    decks.run(kit, "energy", typical(kit), folder, spice.render(kit, "comparator"))
    return kit, energy_figures(folder)


# The clock pin's small-signal capacitance at 97 clock levels, integrated over the swing into the
# charge one rising edge and the high phase after it deliver, times the supply, against the bench's
# clock share. We hold 5 %, tighter than the 20 %, because a bench counting the edge alone
# reads 12.5 % low on SG13G2 and 8.6 % low on SKY130. 25 levels read up to 5 % low, since the
# capacitance peaks sharply where the latch switches.
def test_clock_share_follows_the_clock_pin_capacitance(energy_bench, tmp_path):
    kit, figures = energy_bench
    levels = decks.run(kit, "clock_capacitance", typical(kit), tmp_path, spice.render(kit, "comparator"), root=CASES)
    supply = levels.pop("clock_supply_v")
    capacitance = [levels[f"clock_ff_{level}"] for level in range(len(levels))]
    assert len(capacitance) == 97
    step = supply / (len(capacitance) - 1)
    charge_fc = sum((low + high) / 2 * step for low, high in zip(capacitance, capacitance[1:]))
    expected = charge_fc * supply
    for suffix in ("", "_1ghz"):
        assert figures[f"energy_clock{suffix}_fj"] == pytest.approx(expected, rel=0.05), (figures, expected)


# Two kit MIM capacitors of w = l = 10 um stand in for the cell, one from CLK to ground and one from
# CLK to a node that falls 300 ps after each rising edge and rises again in the low phase. Per period
# the clock source then gives the first one its charge on the edge and the second one its charge
# twice, on the edge and again while CLK is high, so the bench must find 3 C VDD^2 for the clock.
# A bench counting the edge alone finds 2 C VDD^2, and one counting the falling edge too about 0.
# The supply carries the bias current alone. C is the kit's area and perimeter figure at its
# typical corner, with SKY130's drawn-width allowance.
PLAIN_LOAD = {
    "sg13g2": (".lib {path}/libs.tech/ngspice/models/cornerCAP.lib cap_typ", "cap_cmim w=10u l=10u",
               1.5 * 10 * 10 + 0.04 * 4 * 10),
    "sky130": ("", "sky130_fd_pr__cap_mim_m3_1 w=10 l=10", 2.0 * 10.15 * 10.15),
}


def plain_load(kit):
    models, capacitor, _ = PLAIN_LOAD[kit.name]
    return "\n".join([
        models.format(path=kit.path),
        ".subckt comparator INP INN CLK OUTP OUTN IBIAS VDD VSS",
        f"XGROUND CLK VSS {capacitor}",
        f"XMILLER CLK MILLER {capacitor}",
        "VMILLER MILLER VSS PULSE({vdd} 0 {period * (1 - duty) - edge / 2 + 300p} {edge} {edge} {period * duty} {period})",
        "RBIAS IBIAS VSS 1k",
        "ROUTP OUTP VSS 1k",
        "ROUTN OUTN VSS 1k",
        ".ends",
    ])


@pytest.mark.parametrize("kit_name", KITS)
def test_energy_bench_finds_a_known_clock_load(kit_name, tmp_path):
    kit = kits.load(kit_name)
    corner = typical(kit)
    decks.run(kit, "energy", corner, tmp_path, plain_load(kit))
    figures = energy_figures(tmp_path)

    clock_fj = 3 * PLAIN_LOAD[kit.name][2] * corner["vdd"] ** 2
    period_ns = 1e3 / kit.specification["clock"]["frequency_mhz"]
    for suffix, period in (("", period_ns), ("_1ghz", period_ns / 2)):
        bias_fj = kit.specification["bias_current_ua"] * corner["vdd"] * period
        assert figures[f"energy_clock{suffix}_fj"] == pytest.approx(clock_fj, rel=0.10), figures
        assert figures[f"energy{suffix}_fj"] - figures[f"energy_clock{suffix}_fj"] == pytest.approx(bias_fj, rel=0.10)
        assert figures[f"output_toggles{suffix}"] == 0


# OVERDRIVE

# The delay row's worst corner on both kits
SLOWEST = "ss_cold"

# Listed misses of the overdrive check, by kit
OVERDRIVE_MISSES = {
    "sg13g2": "listed miss: the SG13G2 preamplifier has not recovered from 200 mV by the end of the 1 ns low "
              "phase, so 0.1 mV of the other sign is decided with the old sign and gives no delay",
}


@pytest.fixture(scope="module", params=[(kit, corner) for kit in KITS for corner in ("tt", SLOWEST)],
                ids=lambda case: "-".join(case))
def overdrive_bench(request, tmp_path_factory):
    kit_name, corner_name = request.param
    kit = kits.load(kit_name)
    corner = decks.corners(kit)[corner_name]
    folder = tmp_path_factory.mktemp(f"overdrive-{kit_name}-{corner_name}")
    netlist = spice.render(kit, "comparator")
    decks.run(kit, "overdrive", corner, folder / "overdrive", netlist)
    decks.run(kit, "delay", corner, folder / "delay", netlist)
    marked = measure.COMMON + (measure.MARK,)
    overdrive = measure.overdrive(measure.read(folder / "overdrive" / "overdrive.txt", marked)).values
    delay = measure.delay(measure.read(folder / "delay" / "delay.txt", marked)).values["delay_ps"]
    return kit, overdrive, delay


def test_delay_falls_with_overdrive(overdrive_bench, request):
    kit, overdrive, _ = overdrive_bench
    if kit.name in OVERDRIVE_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=OVERDRIVE_MISSES[kit.name]))
    delays = [overdrive[measure.overdrive_name(value)] for value in measure.OVERDRIVES_MV]
    assert None not in delays, overdrive
    assert all(smaller > larger for smaller, larger in zip(delays, delays[1:])), overdrive


# The 1 mV decisions of both benches follow 200 mV of the other sign, so their delays agree
def test_overdrive_at_one_millivolt_follows_the_delay_bench(overdrive_bench):
    _, overdrive, delay = overdrive_bench
    assert overdrive[measure.overdrive_name(1)] == pytest.approx(delay, rel=0.05), (overdrive, delay)


# The overdrive rows name tt and the slowest corner, which must stay the delay bench's worst
@pytest.mark.parametrize("kit_name", KITS)
def test_overdrive_rows_name_the_slowest_corner(kit_name, tmp_path):
    kit = kits.load(kit_name)
    with open(ROOT / "signoff" / f"comparator-{kit.name}.toml", "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["figure"].startswith("overdrive.")]
    assert len(rows) == len(measure.OVERDRIVES_MV)
    assert all(row["corners"] == ["tt", SLOWEST] for row in rows), rows

    netlist = spice.render(kit, "comparator")
    delays = {}
    for name, corner in decks.corners(kit).items():
        decks.run(kit, "delay", corner, tmp_path / name, netlist)
        waves = measure.read(tmp_path / name / "delay.txt", measure.COMMON + (measure.MARK,))
        delays[name] = measure.delay(waves).values["delay_ps"]
    assert max(delays, key=delays.get) == SLOWEST, delays


# NOISE

def noise_figures(folder):
    waves = measure.read(folder / measure.NOISE_FILE, measure.NOISE)
    return measure.noise(waves, measure.read_figures(folder / measure.NOISE_FIGURES_FILE, measure.NOISE_FIGURES))


# A failed control line leaves ngspice running on, and only its stderr tells
def test_a_failed_control_line_fails_the_run(tmp_path):
    kit = kits.load("sg13g2")
    deck = "failed control line\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = v(nowhere)\necho x = $&x\n.endc\n.end\n"
    with pytest.raises(RuntimeError, match="ngspice failed"):
        decks.simulate(kit, tmp_path, deck)


# Two runs under one seed print the same figures to the last digit, and another seed draws other
# sources. The count of decisions is cut to 150 for time, and the sources are the bench's.
@pytest.mark.parametrize("kit_name", KITS)
def test_noise_figures_repeat_under_one_seed(kit_name, tmp_path):
    kit = kits.load(kit_name)
    netlist = spice.render(kit, "comparator")
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        decks.run(kit, "noise", typical(kit), tmp_path / name, netlist, seed=seed, values={"noise_decisions": 150})
    texts = {name: {file: (tmp_path / name / file).read_text() for file in (measure.NOISE_FILE, measure.NOISE_FIGURES_FILE)}
             for name in ("first", "again", "other")}
    assert noise_figures(tmp_path / "first").lines() == noise_figures(tmp_path / "again").lines()
    assert texts["first"] == texts["again"]
    assert texts["first"][measure.NOISE_FILE] != texts["other"][measure.NOISE_FILE]


# NOISE SIZING
# The noise bench's own deck sizes the sources at the corner up to its decisions. The static case then
# holds CLK low and the inputs equal, runs the sources for 400 ns and compares the rms of the
# preamplifier's output, read every 10 ps after 5 ns of settling, with the .noise integral of the
# same output from one over the run's length to the bench's 100 GHz. Samples keep all of a signal's
# power, folded below their own 50 GHz, so the integral runs as far as the output has noise.
STATIC_NS = 400
SETTLING_NS = 5
SAMPLE_PS = 10
TOP_GHZ = 100


def static_deck(kit, corner):
    text = decks.complete(kit, "noise", corner, spice.render(kit, "comparator"))
    text, count = re.subn(r"(?m)^VCLK clk held .*$", "VCLK clk held 0", text)
    assert count == 1
    head = text.split("* DECISIONS")[0]
    return head + f"""* STATIC RUN
reset
noise v(xdut.pre_p, xdut.pre_n) vnoise dec 20 {1e3 / STATIC_NS:g}meg {TOP_GHZ}g
echo static_noise_v = $&onoise_total
alterparam noise_sigma = $source_sigma
reset
save v(xdut.pre_p) v(xdut.pre_n)
tran {SAMPLE_PS}p {SETTLING_NS + STATIC_NS}n 0 {measure.NOISE_STEP_PS}p
linearize
set wr_singlescale
set wr_vecnames
wrdata static.txt v(xdut.pre_p) v(xdut.pre_n)
.endc
.end
"""


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner_name", ["tt", "ss_hot"])
def test_noise_sources_follow_the_noise_analysis(kit_name, corner_name, tmp_path):
    kit = kits.load(kit_name)
    printed = decks.simulate(kit, tmp_path, static_deck(kit, decks.corners(kit)[corner_name]))
    waves = measure.read(tmp_path / "static.txt", ("time", "v(xdut.pre_p)", "v(xdut.pre_n)"))
    split = [p - n for time, p, n in zip(waves.time, waves.column("v(xdut.pre_p)"), waves.column("v(xdut.pre_n)"))
             if time >= SETTLING_NS * 1e-9]
    mean = sum(split) / len(split)
    rms = (sum((value - mean) ** 2 for value in split) / len(split)) ** 0.5
    assert len(split) >= STATIC_NS * 1e3 / SAMPLE_PS
    assert rms == pytest.approx(printed["static_noise_v"], rel=0.15), (rms, printed["static_noise_v"])


# LATCH NOISE
# The latch alone is the comparator schematic without its preamplifier. A noise current across each
# NMOS of the latch gives 4 k T gamma gm, with gm read at the device's current at that moment from a
# replica swept from 0.3 uA to three times the evaluation current, so that an off device makes no
# noise and one turning on gets its own gm/ID. gamma is the replica's at the evaluation current.
# Its decisions at the latch inputs, fitted by the bench's CDF code, must agree with the bench's
# estimate within a factor of 1.5.
LATCH_CORNERS = ["tt", "ss_cold", "ff_hot"]
LATCH_DECISIONS = 320
LATCH_STEP_PS = 10
SWEEP_LOW_A = 0.3e-6
SWEEP_HIGH_RATIO = 3
SWEEP_POINTS = 24
PREAMPLIFIER = ("XPA", "XPB", "XRA", "XRB", "XMR", "XMT")
NOISY = {"XLA": ("drain_n", "latch_tail", "input"), "XLB": ("drain_p", "latch_tail", "input"),
         "XNA": ("latch_n", "drain_n", "cross"), "XNB": ("latch_p", "drain_p", "cross")}

# A servo's 10 MOhm leaks up to VDD / 10 MOhm of its set current, so each replica must reach its
# current within 1 % and that leak. The tables pair each gm with the current reached.
SERVO_LEAK_A = 0.2e-6

# Below the sweep gm falls linearly to that of 0.1 uA at zero current, which keeps the square root's
# derivative finite, and above it gm holds its last value
FLOOR_A = 1e-7
TOP_A = 1.0

# Listed misses of the latch comparison, by kit and corner
LATCH_MISSES = {
    ("sky130", corner): "listed miss: on SKY130 the estimate's two-node 2kT/C reads up to 1.7 times the latch "
                        "alone, whose cross pair carries less of the noise than on SG13G2"
    for corner in ("ss_cold", "ff_hot")
}


def sweep_currents(kit):
    evaluation = kit.comparator["latch"]["evaluation_current_ua"] * 1e-6
    ratio = (SWEEP_HIGH_RATIO * evaluation / SWEEP_LOW_A) ** (1 / (SWEEP_POINTS - 1))
    return sorted([SWEEP_LOW_A * ratio ** step for step in range(SWEEP_POINTS)] + [evaluation])


def gm_points(printed, pair, count):
    """(current, gm) of a replica's sweep for ngspice's pwl(), from zero current to 1 A."""
    points = sorted((printed[f"{pair}_current_{index}"], printed[f"{pair}_gm_{index}"]) for index in range(count))
    low_current, low_gm = points[0]
    return [(0.0, low_gm / low_current * FLOOR_A)] + points + [(TOP_A, points[-1][1])]


def latch_alone(netlist, tables):
    """The comparator's latch and output stage as subcircuit latch, with a noise source across each NMOS."""
    lines = netlist.splitlines()
    kept = [line for line in lines if line.split()[:1] == [] or line.split()[0] not in PREAMPLIFIER]
    assert len(lines) - len(kept) == len(PREAMPLIFIER) and kept[0].startswith(".subckt comparator ")
    found = [".subckt latch pre_p pre_n CLK OUTP OUTN VDD VSS"]
    for line in kept[1:]:
        words = line.split()
        if not words or words[0] not in NOISY:
            found.append(line)
            continue
        drain, source, pair = NOISY[words[0]]
        assert words[1] == drain and words[3] == source, line
        name = words[0][1:].lower()
        table = ", ".join(f"{current:.6g}, {gm:.6g}" for current, gm in tables[pair])
        found += [
            f"{words[0]} {drain}_{name} {' '.join(words[2:])}",
            f"VSENSE{name} {drain} {drain}_{name} 0",
            f"VUNIT{name} unit_{name} 0 dc 0 trrandom(2 {LATCH_STEP_PS}p {measure.NOISE_DELAY_PS}p 1 0)",
            f"BNOISE{name} {drain} {source} i = {{{pair}_scale}} * v(unit_{name})",
            f"+ * sqrt(pwl(abs(i(vsense{name})), {table}))",
        ]
    assert sum(line.startswith("BNOISE") for line in found) == len(NOISY)
    return "\n".join(found) + "\n"


def latch_comparison(kit_name, corner_name, folder):
    """The latch alone's fitted sigma and the bench's estimate, both in mV at the latch inputs."""
    kit = kits.load(kit_name)
    corner = decks.corners(kit)[corner_name]
    netlist = spice.render(kit, "comparator")
    decks.run(kit, "noise", corner, folder / "bench", netlist, values={"noise_decisions": 10})
    figures = measure.read_figures(folder / "bench" / measure.NOISE_FIGURES_FILE, measure.NOISE_FIGURES)
    estimate = measure.latch_noise_v(figures) * figures["preamp_gain"]
    common = decks.run(kit, "op", corner, folder / "op", netlist)["preamp_cm_v"]

    currents = sweep_currents(kit)
    printed = decks.run(kit, "latch_replicas", corner, folder / "replicas", "", root=CASES,
                        values={"latch_currents": currents})
    for pair in ("input", "cross"):
        reached = [printed[f"{pair}_current_{index}"] for index in range(len(currents))]
        assert all(abs(got - wanted) <= 0.01 * wanted + SERVO_LEAK_A for got, wanted in zip(reached, currents)), reached
    tables = {pair: gm_points(printed, pair, len(currents)) for pair in ("input", "cross")}
    scales = {pair: (4 * hand.BOLTZMANN * printed["kelvin"] * printed[f"{pair}_gamma"] / (2 * LATCH_STEP_PS * 1e-12)) ** 0.5
              for pair in ("input", "cross")}

    parameters = (f".param latch_common_mode={common} latch_level={estimate}\n"
                  f".param input_scale={scales['input']:.6g} cross_scale={scales['cross']:.6g}\n")
    values = {"latch_decisions": LATCH_DECISIONS, "latch_step_ps": LATCH_STEP_PS}
    decks.run(kit, "latch_noise", corner, folder / "latch", latch_alone(netlist, tables) + parameters, root=CASES,
              values=values)
    waves = measure.read(folder / "latch" / "latch_noise.txt", measure.NOISE)
    resolved = [(decision.input_v * 1e3, decision.result) for decision in measure.decisions(waves, measure.LEVEL)
                if decision.result != 0]
    return measure.cdf_fit(resolved).sigma, estimate * 1e3


@pytest.fixture(scope="module")
def latch_noise(tmp_path_factory):
    """Every kit and corner of the comparison, run side by side on the cores this process may use."""
    cases = [(kit, corner) for kit in KITS for corner in LATCH_CORNERS]
    folder = tmp_path_factory.mktemp("latch-noise")
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = pool.map(lambda case: latch_comparison(*case, folder / "-".join(case)), cases)
        return dict(zip(cases, found))


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("corner_name", LATCH_CORNERS)
def test_latch_estimate_follows_the_latch_alone(latch_noise, kit_name, corner_name, request):
    if (kit_name, corner_name) in LATCH_MISSES:
        request.applymarker(pytest.mark.xfail(strict=True, reason=LATCH_MISSES[kit_name, corner_name]))
    simulated, estimate = latch_noise[kit_name, corner_name]
    assert estimate / 1.5 <= simulated <= estimate * 1.5, (simulated, estimate)
