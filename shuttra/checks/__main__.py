import argparse
import sys
from pathlib import Path

from shuttra.checks import Result, centroid, layout, ring
from shuttra.kit import KitError, load

CHECKS = [ring, centroid]


def run(kit, gds):
    """Results of every check on every cell of the kit, read from gds/CELL.gds."""
    results = []
    for cell in kit.primitives:
        try:
            view = layout.read(kit.tech, Path(gds) / f"{cell}.gds", cell)
        except layout.InputError as error:
            failed = [Result(False, check.NAME, cell, item, f"cannot read {error}")
                      for check in CHECKS for item in check.items(kit, cell)]
            results += failed or [Result(False, "read", cell, "gds", f"cannot read {error}")]
            continue
        for check in CHECKS:
            results += check.check(kit, view)
    if not results:
        results.append(Result(False, "checks", kit.name, "kit", "no ring or matched pair to check"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.checks")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", help="folder of CELL.gds files (default build/KIT/gds)")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
    except KitError as error:
        print(Result(False, "kit", args.kit, "load", str(error)).line())
        return 1
    results = run(kit, args.gds or Path("build") / kit.name / "gds")
    for result in results:
        print(result.line())
    return 0 if all(result.ok for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
