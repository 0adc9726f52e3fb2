import argparse
import re
import sys
import tomllib
from pathlib import Path

from shuttra import primitives
from shuttra.kit import ROOT, KitError, load


class NamesError(Exception):
    pass


def configuration(kit):
    return ROOT / "signoff" / f"comparator-{kit.name}.toml"


def rename(kit, text, source="configuration"):
    """`text` of a signoff configuration with every built cell name of `kit` brought up to
    date with the kit's sizes, and the names it changed as (old, new)."""
    try:
        tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise NamesError(f"{source}: not TOML ({error})") from None
    pattern = re.compile(rf"(?<![A-Za-z0-9_])(?P<cell>[a-z_]+)_{re.escape(kit.name)}_[0-9a-f]{{{primitives.TAG_DIGITS}}}"
                         r"(?![A-Za-z0-9_])")
    found = {match["cell"] for match in pattern.finditer(text)}
    unknown = sorted(found - set(kit.primitives))
    if unknown:
        raise NamesError(f"{source}: names {', '.join(unknown)}, which kits/{kit.name}.yaml does not hold")
    missing = [cell for cell in kit.primitives if cell not in found]
    if missing:
        raise NamesError(f"{source}: names no built {', '.join(missing)}. A new primitive needs its "
                         f"[[cell]] entry with its ports, written by hand once")

    changed = {}

    def current(match):
        built = primitives.built_name(kit, match["cell"])
        if match[0] != built:
            changed[match[0]] = built
        return built

    return pattern.sub(current, text), sorted(changed.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shuttra.views.names",
                                     description="writes the built cell names of kits/KIT.yaml into "
                                                 "signoff/comparator-KIT.toml")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--configuration", type=Path, help="default signoff/comparator-KIT.toml")
    args = parser.parse_args(argv)
    try:
        kit = load(args.kit)
        path = args.configuration or configuration(kit)
        shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
        if not path.is_file():
            raise NamesError(f"{shown}: no such configuration")
        text, changed = rename(kit, path.read_text(), str(shown))
    except (KitError, NamesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if changed:
        path.write_text(text)
    for old, new in changed:
        print(f"{shown}: {old} is now {new}, to be committed with the kit file")
    return 0


if __name__ == "__main__":
    sys.exit(main())
