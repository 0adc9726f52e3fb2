import hashlib
import json
import re

from shuttra.kit.geometry import um
from shuttra.primitives import device, diffpair, patterns, rings

PARAMETERS = {
    "diffpair": {"device", "finger_width", "length", "fingers", "pattern", "dummies", "ring"},
    "ptap_ring": {"tap_width", "inner_width", "inner_height"},
    "nmos_device": {"finger_width", "length", "fingers"},
    "pmos_device": {"finger_width", "length", "fingers"},
    "nwell_ring": {"tap_width", "inner_width", "inner_height"},
    "dummy_row_nmos": {"finger_width", "length", "fingers"},
    "dummy_row_pmos": {"finger_width", "length", "fingers"},
}
BUILDERS = {
    "diffpair": diffpair.build,
    "ptap_ring": rings.build,
    "nmos_device": device.build,
    "pmos_device": device.build,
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
}


def validate(reader, cell, params, tech):
    key = f"primitives.{cell}"
    reader.mapping(params, key, PARAMETERS[cell])
    grid = tech.grid
    r = tech.rules
    if cell == "diffpair":
        sizes = tech.devices.get(params["device"]) if isinstance(params["device"], str) else None
        if sizes is None:
            reader.text(params["device"], f"{key}.device", tech.devices)
        reader.length(params["length"], f"{key}.length", sizes["min_length"], grid)
        least, reason = least_finger(sizes, diffpair.least_finger_width(tech), STRAPS[cell])
        width = reader.length(params["finger_width"], f"{key}.finger_width", least, grid,
                              tech.finger_width_problem, reason)
        ring = reader.text(params["ring"], f"{key}.ring", RINGS)
        if RING_DEVICES[ring] != params["device"]:
            reader.fail(f"{key}.ring", f"a {ring} ring holds {RING_DEVICES[ring]} devices, not {params['device']}")

        # The ring taps both ends of every finger
        greatest(reader, f"{key}.finger_width", width, 2 * latchup_reach(tech, params["device"]))
        fingers = reader.integer(params["fingers"], f"{key}.fingers", 2)
        problem = patterns.problem(params["pattern"], fingers)
        if problem:
            reader.fail(f"{key}.{problem[0]}", problem[1])
        reader.integer(params["dummies"], f"{key}.dummies", 1)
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

    # The top cell takes its built name only once drawn, since the device cells' builder
    # reads its primitive from the cell's name
    top.name = built_name(kit, cell)
    return layout, top


# BUILT NAMES
# Sizes each builder reads from another primitive's entry
BORROWED = {
    "diffpair": {"ptap_ring": ["tap_width"]},
    "nmos_device": {"ptap_ring": ["tap_width"]},
    "pmos_device": {"ptap_ring": ["tap_width"]},
    "dummy_row_nmos": {"ptap_ring": ["tap_width"]},
    "dummy_row_pmos": {"nwell_ring": ["tap_width"]},
}

TAG_DIGITS = 6
BUILT_NAME = re.compile(rf"(?P<cell>[a-z_]+)_[a-z0-9]+_[0-9a-f]{{{TAG_DIGITS}}}")


def drawn_sizes(kit, cell):
    """The sizes `cell` is drawn from, its own entry and each size its builder borrows, by primitive."""
    sizes = {cell: kit.primitives[cell]}
    for other, keys in BORROWED.get(cell, {}).items():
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
RING_NETS = {"ptap_ring": ("ptap", "VSS"), "nwell_ring": ("nwell", "VDD")}

# Gate nets of the two matched devices and of the dummies, for the centroid check
MATCHED = {"diffpair": ("GA", "GB", "B")}


def rings_required(kit):
    """The rings every built cell must hold: {cell: [(ring type, net)]}."""
    required = {}
    for cell, params in kit.primitives.items():
        if cell in RING_NETS:
            required[cell] = [RING_NETS[cell]]
        elif "ring" in params:
            required[cell] = [(params["ring"], "B")]
    return required
