import argparse
import math
import sys
import tempfile
from pathlib import Path

from shuttra.bench import decks, hand, measure
from shuttra.kit import KitError, load
from shuttra.views import spice

# Each figure by its column heading, in the unit the heading names
STAGES = {
    "side current (uA)": "pair_current_ua",
    "pair gm/ID hand (1/V)": "hand_gm_over_id",
    "pair gm/ID (1/V)": "pair_gm_over_id",
    "gain hand": "hand_gain",
    "gain": "preamp_gain",
    "output common mode (V)": "preamp_cm_v",
    "tail margin (mV)": "tail_margin_mv",
    "latch margin (mV)": "latch_margin_mv",
    "latch node (fF)": "latch_node_ff",
    "latch gm (uS)": "latch_gm_us",
    "tau (ps)": "latch_tau_ps",
    "tau in regeneration (ps)": "regeneration_ps",
    "latch delay hand (ps)": "hand_latch_ps",
    "output stage hand (ps)": "hand_output_ps",
    "delay (ps)": "delay_ps",
    "kT/C at input (mV)": "ktc_input_mv",
}
BUDGET = {
    "pair (mV)": "pair",
    "latch input (mV)": "latch",
    "cross pair (mV)": "cross",
    "loads (mV)": "loads",
    "total (mV)": "total",
}


def corner_figures(kit, corner, folder):
    """The operating point with its device figures, the delay, and the hand figures built on them."""
    netlist = spice.render(kit, "comparator")
    figures = decks.run(kit, "op", corner, folder / "op", netlist, probes=True)
    decks.run(kit, "delay", corner, folder / "delay", netlist, probes=True)
    waves = measure.read(folder / "delay" / "delay.txt", measure.COMMON + (measure.MARK,))
    figures["delay_ps"] = measure.delay(waves).values["delay_ps"]
    figures["regeneration_ps"] = measure.regeneration_ps(measure.read(folder / "delay" / "latch.txt", measure.LATCH))

    comparator = kit.comparator
    side_ua = kit.specification["bias_current_ua"] * comparator["preamplifier"]["mirror_ratio"] / 2
    load = hand.drawn_resistance(kit, comparator["preamplifier"]["load"], corner.get("res", "typ"))
    figures["hand_gm_over_id"] = hand.pair_gm_over_id(kit, side_ua, corner["temp"])
    figures["hand_gain"] = figures["hand_gm_over_id"] * side_ua * 1e-6 * load
    figures["hand_latch_ps"] = hand.latch_delay_ps(figures, corner["vdd"], comparator["latch"]["evaluation_current_ua"])
    figures["hand_output_ps"] = hand.output_stage_ps(figures, corner["vdd"])

    # Differential kT/C of the two latch nodes, referred through the preamplifier
    kelvin = corner["temp"] + 273.15
    noise = math.sqrt(2 * hand.BOLTZMANN * kelvin / (figures["latch_node_ff"] * 1e-15))
    figures["ktc_input_mv"] = 1e3 * noise / figures["preamp_gain"]
    figures["budget"] = hand.offset_budget_mv(kit, figures)
    return figures


def table(rows, columns, part=lambda figures: figures):
    lines = ["| corner | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for name, figures in rows.items():
        chosen = part(figures)
        cells = ["failed" if chosen.get(key) is None else f"{chosen[key]:.4g}" for key in columns.values()]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.bench.figures")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--corners", help="names of the locked corners, with commas; every corner by default")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    corners = decks.corners(kit)
    names = args.corners.split(",") if args.corners else list(corners)
    unknown = [name for name in names if name not in corners]
    if unknown:
        print(f"error: no corner {', '.join(unknown)} in the locked limits", file=sys.stderr)
        return 2

    with tempfile.TemporaryDirectory() as folder:
        rows = {name: corner_figures(kit, corners[name], Path(folder) / name) for name in names}
    print(table(rows, STAGES))
    print()
    print("Offset budget, one sigma at the input")
    print()
    print(table(rows, BUDGET, lambda figures: figures["budget"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
