from dataclasses import dataclass

from shuttra.kit.geometry import box, snap, um
from shuttra.primitives import patterns, rings

# Metal2 tracks over the diffusion, top to bottom
TRACKS = ["DA", "S", "DB"]

# Tap kind of each ring type
TAP_KINDS = {"ptap": "p", "nwell": "n"}


@dataclass
class Pair:
    """A drawn row of a matched pair: the row, its metal1 gate straps by net, the metal2
    tracks by net and the metal1 landings of the dummy gates."""

    row: object
    straps: dict
    tracks: dict
    dummies: list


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


def draw_row(kit, cell, device, params, order):
    """The pair's row of `device` with its gate contacts, GA above the row and GB below, and
    its metal2 tracks in `order` from the top down."""
    tech = kit.tech
    layout = cell.layout()
    gates_net, strips_net = nets(params["pattern"], params["fingers"], params["dummies"])
    row = tech.device_row(cell, device, params["finger_width"], params["length"], len(gates_net))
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

    tracks = draw_tracks(tech, cell, row, order, strips_net)
    return Pair(row, straps, tracks, landings["B"])


def draw_tracks(tech, cell, row, order, strips_net):
    """Metal2 tracks of the nets in `order` spread over the row's diffusion from the top down,
    each strip landing on its net's track by a via1; returns the tracks by net."""
    bottom, top = row.diffusion.bottom, row.diffusion.top
    height = track_height(tech)
    spread = (top - bottom - len(order) * height) // (len(order) - 1)
    tracks = {}
    for i, net in enumerate(order):
        y1 = top - i * (height + spread)
        tracks[net] = box(row.strips[0][0], snap(y1 - height), row.strips[-1][1], snap(y1))
    metal2 = tech.layer(cell.layout(), "metal2")
    for track in tracks.values():
        cell.shapes(metal2).insert(track)
    for (left, right), net in zip(row.strips, strips_net):
        tech.via1(cell, snap((left + right) // 2), snap(tracks[net].center().y))
    return tracks


def draw_ring(kit, cell, pair, ring):
    """The pair's ring of type `ring` round all that `cell` holds, with each dummy gate tied
    to the side nearer to it; returns the ring's four sides."""
    tech = kit.tech
    kind = TAP_KINDS[ring]
    width = rings.tap_width(kit, kind)
    inner = rings.clearance(tech, cell, width, kind)
    sides = rings.draw(tech, cell, inner, width, kind)
    metal1 = tech.layer(cell.layout(), "metal1")
    middle = pair.row.diffusion.center().x
    for spot in pair.dummies:
        if spot.center().x < middle:
            cell.shapes(metal1).insert(box(inner.left - width // 2, spot.bottom, spot.right, spot.top))
        else:
            cell.shapes(metal1).insert(box(spot.left, spot.bottom, inner.right + width // 2, spot.top))
    return sides


def build(kit, params, layout, cell):
    tech = kit.tech
    pair = draw_row(kit, cell, params["device"], params, TRACKS)
    sides = draw_ring(kit, cell, pair, params["ring"])

    # PINS
    for net, track in pair.tracks.items():
        tech.label(cell, "metal2", track, net)
    for net, strap in pair.straps.items():
        tech.label(cell, "metal1", strap, net)
    tech.label(cell, "metal1", sides["bottom"], "B")
