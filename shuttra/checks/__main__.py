import argparse
import sys
from pathlib import Path

from shuttra import primitives
from shuttra.checks import Result, centroid, layout, ring, topology
from shuttra.kit import KITS, KitError, load

CHECKS = [ring, centroid]


def run(kit, gds):
    """Results of every check on every cell of the kit, read from gds/NAME.gds by its built name."""
    results = []
    for cell in kit.primitives:
        name = primitives.built_name(kit, cell)
        try:
            view = layout.read(kit.tech, Path(gds) / f"{name}.gds", name)
        except layout.InputError as error:
            failed = [Result(False, check.NAME, name, item, f"cannot read {error}")
                      for check in CHECKS for item in check.items(kit, cell)]
            results += failed or [Result(False, "read", name, "gds", f"cannot read {error}")]
            continue
        for check in CHECKS:
            try:
                results += check.check(kit, view)
            except Exception as error:
                text = f"the check raised {type(error).__name__}: {error}"
                failed = [Result(False, check.NAME, name, item, text) for item in check.items(kit, cell)]
                results += failed or [Result(False, check.NAME, name, "check", text)]
    if not results:
        results.append(Result(False, "checks", kit.name, "kit", "no ring or matched pair to check"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.checks")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", help="folder of the cells' GDS files, each named by its built cell name "
                                      "(default build/KIT/gds)")
    parser.add_argument("--build", default="build",
                        help="folder holding KIT/spice and KIT/extracted of every kit, for the topology check")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
    except KitError as error:
        print(Result(False, "kit", args.kit, "load", str(error)).line())
        return 1
    results = run(kit, args.gds or Path(args.build) / kit.name / "gds")

    # TOPOLOGY AGAINST THE OTHER KITS
    others = []
    for name in sorted(set(KITS) - {kit.name}):
        try:
            others.append(load(name))
        except KitError as error:
            results.append(Result(False, topology.NAME, name, "load", str(error)))
    results += topology.check(kit, args.build, others)
    for result in results:
        print(result.line())
    return 0 if all(result.ok for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
