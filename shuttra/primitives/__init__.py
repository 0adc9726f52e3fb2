import hashlib
import json
import re
from dataclasses import dataclass

import klayout.db as db

from shuttra.kit.geometry import um
from shuttra.primitives import crosspair, device, diffpair, mirror, patterns, rings

PARAMETERS = {
    "diffpair": {"device", "finger_width", "length", "fingers", "pattern", "dummies", "ring"},
    "ptap_ring": {"tap_width", "inner_width", "inner_height"},
    "nmos_device": {"finger_width", "length", "fingers"},
    "pmos_device": {"finger_width", "length", "fingers"},
    "crosspair_nmos": {"finger_width", "length", "fingers", "pattern", "dummies", "ring"},
    "crosspair_pmos": {"finger_width", "length", "fingers", "pattern", "dummies", "ring"},
    "mirror_nmos": {"finger_width", "length", "fingers", "ratio", "dummies", "ring"},
    "mirror_pmos": {"finger_width", "length", "fingers", "ratio", "dummies", "ring"},
    "nwell_ring": {"tap_width", "inner_width", "inner_height"},
    "dummy_row_nmos": {"finger_width", "length", "fingers"},
    "dummy_row_pmos": {"finger_width", "length", "fingers"},
}
BUILDERS = {
    "diffpair": diffpair.build,
    "ptap_ring": rings.build,
    "nmos_device": device.build,
    "pmos_device": device.build,
    "crosspair_nmos": crosspair.build,
    "crosspair_pmos": crosspair.build,
    "mirror_nmos": mirror.build,
    "mirror_pmos": mirror.build,
    "nwell_ring": rings.build,
    "dummy_row_nmos": device.build_dummy_row,
    "dummy_row_pmos": device.build_dummy_row,
}
RINGS = {"ptap": "ptap_ring", "nwell": "nwell_ring"}

# Device kind each ring type can hold
RING_DEVICES = {"ptap": "nmos", "nwell": "pmos"}

# We keep this much of the kit's latch-up distance for the gap between a finger and its
# tap, since the kits measure from different edges of the tap
LATCHUP_MARGIN = 1.0

# What sets the least finger of each cell with metal2 straps over its diffusion
STRAPS = {
    "diffpair": "the three metal2 straps DA, S and DB over the diffusion",
    "nmos_device": "the two metal2 straps D and S over the diffusion",
    "pmos_device": "the two metal2 straps D and S over the diffusion",
    "crosspair_nmos": "the three metal2 straps DA, S and DB over the diffusion",
    "crosspair_pmos": "the three metal2 straps DA, S and DB over the diffusion",
    "mirror_nmos": "the three metal2 straps IN, S and OUT over the diffusion",
    "mirror_pmos": "the three metal2 straps IN, S and OUT over the diffusion",
}


