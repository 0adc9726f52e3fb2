from shuttra.kit.geometry import box, snap, um
from shuttra.primitives import patterns, rings

TRACKS = ["DA", "S", "DB"]


def track_height(tech):
    r = tech.rules
    return um(r["via1.size"]) + 2 * um(max(r["via1.metal1_endcap"], r["via1.metal2_endcap"]))


def least_finger_width(tech):
    """Three metal2 straps (DA, S, DB) run over the diffusion, each landing on its strips."""
    return (3 * track_height(tech) + 2 * um(tech.rules["metal2.space"])) / 1000


def nets(pattern, fingers, dummies):
    """Gate net of every finger and net of every source or drain strip, left to right."""
    units = patterns.units(pattern, fingers)
    count = 2 * len(units) + 2 * dummies
    gates = ["B"] * count
    strips = ["S"] * (count + 1)
    for k, letter in enumerate(units):
        first = dummies + 2 * k
        gates[first] = gates[first + 1] = "G" + letter
        strips[first + 1] = "D" + letter
    return gates, strips


def build(kit, params, layout, cell):
    tech = kit.tech
    gates_net, strips_net = nets(params["pattern"], params["fingers"], params["dummies"])
    row = tech.device_row(cell, params["device"], params["finger_width"], params["length"], len(gates_net))
    bottom, top = row.diffusion.bottom, row.diffusion.top

    # GATE CONTACTS
    reach = tech.gate_contact_reach()
    landings = {"GA": [], "GB": [], "B": []}
    poly = tech.layer(layout, "poly")
    for (left, right), net in zip(row.gates, gates_net):
        x = snap((left + right) // 2)
        y = bottom - reach if net == "GB" else top + reach
        cell.shapes(poly).insert(box(left, min(y, bottom), right, max(y, top)))
        landings[net].append(tech.poly_contact(cell, x, y))

    metal1 = tech.layer(layout, "metal1")
    straps = {}
    for net in ("GA", "GB"):
        spots = landings[net]
        strap = box(min(b.left for b in spots), spots[0].bottom, max(b.right for b in spots), spots[0].top)
        cell.shapes(metal1).insert(strap)
        straps[net] = strap

    # SOURCE AND DRAIN STRAPS
    height = track_height(tech)
    spread = (top - bottom - 3 * height) // 2
    tracks = {}
    for i, net in enumerate(TRACKS):
        y1 = top - i * (height + spread)
        tracks[net] = box(row.strips[0][0], snap(y1 - height), row.strips[-1][1], snap(y1))
    metal2 = tech.layer(layout, "metal2")
    for net, track in tracks.items():
        cell.shapes(metal2).insert(track)
    for (left, right), net in zip(row.strips, strips_net):
        track = tracks[net]
        tech.via1(cell, snap((left + right) // 2), snap(track.center().y))

    # RING
    width = um(kit.primitives["ptap_ring"]["tap_width"])
    inner = rings.clearance(tech, cell, width)
    sides = rings.draw(tech, cell, inner, width)
    for spot in landings["B"]:
        if spot.center().x < row.diffusion.center().x:
            cell.shapes(metal1).insert(box(inner.left - width // 2, spot.bottom, spot.right, spot.top))
        else:
            cell.shapes(metal1).insert(box(spot.left, spot.bottom, inner.right + width // 2, spot.top))

    # PINS
    for net, track in tracks.items():
        tech.label(cell, "metal2", track, net)
    for net, strap in straps.items():
        tech.label(cell, "metal1", strap, net)
    tech.label(cell, "metal1", sides["bottom"], "B")
