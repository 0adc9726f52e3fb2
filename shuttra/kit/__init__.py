import importlib
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

KITS = {"sg13g2": "shuttra.kit.sg13g2", "sky130": "shuttra.kit.sky130"}
ROOT = Path(__file__).resolve().parents[2]


class KitError(Exception):
    pass


@dataclass
class Kit:
    name: str
    signoff_kit: str
    path: Path
    source: Path
    specification: dict
    primitives: dict
    comparator: dict
    tech: object


# SCHEMA

RANGE_KEYS = {"minimum", "nominal", "maximum"}
SPEC_KEYS = {
    "supply_v": RANGE_KEYS,
    "temperature_c": RANGE_KEYS,
    "clock": {"frequency_mhz", "duty", "edge_ps"},
    "common_mode_v": None,
    "bias_current_ua": None,
    "load_ff": None,
    "limits": None,
}
LIMIT_KEYS = {"min", "max", "stretch"}
TOP_KEYS = {"kit", "signoff_kit", "path", "specification", "primitives", "comparator"}


def duplicate_key(node, path=""):
    """The dotted name of the first key given twice in one mapping, which safe_load would keep silently."""
    if isinstance(node, yaml.MappingNode):
        seen = set()
        for key_node, value_node in node.value:
            key = f"{path}.{key_node.value}" if path else str(key_node.value)
            if key_node.value in seen:
                return key
            seen.add(key_node.value)
            found = duplicate_key(value_node, key)
            if found:
                return found
    elif isinstance(node, yaml.SequenceNode):
        for index, item in enumerate(node.value):
            found = duplicate_key(item, f"{path}.{index}")
            if found:
                return found
    return None


class Reader:
    def __init__(self, source):
        self.source = source

    def fail(self, key, message):
        raise KitError(f"{self.source}: {key or 'top level'}: {message}")

    def mapping(self, value, key, required, optional=()):
        if not isinstance(value, dict):
            self.fail(key, "must be a mapping")
        for name in sorted(set(value) - set(required) - set(optional), key=str):
            self.fail(f"{key}.{name}" if key else name, "unknown key")
        for name in sorted(required):
            if name not in value:
                self.fail(f"{key}.{name}" if key else name, "missing key")
        return value

    def number(self, value, key):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(key, f"{value!r} is not a number")
        if not math.isfinite(value):
            self.fail(key, f"{value!r} is not finite")
        return float(value)

    def integer(self, value, key, least):
        if isinstance(value, bool) or not isinstance(value, int):
            self.fail(key, f"{value!r} is not a whole number")
        if value < least:
            self.fail(key, f"{value} is below {least}")
        return value

    def text(self, value, key, choices=None):
        if not isinstance(value, str) or not value:
            self.fail(key, f"{value!r} is not a name")
        if choices is not None and value not in choices:
            self.fail(key, f"{value!r} is not one of {', '.join(sorted(choices))}")
        return value

    def length(self, value, key, least, grid, problem=None, reason=None):
        """A length on the grid and at least `least`, with `reason` the rule or drawing that sets it."""
        value = self.number(value, key)
        steps = value / grid
        if abs(steps - round(steps)) > 1e-6:
            self.fail(key, f"{value} um is off the kit's {grid} um grid")
        if problem and problem(value):
            self.fail(key, problem(value))
        if value < least - 1e-9:
            setter = f", set by {reason}" if reason else ""
            self.fail(key, f"{value} um is below the minimum of {least:g} um{setter}")
        return value


def read_specification(reader, spec):
    reader.mapping(spec, "specification", SPEC_KEYS)
    for name, keys in SPEC_KEYS.items():
        key = f"specification.{name}"
        if keys is not None:
            reader.mapping(spec[name], key, keys)
            for item in keys:
                reader.number(spec[name][item], f"{key}.{item}")
        elif name != "limits":
            reader.number(spec[name], key)
    if spec["bias_current_ua"] <= 0:
        reader.fail("specification.bias_current_ua", f"{spec['bias_current_ua']:g} uA is not above zero")
    for name in ("supply_v", "temperature_c"):
        span = spec[name]
        if not span["minimum"] < span["nominal"] < span["maximum"]:
            reader.fail(f"specification.{name}", "needs minimum < nominal < maximum")
    limits = spec["limits"]
    if not isinstance(limits, dict) or not limits:
        reader.fail("specification.limits", "must be a mapping of rows")
    for row, bounds in limits.items():
        key = f"specification.limits.{row}"
        reader.mapping(bounds, key, (), LIMIT_KEYS)
        if "min" not in bounds and "max" not in bounds:
            reader.fail(key, "needs min or max")
        for bound in ("min", "max"):
            if bound in bounds:
                reader.number(bounds[bound], f"{key}.{bound}")
        if "min" in bounds and "max" in bounds and bounds["min"] > bounds["max"]:
            reader.fail(key, "min is above max")
        if "stretch" in bounds and not isinstance(bounds["stretch"], bool):
            reader.fail(f"{key}.stretch", "must be true or false")
    return spec


def load(kit, root=ROOT, lock=None):
    """Reads kits/KIT.yaml (or a YAML path) and refuses any bad input before drawing."""
    named = not str(kit).endswith(".yaml")
    source = Path(root) / "kits" / f"{kit}.yaml" if named else Path(kit)
    if not source.is_file():
        if named and str(kit) not in KITS:
            raise KitError(f"{source}: no such kit file, and {str(kit)!r} is not one of the known kits "
                           f"{', '.join(sorted(KITS))}")
        raise KitError(f"{source}: no such kit file")
    reader = Reader(source)
    try:
        text = source.read_text()
        twice = duplicate_key(yaml.compose(text, Loader=yaml.SafeLoader))
        data = yaml.safe_load(text)
    except (yaml.YAMLError, UnicodeDecodeError) as error:
        raise KitError(f"{source}: not readable YAML ({error})") from None
    if twice:
        reader.fail(twice, "duplicate key")
    reader.mapping(data, "", TOP_KEYS)

    name = reader.text(data["kit"], "kit", KITS)
    signoff_kit = reader.text(data["signoff_kit"], "signoff_kit")
    written = reader.text(data["path"], "path")
    for variable in re.findall(r"\$\{?(\w+)", written):
        if variable not in os.environ:
            reader.fail("path", f"{variable} is not set, so {written} names no folder")
    path = Path(os.path.expandvars(written))
    if not path.is_dir():
        reader.fail("path", f"kit path {path} does not exist")

    module = importlib.import_module(KITS[name])
    if signoff_kit != module.SIGNOFF_KIT:
        reader.fail("signoff_kit", f"{signoff_kit!r} is not {module.SIGNOFF_KIT!r}")
    try:
        tech = module.Technology(path)
    except FileNotFoundError as error:
        reader.fail("path", f"{error.filename} is missing from the kit")

    specification = read_specification(reader, data["specification"])

    from shuttra import primitives

    reader.mapping(data["primitives"], "primitives", primitives.PARAMETERS)
    for cell, params in data["primitives"].items():
        primitives.validate(reader, cell, params, tech)

    from shuttra.cells import comparator

    sizes = comparator.validate(reader, data["comparator"], tech)

    from shuttra.kit.lock import compare, default_path, read

    compare(reader, signoff_kit, specification, read(lock or default_path(name, root)))
    return Kit(name, signoff_kit, path, source, specification, data["primitives"], sizes, tech)
