import subprocess
import tomllib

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