def validate(reader, cell, params, tech):
    key = f"primitives.{cell}"
    reader.mapping(params, key, PARAMETERS[cell])
    grid = tech.grid
    r = tech.rules
    if cell == "diffpair" or cell in crosspair.CELLS:
        kind = crosspair.CELLS.get(cell) or params["device"]
        if not isinstance(kind, str) or kind not in tech.devices:
            reader.text(kind, f"{key}.device", tech.devices)
        fingers = matched_sizes(reader, key, params, kind, tech, STRAPS[cell])
        problem = patterns.problem(params["pattern"], fingers)
        if problem:
            reader.fail(f"{key}.{problem[0]}", problem[1])
    elif cell in device.CELLS:
        kind = device.CELLS[cell][0]
        sizes = tech.devices[kind]
        least, reason = least_finger(sizes, device.least_finger_width(tech), STRAPS[cell])
        reader.length(params["length"], f"{key}.length", sizes["min_length"], grid)
        width = reader.length(params["finger_width"], f"{key}.finger_width", least, grid,
                              tech.finger_width_problem, reason)

        # One tap strip below the row, so the far end of each finger must lie within reach
        greatest(reader, f"{key}.finger_width", width, latchup_reach(tech, kind))
        reader.integer(params["fingers"], f"{key}.fingers", 1)
    elif cell in mirror.FLAVOURS:
        fingers = matched_sizes(reader, key, params, mirror.FLAVOURS[cell], tech, STRAPS[cell])
        ratio = reader.integer(params["ratio"], f"{key}.ratio", 1)
        problem = mirror.problem(fingers, ratio)
        if problem:
            reader.fail(f"{key}.{problem[0]}", problem[1])
    elif cell in device.DUMMY_ROWS:
        kind = device.DUMMY_ROWS[cell][0]
        sizes = tech.devices[kind]
        reader.length(params["length"], f"{key}.length", sizes["min_length"], grid)
        width = reader.length(params["finger_width"], f"{key}.finger_width", sizes["min_width"], grid,
                              tech.finger_width_problem, f"the least width of {sizes['model']}")
        greatest(reader, f"{key}.finger_width", width, latchup_reach(tech, kind))
        reader.integer(params["fingers"], f"{key}.fingers", 1)
    elif cell in rings.CELLS:
        kind = rings.CELLS[cell][0]
        least = (um(r["contact.size"]) + 2 * um(r["contact.diffusion_enclosure"])) / 1000
        tap = um(reader.length(params["tap_width"], f"{key}.tap_width", least, grid))
        opening, reason = rings.least_opening(tech, tap, kind)
        sides = [um(reader.length(params[side], f"{key}.{side}", opening / 1000, grid, reason=reason))
                 for side in ("inner_width", "inner_height")]
        problem = rings.opening_problem(tech, tap, *sides, kind)
        if problem:
            reader.fail(key, problem)


def matched_sizes(reader, key, params, kind, tech, straps):
    """Refuses a matched cell's device sizes, dummies and ring, and returns its fingers per device."""
    sizes = tech.devices[kind]
    reader.length(params["length"], f"{key}.length", sizes["min_length"], tech.grid)
    least, reason = least_finger(sizes, diffpair.least_finger_width(tech), straps)
    width = reader.length(params["finger_width"], f"{key}.finger_width", least, tech.grid,
                          tech.finger_width_problem, reason)
    ring = reader.text(params["ring"], f"{key}.ring", RINGS)
    if RING_DEVICES[ring] != kind:
        reader.fail(f"{key}.ring", f"{ring} rings hold {RING_DEVICES[ring]} devices, not {kind}")

    # The ring taps both ends of every finger
    greatest(reader, f"{key}.finger_width", width, 2 * latchup_reach(tech, kind))
    fingers = reader.integer(params["fingers"], f"{key}.fingers", 2)
    reader.integer(params["dummies"], f"{key}.dummies", 1)
    return fingers


def least_finger(sizes, straps, reason):
    """The least finger width of a cell and what sets it, the device's own least or its straps."""
    if straps >= sizes["min_width"]:
        return straps, reason
    return sizes["min_width"], f"the least width of {sizes['model']}"


def latchup_reach(tech, kind):
    """How long a finger may run from its tap, by the kit's latch-up distance for `kind`."""
    rule = "latchup.ptap_distance" if kind == "nmos" else "latchup.ntap_distance"
    return tech.rules[rule] - LATCHUP_MARGIN


def greatest(reader, key, value, most):
    if value > most + 1e-9:
        reader.fail(key, f"{value} um is above the greatest of {most:g} um, where the kit's latch-up "
                         f"distance to the tap would be passed")


def build(kit, cell):
    layout = kit.tech.new_layout()
    top = layout.create_cell(cell)
    BUILDERS[cell](kit, kit.primitives[cell], layout, top)
    kit.tech.finish(top)

    # Placement tools expect a cell's box to start at the origin
    box = top.bbox()
    top.transform(db.Trans(-box.left, -box.bottom))

    # The top cell takes its built name only once drawn, since the device cells' builder
    # reads its primitive from the cell's name
    top.name = built_name(kit, cell)
    return layout, top


