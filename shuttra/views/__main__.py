import argparse
import shutil
import sys
from pathlib import Path

from shuttra import primitives
from shuttra.bench import decks
from shuttra.kit import KITS, KitError, load
from shuttra.views import lef, spice

# Folders of build/KIT that a views build writes, and those it leaves stale
FOLDERS = ["gds", "spice", "lef", "benches"]
STALE = ["extracted"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.views")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
    except KitError as error:
        if args.kit in KITS:
            clear(Path(args.out) / args.kit)
        print(f"error: {error}", file=sys.stderr)
        return 2

    # The views are written aside and moved in once every cell has built. A failed build
    # removes the kit's old views and the netlists extracted from them too, so that no
    # stale view is ever judged.
    out = Path(args.out) / kit.name
    staging = Path(args.out) / f".{kit.name}.staging"
    shutil.rmtree(staging, ignore_errors=True)
    try:
        write(kit, staging)
    except BaseException:
        clear(out)
        shutil.rmtree(staging, ignore_errors=True)
        print(f"error: the views of {kit.name} did not build, so {out} holds none", file=sys.stderr)
        raise

    clear(out)
    out.mkdir(parents=True, exist_ok=True)
    for folder in FOLDERS:
        (staging / folder).rename(out / folder)
    staging.rmdir()
    return 0


def write(kit, out):
    for folder in FOLDERS:
        (out / folder).mkdir(parents=True)

    # PRIMITIVES
    for cell in kit.primitives:
        layout, top = primitives.build(kit, cell)
        layout.write(str(out / "gds" / f"{top.name}.gds"))
        (out / "spice" / f"{top.name}.spice").write_text(spice.render(kit, cell))
        (out / "lef" / f"{top.name}.lef").write_text(lef.render(kit, layout, top))
        area = top.dbbox().width() * top.dbbox().height()
        print(f"{top.name}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um, {area:.2f} um2")

    # SCHEMATIC CELLS AND BENCHES
    (out / "spice" / "comparator.spice").write_text(spice.render(kit, "comparator"))
    for bench in decks.benches():
        (out / "benches" / f"{bench}.sp").write_text(decks.render(kit, bench))
    print(f"comparator: schematic and benches {', '.join(decks.benches())}")


def clear(out):
    for folder in FOLDERS + STALE:
        shutil.rmtree(out / folder, ignore_errors=True)


if __name__ == "__main__":
    sys.exit(main())
