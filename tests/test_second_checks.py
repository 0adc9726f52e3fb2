import subprocess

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
