import os
import sys
from pathlib import Path

from shuttra.bench import measure

DEFAULTS = {
    "delay": ["delay.txt"],
    "decide": ["decide.txt"],
    "offset": ["offset1.txt", "offset2.txt", "offset3.txt"],
    "energy": list(measure.ENERGY_FILES),
    "overdrive": ["overdrive.txt"],
    "kickback": list(measure.KICKBACK_FILES),
    "noise": [measure.NOISE_FILE, measure.NOISE_FIGURES_FILE],
}
USAGE = f"usage: python3 -m shuttra.bench {{{','.join(DEFAULTS)}}} [FILES...]"


def offset(paths, given):
    """Offset figures of the ramp search, which writes stages 2 and 3 only when stage 1 brackets the offset."""
    if given or Path(paths[1]).exists():
        return measure.offset([measure.read(path) for path in paths])
    figures = measure.offset([measure.read(paths[0])])
    if figures.values["offset_mv"] is not None:
        raise measure.BenchError(f"{paths[1]}: no such file, though {paths[0]} brackets the offset")
    figures.notes.append(f"the search stopped after stage 1 without a bracket, so {paths[1]} is not written")
    return figures


def figures(bench, paths, given):
    if bench == "delay":
        return measure.delay(measure.read(paths[0], measure.COMMON + (measure.MARK,)))
    if bench == "decide":
        return measure.decide(measure.read(paths[0]))
    if bench == "energy":
        return measure.energies([measure.read(path, measure.ENERGY) for path in paths])
    if bench == "overdrive":
        return measure.overdrive(measure.read(paths[0], measure.COMMON + (measure.MARK,)))
    if bench == "kickback":
        return measure.kickbacks([measure.read(path, measure.KICKBACK) for path in paths])
    if bench == "noise":
        return measure.noise(measure.read(paths[0], measure.NOISE), measure.read_figures(paths[1], measure.NOISE_FIGURES))
    return offset(paths, given)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        if not arguments or arguments[0] not in DEFAULTS:
            raise measure.BenchError(USAGE)
        bench, paths = arguments[0], arguments[1:]
        given = bool(paths)
        if given and bench != "offset" and len(paths) != len(DEFAULTS[bench]):
            raise measure.BenchError(f"{bench} reads {len(DEFAULTS[bench])} files, {USAGE}")
        if not given:
            folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
            paths = [folder / name for name in DEFAULTS[bench]]
        lines = figures(bench, paths, given).lines()
    except measure.BenchError as error:
        print(f"error: {error}")
        return 2
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
