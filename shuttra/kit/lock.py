import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

from shuttra.kit import ROOT, KitError, Reader

# The supply and temperature each locked corner takes from the kit's specification, as the
# corner table in shuttra architecture (Specification) gives them
CORNERS = {
    "tt": {"vdd": "nominal", "temp": "nominal"},
    "ss_cold": {"vdd": "minimum", "temp": "minimum"},
    "ss_hot": {"vdd": "minimum", "temp": "maximum"},
    "ff_cold": {"vdd": "maximum", "temp": "minimum"},
    "ff_hot": {"vdd": "maximum", "temp": "maximum"},
    "sf_low": {"vdd": "minimum", "temp": "nominal"},
    "fs_low": {"vdd": "minimum", "temp": "nominal"},
}
CORNER_FIELDS = {"vdd": "supply_v", "temp": "temperature_c"}
BOUNDS = ("min", "max")


@dataclass
class Lock:
    path: Path
    kit: str
    corners: dict
    rows: dict


def default_path(kit, root=ROOT):
    return Path(root) / "signoff" / f"comparator-{kit}.limits.toml"


def show(value):
    """A value as the lock writes it."""
    return json.dumps(value)


# READING THE LOCK

def require(reader, table, key, names):
    for name in names:
        if name not in table:
            reader.fail(f"{key}.{name}" if key else name, "missing key")


def entries(reader, data, table):
    """The lock's [[table]] entries by name."""
    require(reader, data, "", [table])
    listed = data[table]
    if not isinstance(listed, list) or not listed or not all(isinstance(entry, dict) for entry in listed):
        reader.fail(table, "must be a list of tables")
    found = {}
    for index, entry in enumerate(listed):
        require(reader, entry, f"{table}.{index}", ["name"])
        name = reader.text(entry["name"], f"{table}.{index}.name")
        if name in found:
            reader.fail(f"{table}.{name}", "named twice")
        found[name] = entry
    return found


def read(path):
    """The locked limits at `path`, refused when the file is missing, garbled or incomplete."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: no such lock file")
    reader = Reader(path)
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: not readable TOML ({error})") from None
    require(reader, data, "", ["kit"])
    kit = reader.text(data["kit"], "kit")

    # CORNERS
    corners = entries(reader, data, "corner")
    for name in CORNERS:
        if name not in corners:
            reader.fail(f"corner.{name}", "missing, every corner of the plan is locked")
    for name, corner in corners.items():
        key = f"corner.{name}"
        if name not in CORNERS:
            reader.fail(key, "not a corner of the plan")
        require(reader, corner, key, ["process", *CORNER_FIELDS])
        reader.text(corner["process"], f"{key}.process")
        for field in CORNER_FIELDS:
            reader.number(corner[field], f"{key}.{field}")
        for field in ("res", "cap"):
            if field in corner:
                reader.text(corner[field], f"{key}.{field}")

    # ROWS
    rows = entries(reader, data, "spec")
    for name, row in rows.items():
        key = f"spec.{name}"
        if not any(bound in row for bound in BOUNDS):
            reader.fail(key, "needs min or max")
        for bound in BOUNDS:
            if bound in row:
                reader.number(row[bound], f"{key}.{bound}")
        if "stretch" in row and not isinstance(row["stretch"], bool):
            reader.fail(f"{key}.stretch", "must be true or false")
    return Lock(path, kit, corners, rows)


# THE SPECIFICATION AGAINST THE LOCK

def same(first, second):
    # Python takes True for 1, so a bool only matches a bool
    return (isinstance(first, bool), first) == (isinstance(second, bool), second)


def locked_bounds(row):
    return " ".join(f"{bound} {show(row[bound])}" for bound in (*BOUNDS, "stretch") if bound in row)


def compare(reader, signoff_kit, specification, lock):
    """Refuses, through the kit file's reader, the first value of `specification` that
    departs from `lock`."""
    if lock.kit != signoff_kit:
        reader.fail("signoff_kit", f"{show(signoff_kit)} is not the locked {show(lock.kit)} ({lock.path})")

    # LIMITS
    limits = specification["limits"]
    for name in limits:
        if name not in lock.rows:
            reader.fail(f"specification.limits.{name}", f"no such row in the lock ({lock.path})")
    for name, row in lock.rows.items():
        key = f"specification.limits.{name}"
        if name not in limits:
            reader.fail(key, f"missing, locked at {locked_bounds(row)} ({lock.path})")
        for bound, default in (("min", None), ("max", None), ("stretch", False)):
            want = row.get(bound, default)
            have = limits[name].get(bound, default)
            if same(want, have):
                continue
            if have is None:
                problem = f"missing, locked at {show(want)}"
            elif want is None:
                problem = f"{show(have)} where the lock has no {bound}"
            else:
                problem = f"{show(have)} is not the locked {show(want)}"
            reader.fail(f"{key}.{bound}", f"{problem} ({lock.path})")

    # CORNERS
    for name, corner in lock.corners.items():
        for field, table in CORNER_FIELDS.items():
            key = CORNERS[name][field]
            have = specification[table][key]
            if not same(corner[field], have):
                reader.fail(f"specification.{table}.{key}", f"{show(have)} is not the locked {field} "
                            f"{show(corner[field])} of corner {name} ({lock.path})")
