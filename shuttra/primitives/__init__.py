from shuttra.kit.geometry import um
from shuttra.primitives import device, diffpair, patterns, rings

PARAMETERS = {
    "diffpair": {"device", "finger_width", "length", "fingers", "pattern", "dummies", "ring"},
    "ptap_ring": {"tap_width", "inner_width", "inner_height"},
    "nmos_device": {"finger_width", "length", "fingers"},
    "pmos_device": {"finger_width", "length", "fingers"},
}
BUILDERS = {
    "diffpair": diffpair.build,
    "ptap_ring": rings.build_ptap_ring,
    "nmos_device": device.build,
    "pmos_device": device.build,
}
RINGS = {"ptap": "ptap_ring"}

# Device kind each ring type can hold
RING_DEVICES = {"ptap": "nmos"}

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
    elif cell == "ptap_ring":
        least = (um(r["contact.size"]) + 2 * um(r["contact.diffusion_enclosure"])) / 1000
        tap = um(reader.length(params["tap_width"], f"{key}.tap_width", least, grid))
        opening, reason = rings.least_opening(tech, tap)
        sides = [um(reader.length(params[side], f"{key}.{side}", opening / 1000, grid, reason=reason))
                 for side in ("inner_width", "inner_height")]
        problem = rings.opening_problem(tech, tap, *sides)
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
    return layout, top


# RINGS AND MATCHED DEVICES
# Ring net of each cell: the bulk port of a primitive with a ring, VSS for the ring alone.
RING_NETS = {"ptap_ring": ("ptap", "VSS")}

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
