import argparse
import sys
from pathlib import Path

from shuttra import primitives
from shuttra.bench import decks
from shuttra.kit import KitError, load
from shuttra.views import spice


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.views")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
    except KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out) / kit.name
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    for cell in kit.primitives:
        layout, top = primitives.build(kit, cell)
        layout.write(str(out / "gds" / f"{cell}.gds"))
        (out / "spice" / f"{cell}.spice").write_text(spice.render(kit, cell))
        area = top.dbbox().width() * top.dbbox().height()
        print(f"{cell}: {top.dbbox().width():.3f} x {top.dbbox().height():.3f} um, {area:.2f} um2")

    # SCHEMATIC CELLS AND BENCHES
    (out / "spice" / "comparator.spice").write_text(spice.render(kit, "comparator"))
    (out / "benches").mkdir(exist_ok=True)
    for bench in decks.benches():
        (out / "benches" / f"{bench}.sp").write_text(decks.render(kit, bench))
    print(f"comparator: schematic and benches {', '.join(decks.benches())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
