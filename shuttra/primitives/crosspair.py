from shuttra.kit.geometry import box, snap, um
from shuttra.primitives import diffpair

# Device kind of each flavour
CELLS = {"crosspair_nmos": "nmos", "crosspair_pmos": "pmos"}

# Metal2 tracks over the diffusion, top to bottom, each drain next to the gate strap it drives
TRACKS = ["DB", "S", "DA"]

# Gate strap of each device and the drain track it is tied to
CROSSINGS = {"GA": "DB", "GB": "DA"}


def build(kit, params, layout, cell):
    tech = kit.tech
    r = tech.rules
    pair = diffpair.draw_row(kit, cell, CELLS[cell.name], params, TRACKS)

    # CROSS WIRING
    # Each gate strap takes a via1 over the row's middle strip, so that the two ties mirror
    # each other across the row. A strap lower than the via's metal1 grows away from the row.
    left, right = pair.row.strips[len(pair.row.strips) // 2]
    x = snap((left + right) // 2)
    metal1 = tech.layer(layout, "metal1")
    metal2 = tech.layer(layout, "metal2")
    landing = um(r["via1.size"]) + 2 * um(r["via1.metal1_endcap"])
    half = um(r["via1.size"]) // 2 + um(r["via1.metal2_endcap"])
    for gate, drain in CROSSINGS.items():
        strap, track = pair.straps[gate], pair.tracks[drain]
        height = max(strap.height(), landing)
        if strap.bottom > track.top:
            strap = box(strap.left, strap.bottom, strap.right, strap.bottom + height)
            y = snap(strap.bottom + height // 2)
            stub = box(x - half, track.bottom, x + half, y + half)
        else:
            strap = box(strap.left, strap.top - height, strap.right, strap.top)
            y = snap(strap.top - height // 2)
            stub = box(x - half, y - half, x + half, track.top)
        cell.shapes(metal1).insert(strap)
        cell.shapes(metal2).insert(stub)
        tech.via1(cell, x, y)

    sides = diffpair.draw_ring(kit, cell, pair, params["ring"])

    # PINS
    for net, track in pair.tracks.items():
        tech.label(cell, "metal2", track, net)
    tech.label(cell, "metal1", sides["bottom"], "B")
