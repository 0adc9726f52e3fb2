from shuttra.kit.geometry import box, snap, um
from shuttra.primitives import diffpair, rings
from shuttra.primitives.patterns import FINGERS_PER_UNIT

# Device kind of each flavour
FLAVOURS = {"mirror_nmos": "nmos", "mirror_pmos": "pmos"}

# Drain tracks of the reference and the output, top to bottom with the source between them
TRACKS = ["IN", "S", "OUT"]


def problem(fingers, ratio):
    """The key at fault and why, or None."""
    if fingers % FINGERS_PER_UNIT:
        return "fingers", f"{fingers} fingers cannot be split into units of {FINGERS_PER_UNIT}"

    # Units of the row sit one pitch apart, so both centroids can share the row's centre
    # only if the two unit counts are not both odd
    reference = fingers // FINGERS_PER_UNIT
    if reference % 2 and ratio % 2:
        return "ratio", (f"{ratio} gives unit counts of {reference} for the reference and {reference * ratio} "
                         f"for the output ({FINGERS_PER_UNIT} fingers a unit), both odd, so no row can centre "
                         f"both devices on one place (needs an even ratio, or fingers a multiple of "
                         f"{2 * FINGERS_PER_UNIT})")
    return None


def units(fingers, ratio):
    """The drain net of each unit left to right, mirrored about the row's centre, where the
    reference's odd unit sits."""
    reference = fingers // FINGERS_PER_UNIT
    output = reference * ratio
    half = spread(reference // 2, output // 2)
    middle = ["IN"] if reference % 2 else []
    return half + middle + half[::-1]


def spread(reference, output):
    """`reference` IN units spread evenly among `output` OUT units."""
    count = reference + output
    return ["IN" if (i + 1) * reference // count > i * reference // count else "OUT" for i in range(count)]


def nets(fingers, ratio, dummies):
    """Gate net of every finger and net of every source or drain strip, left to right."""
    drains = units(fingers, ratio)
    count = FINGERS_PER_UNIT * len(drains) + 2 * dummies
    gates = ["B"] * count
    strips = ["S"] * (count + 1)
    for k, drain in enumerate(drains):
        first = dummies + FINGERS_PER_UNIT * k
        gates[first] = gates[first + 1] = "IN"
        strips[first + 1] = drain
    return gates, strips


def build(kit, params, layout, cell):
    tech = kit.tech
    kind = FLAVOURS[cell.name]
    gates_net, strips_net = nets(params["fingers"], params["ratio"], params["dummies"])
    row = tech.device_row(cell, kind, params["finger_width"], params["length"], len(gates_net))
    top = row.diffusion.top

    # GATE CONTACTS
    y = top + tech.gate_contact_reach()
    poly = tech.layer(layout, "poly")
    landings = {"IN": [], "B": []}
    for (left, right), net in zip(row.gates, gates_net):
        cell.shapes(poly).insert(box(left, top, right, y))
        landings[net].append(tech.poly_contact(cell, snap((left + right) // 2), y))

    # The via of the diode connection may be taller than a landing, so the strap grows
    # away from the row to hold it
    spots = landings["IN"]
    reach = um(tech.rules["via1.size"]) // 2 + um(tech.rules["via1.metal1_endcap"])
    via_y = max(snap(spots[0].center().y), spots[0].bottom + reach)
    gate = box(spots[0].left, spots[0].bottom, spots[-1].right, max(spots[0].top, via_y + reach))
    metal1 = tech.layer(layout, "metal1")
    cell.shapes(metal1).insert(gate)

    # SOURCE AND DRAIN STRAPS
    tracks = diffpair.draw_tracks(tech, cell, row, TRACKS, strips_net)

    # DIODE CONNECTION
    # The gate strap meets the IN track at the middle strip, so the row stays mirrored
    left, right = row.strips[len(row.strips) // 2]
    x = snap((left + right) // 2)
    tech.via1(cell, x, via_y)
    half = diffpair.track_height(tech) // 2
    cell.shapes(tech.layer(layout, "metal2")).insert(box(x - half, tracks["IN"].bottom, x + half, via_y + half))

    # RING
    sides = diffpair.draw_ring(kit, cell, diffpair.Pair(row, {"IN": gate}, tracks, landings["B"]), params["ring"])
    rings.one_well(tech, cell)

    # PINS
    for net, track in tracks.items():
        tech.label(cell, "metal2", track, net)
    tech.label(cell, "metal1", sides["bottom"], "B")
