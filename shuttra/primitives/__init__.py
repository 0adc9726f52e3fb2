from shuttra.kit.geometry import um
from shuttra.primitives import diffpair, patterns, rings

PARAMETERS = {
    "diffpair": {"device", "finger_width", "length", "fingers", "pattern", "dummies", "ring"},
    "ptap_ring": {"tap_width", "inner_width", "inner_height"},
}
BUILDERS = {
    "diffpair": diffpair.build,
    "ptap_ring": rings.build_ptap_ring,
}
RINGS = {"ptap": "ptap_ring"}


def validate(reader, cell, params, tech):
    key = f"primitives.{cell}"
    reader.mapping(params, key, PARAMETERS[cell])
    grid = tech.grid
    r = tech.rules
    if cell == "diffpair":
        device = tech.devices.get(params["device"]) if isinstance(params["device"], str) else None
        if device is None:
            reader.text(params["device"], f"{key}.device", tech.devices)
        reader.length(params["length"], f"{key}.length", device["min_length"], grid)
        least = max(device["min_width"], diffpair.least_finger_width(tech))
        reader.length(params["finger_width"], f"{key}.finger_width", least, grid, tech.finger_width_problem)
        fingers = reader.integer(params["fingers"], f"{key}.fingers", 2)
        problem = patterns.problem(params["pattern"], fingers)
        if problem:
            reader.fail(f"{key}.{problem[0]}", problem[1])
        reader.integer(params["dummies"], f"{key}.dummies", 1)
        reader.text(params["ring"], f"{key}.ring", RINGS)
    elif cell == "ptap_ring":
        least = (um(r["contact.size"]) + 2 * um(r["contact.diffusion_enclosure"])) / 1000
        reader.length(params["tap_width"], f"{key}.tap_width", least, grid)
        reader.length(params["inner_width"], f"{key}.inner_width", r["diffusion.width"], grid)
        reader.length(params["inner_height"], f"{key}.inner_height", r["diffusion.width"], grid)


def build(kit, cell):
    layout = kit.tech.new_layout()
    top = layout.create_cell(cell)
    BUILDERS[cell](kit, kit.primitives[cell], layout, top)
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
