import os
import re
import subprocess
from pathlib import Path

from shuttra.bench import measure
from shuttra.kit import ROOT, lock
from shuttra.views.spice import helpers, templates

# Largest transient step, which holds the delay to about 1 ps
STEP_PS = 10

# The seed signoff gives a run without mismatch samples
SEED = 1


def benches(root=ROOT):
    return sorted(path.name.removesuffix(".sp.j2") for path in (Path(root) / "benches").glob("*.sp.j2"))


def context(kit):
    spec = kit.specification
    clock = spec["clock"]
    return helpers(kit) | {
        "kit": kit.name,
        "vcm": spec["common_mode_v"],
        "vdd_minimum": spec["supply_v"]["minimum"],
        "vdd_maximum": spec["supply_v"]["maximum"],
        "period_ns": 1e3 / clock["frequency_mhz"],
        "high_ns": 1e3 / clock["frequency_mhz"] * clock["duty"],
        "duty": clock["duty"],
        "edge_ps": clock["edge_ps"],
        "load_ff": spec["load_ff"],
        "bias_ua": spec["bias_current_ua"],
        "step_ps": STEP_PS,
        "comparator": kit.comparator,
        "probe": kit.tech.probe,
        "warm_up_periods": measure.WARM_UP_PERIODS,
        "measured_periods": measure.MEASURED_PERIODS,
        "energy_files": measure.ENERGY_FILES,
        "overdrives_mv": measure.OVERDRIVES_MV,
        "settling_periods": measure.SETTLING_PERIODS,
        "kickback_periods": measure.KICKBACK_PERIODS,
        "source_ohm": measure.SOURCE_OHM,
        "kickback_first_file": measure.KICKBACK_FILES[0],
        "kickback_held_runs": list(zip(measure.KICKBACK_HELD_MV, measure.KICKBACK_FILES[1:])),
        "noise_pattern": measure.NOISE_PATTERN,
        "noise_decisions": measure.NOISE_DECISIONS,
        "noise_level_sigmas": measure.NOISE_LEVEL_SIGMAS,
        "noise_search_sigmas": measure.NOISE_SEARCH_SIGMAS,
        "noise_search_steps": measure.NOISE_SEARCH_STEPS,
        "noise_step_ps": measure.NOISE_STEP_PS,
        "noise_delay_ps": measure.NOISE_DELAY_PS,
        "noise_file": measure.NOISE_FILE,
        "noise_figures_file": measure.NOISE_FIGURES_FILE,
    }


def render(kit, bench, root=ROOT, probes=False, values=None):
    """The deck for signoff, which keeps {vdd} and holds no models or cells. With probes, it also
    prints the operating points of the cell's devices, which only a schematic keeps by name.
    Our own tests may change a count or a step through `values`."""
    environment = templates(Path(root) / "benches")
    environment.filters["ramp_level"] = lambda k: f"{{start+{k}*step}}"
    environment.filters["series"] = lambda params: params | {"length": 2 * params["length"]}
    return environment.get_template(f"{bench}.sp.j2").render(context(kit) | {"probes": probes} | (values or {}))


# COMPLETE DECKS
# Our own runs (tests now, the optimiser later) need the models, corner and cells that
# signoff adds to its decks, so these decks carry them.

MODELS = {
    "sg13g2": "libs.tech/ngspice/models",
    "sky130": "libs.tech/combined/sky130.lib.spice",
}
# ngspice sets its own thread count for device loading, which OMP_NUM_THREADS does not lower
STARTUP = {
    "sg13g2": ["set num_threads=1", "osdi {path}/libs.tech/ngspice/osdi/psp103.osdi",
               "osdi {path}/libs.tech/ngspice/osdi/r3_cmc.osdi"],
    "sky130": ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"],
}


def corners(kit, root=ROOT):
    """The corners of the kit's locked limits, by name."""
    return lock.read(lock.default_path(kit.name, root)).corners


def models(kit, corner):
    """The model lines of one corner, with the resistor corner applied as signoff applies it."""
    resistor = corner.get("res", "typ")
    if kit.name == "sg13g2":
        folder = kit.path / MODELS["sg13g2"]
        return [f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}", f".lib {folder}/cornerRES.lib res_{resistor}"]
    library = kit.path / MODELS["sky130"]
    if resistor == "typ":
        return [f".lib {library} {corner['process']}"]

    # The kit pairs its resistor corners with typical devices only, so the section is written out
    section = re.search(rf"^\.lib {corner['process']}\s*$(.*?)^\.endl", library.read_text(), re.S | re.M)[1]
    capacitor = corner.get("cap", "typ")
    section = section.replace("res_nom", f"res_{resistor}").replace("cap_nom", f"cap_{capacitor}")
    section = section.replace("res_typical__cap_typical", f"res_{resistor}__cap_{capacitor}")
    lines = []
    for line in section.splitlines():
        words = line.split()
        if words and words[0] == ".include":
            lines.append(f".include {library.parent / words[1].strip(chr(34))}")
        elif line.startswith(".param"):
            lines.append(line)
    return lines


def complete(kit, bench, corner, netlist, probes=False, root=ROOT, seed=SEED, values=None):
    """A deck that ngspice runs alone: models, corner, seed, the cells' netlist and the bench."""
    text = render(kit, bench, root, probes=probes, values=values)
    title, body = text.split("\n", 1)
    header = [title, *models(kit, corner), f".option seed={seed}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}", netlist]
    return "\n".join(header) + "\n" + body


def run(kit, bench, corner, folder, netlist, probes=False, root=ROOT, seed=SEED, values=None):
    """Runs one complete deck in `folder` on one thread and returns its printed figures."""
    return simulate(kit, folder, complete(kit, bench, corner, netlist, probes, root, seed, values))


def simulate(kit, folder, deck):
    """Runs the text of a complete deck as run.sp in `folder` and returns its printed figures.

    ngspice reports a failed control line on stderr and carries on, so both streams are read.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(line.format(path=kit.path) for line in STARTUP[kit.name]) + "\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.match(r"\s*(Error|error:|Warning from checkvalid)|.*failed!|.*Timestep too small", line)]
    if done.returncode != 0 or trouble:
        raise RuntimeError(f"ngspice failed in {folder}: {trouble[:1] or done.returncode}")
    return figures(done.stdout)


def figures(text):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) += +(\S+)\s*$", text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found