# BUILT NAMES
# Sizes each builder reads from another primitive's entry. A cell with a ring also takes
# the tap width of its ring type's cell.
BORROWED = {
    "nmos_device": {"ptap_ring": ["tap_width"]},
    "pmos_device": {"ptap_ring": ["tap_width"]},
    "dummy_row_nmos": {"ptap_ring": ["tap_width"]},
    "dummy_row_pmos": {"nwell_ring": ["tap_width"]},
}

TAG_DIGITS = 6
BUILT_NAME = re.compile(rf"(?P<cell>[a-z_]+)_[a-z0-9]+_[0-9a-f]{{{TAG_DIGITS}}}")


def drawn_sizes(kit, cell):
    """The sizes `cell` is drawn from, its own entry and each size its builder borrows, by primitive."""
    params = kit.primitives[cell]
    sizes = {cell: params}
    borrowed = dict(BORROWED.get(cell, {}))
    if params.get("ring") in RINGS:
        borrowed[RINGS[params["ring"]]] = ["tap_width"]
    for other, keys in borrowed.items():
        sizes[other] = {key: kit.primitives[other][key] for key in keys}
    return sizes


def built_name(kit, cell):
    """The top cell name of `cell` built on `kit`, CELL_KIT_TAG, as in diffpair_sg13g2_fe4ca3.

    TAG is the start of the SHA-1 of the drawn sizes as canonical JSON, so two sizes of
    one primitive can sit in one layout.
    """
    text = json.dumps(canonical(drawn_sizes(kit, cell)), sort_keys=True, separators=(",", ":"))
    tag = hashlib.sha1(text.encode()).hexdigest()[:TAG_DIGITS]
    return f"{cell}_{kit.name}_{tag}"


def canonical(value):
    """Every number as a float, so that 4 and 4.0 in a kit file give one tag."""
    if isinstance(value, dict):
        return {key: canonical(item) for key, item in value.items()}
    if isinstance(value, (int, float)):
        return float(value)
    return value


def primitive_of(name):
    """The primitive a cell of this name draws, or None. A built name gives its CELL, and a
    bare primitive name, as in hand-drawn test layouts, gives itself."""
    match = BUILT_NAME.fullmatch(name)
    cell = match["cell"] if match else name
    return cell if cell in PARAMETERS else None


# RINGS AND MATCHED DEVICES
# Ring net of each cell: the bulk port of a primitive with a ring, the rail for a ring alone.
RING_NETS = {cell: (ring, rings.CELLS[cell][1]) for ring, cell in RINGS.items()}

@dataclass(frozen=True)
class Pair:
    """Nets of the matched devices A and B and of the dummies' gates, for the centroid check.
    A gate belongs to A or B by the net of its `terminal`, the gate itself or the drain
    strip beside it. B has as many gates as A, or `ratio_key` names the size in the cell's
    entry that gives B's multiple of A."""

    a: str
    b: str
    dummy: str
    terminal: str = "gate"
    ratio_key: str | None = None

    def ratio(self, params):
        return params[self.ratio_key] if self.ratio_key else 1


# The mirror's two devices share their gate net IN, so their drains tell them apart
MATCHED = {
    "diffpair": Pair("GA", "GB", "B"),
    "crosspair_nmos": Pair("DB", "DA", "B"),
    "crosspair_pmos": Pair("DB", "DA", "B"),
    "mirror_nmos": Pair("IN", "OUT", "B", terminal="drain", ratio_key="ratio"),
    "mirror_pmos": Pair("IN", "OUT", "B", terminal="drain", ratio_key="ratio"),
}


def rings_required(kit):
    """The rings every built cell must hold: {cell: [(ring type, net)]}."""
    required = {}
    for cell, params in kit.primitives.items():
        if cell in RING_NETS:
            required[cell] = [RING_NETS[cell]]
        elif "ring" in params:
            required[cell] = [(params["ring"], "B")]
    return required
