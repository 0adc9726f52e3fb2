import klayout.db as db

from shuttra.kit.geometry import box, snap, snap_up, um
from shuttra.primitives import rings
from shuttra.primitives.diffpair import track_height

# Device kind, bulk tap and rail of each device cell and dummy row
CELLS = {"nmos_device": ("nmos", "p", "VSS"), "pmos_device": ("pmos", "n", "VDD")}
DUMMY_ROWS = {"dummy_row_nmos": ("nmos", "p", "VSS"), "dummy_row_pmos": ("pmos", "n", "VDD")}


def least_finger_width(tech):
    """Two metal2 straps (D and S) run over the diffusion, each landing on its strips."""
    return (2 * track_height(tech) + um(tech.rules["metal2.space"])) / 1000


def build(kit, params, layout, cell):
    tech = kit.tech
    kind, tap_kind, rail = CELLS[cell.name]
    row = tech.device_row(cell, kind, params["finger_width"], params["length"], params["fingers"])
    bottom, top = row.diffusion.bottom, row.diffusion.top
    gate = gate_strap(tech, cell, row)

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

    strip = bulk_tap(tech, cell, um(kit.primitives["ptap_ring"]["tap_width"]), tap_kind)

    # PINS
    tech.label(cell, "metal1", gate, "G")
    for net, track in tracks.items():
        tech.label(cell, "metal2", track, net)
    tech.label(cell, "metal1", strip, rail)


def build_dummy_row(kit, params, layout, cell):
    tech = kit.tech
    kind, tap_kind, rail = DUMMY_ROWS[cell.name]
    row = tech.device_row(cell, kind, params["finger_width"], params["length"], params["fingers"])
    gate = gate_strap(tech, cell, row)

    # One metal1 plate over the strips and the gate strap puts every gate, source and drain on the rail
    metal1 = tech.layer(layout, "metal1")
    plate = box(min(row.strips[0][0], gate.left), row.diffusion.bottom,
                max(row.strips[-1][1], gate.right), gate.top)
    cell.shapes(metal1).insert(plate)

    # BULK TAP
    strip = bulk_tap(tech, cell, rings.tap_width(kit, tap_kind), tap_kind)
    cell.shapes(metal1).insert(box(plate.left, strip.top, plate.right, plate.bottom))

    tech.label(cell, "metal1", strip, rail)


def gate_strap(tech, cell, row):
    """A gate contact above every gate and one metal1 strap across them; returns the strap."""
    layout = cell.layout()
    top = row.diffusion.top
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
    return gate


def bulk_tap(tech, cell, width, kind):
    """A tap strip of `kind` and `width` below what the cell holds, at the kit's spacing; returns the strip."""
    inner = rings.clearance(tech, cell, width, kind)
    strip = box(inner.left, inner.bottom - width, inner.right, inner.bottom)
    inset = um(tech.rules["contact.diffusion_enclosure"])
    tech.tap(cell, db.Region(strip), [strip.enlarged(-inset, -inset)], kind)
    rings.one_well(tech, cell)
    return strip
