import klayout.db as db

from shuttra.kit.geometry import box, snap, snap_up, um
from shuttra.primitives import rings
from shuttra.primitives.diffpair import track_height

# Device kind, bulk tap and rail of each device cell
CELLS = {"nmos_device": ("nmos", "p", "VSS"), "pmos_device": ("pmos", "n", "VDD")}


def least_finger_width(tech):
    """Two metal2 straps (D and S) run over the diffusion, each landing on its strips."""
    return (2 * track_height(tech) + um(tech.rules["metal2.space"])) / 1000


def build(kit, params, layout, cell):
    tech = kit.tech
    kind, tap_kind, rail = CELLS[cell.name]
    row = tech.device_row(cell, kind, params["finger_width"], params["length"], params["fingers"])
    bottom, top = row.diffusion.bottom, row.diffusion.top

    # GATE CONTACTS
    y = top + tech.gate_contact_reach()
    poly = tech.layer(layout, "poly")
    landings = []
    for left, right in row.gates:
        cell.shapes(poly).insert(box(left, top, right, y))
        landings.append(tech.poly_contact(cell, snap((left + right) // 2), y))
    gate = box(landings[0].left, landings[0].bottom, landings[-1].right, landings[0].top)

    # A lone gate contact's strap grows sideways to the kit's least metal1 area
    least = tech.rules["metal1.area"] * 1e6
    if gate.width() * gate.height() < least:
        gate = gate.enlarged(snap_up((least / gate.height() - gate.width()) / 2), 0)
    cell.shapes(tech.layer(layout, "metal1")).insert(gate)

    # SOURCE AND DRAIN STRAPS
    height = track_height(tech)
    span = row.strips[0][0], row.strips[-1][1]
    tracks = {"D": box(span[0], top - height, span[1], top), "S": box(span[0], bottom, span[1], bottom + height)}
    metal2 = tech.layer(layout, "metal2")
    for track in tracks.values():
        cell.shapes(metal2).insert(track)
    for index, (left, right) in enumerate(row.strips):
        track = tracks["S" if index % 2 == 0 else "D"]
        tech.via1(cell, snap((left + right) // 2), snap(track.center().y))

    # BULK TAP
    width = um(kit.primitives["ptap_ring"]["tap_width"])
    inner = rings.clearance(tech, cell, width, tap_kind)
    strip = box(inner.left, inner.bottom - width, inner.right, inner.bottom)
    inset = um(tech.rules["contact.diffusion_enclosure"])
    tech.tap(cell, db.Region(strip), [strip.enlarged(-inset, -inset)], tap_kind)

    # One well round the device and its tap, so that no notch is left between them
    well = tech.layer(layout, "nwell")
    wells = db.Region(cell.shapes(well))
    if not wells.is_empty():
        cell.shapes(well).clear()
        cell.shapes(well).insert(wells.bbox())

    # PINS
    tech.label(cell, "metal1", gate, "G")
    for net, track in tracks.items():
        tech.label(cell, "metal2", track, net)
    tech.label(cell, "metal1", strip, rail)
