import dataclasses

import klayout.db as db

from shuttra import primitives
from shuttra.kit.geometry import box, um
from shuttra.primitives import diffpair, mirror, rings


def clean(kit, path, cell="diffpair"):
    layout, top = primitives.build(kit, cell)
    layout.write(str(path))
    return path


def top_name(kit, cell):
    """The name the builder gives the top cell of `cell`."""
    _layout, top = primitives.build(kit, cell)
    return top.name


def nested(kit, path, placements, cell="diffpair"):
    """The built cell pushed down one cell level per placement, the first placement
    outermost. Each level's content is drawn through the inverse of its placement, so the
    flattened top cell is the built cell again."""
    layout, top = primitives.build(kit, cell)
    for depth, placement in reversed(list(enumerate(placements, 1))):
        child = layout.create_cell(f"{top.name}_level{depth}")
        child.move_shapes(top)
        child.move_instances(top)
        child.transform(placement.inverted())
        top.insert(db.CellInstArray(child.cell_index(), placement))
    layout.write(str(path))
    return path


def resized(kit, cell="diffpair", **sizes):
    """`kit` with its `cell` drawn at other sizes, such as fingers=16."""
    params = {**kit.primitives[cell], **sizes}
    return dataclasses.replace(kit, primitives={**kit.primitives, cell: params})


def assembly(path, cells):
    """A top cell "assembly" placing side by side each built cell of `cells`, {name: Drawn},
    under its name."""
    first = next(iter(cells.values()))
    layout = first.tech.new_layout()
    top = layout.create_cell("assembly")
    x = 0
    for name, cell in cells.items():
        placed = layout.create_cell(name)
        placed.copy_tree(cell.top)
        top.insert(db.CellInstArray(placed.cell_index(), db.Trans(x - placed.bbox().left, 0)))
        x += placed.bbox().width() + 2000
    layout.write(str(path))
    return path


def owners(kit, cell):
    """The device of every gate of the built `cell` left to right, as the centroid check names
    it: a pair's gate by its gate net, a mirror's by its drain net, and a dummy by its net."""
    params = kit.primitives[cell]
    if cell in mirror.FLAVOURS:
        gates, strips = mirror.nets(params["fingers"], params["ratio"], params["dummies"])
        return [net if net == "B" else next(strip for strip in strips[i:i + 2] if strip != "S")
                for i, net in enumerate(gates)]
    pair = primitives.MATCHED[cell]
    names = dict(zip(("GA", "GB", "B"), (pair.a, pair.b, pair.dummy)))
    letters, _strips = diffpair.nets(params["pattern"], params["fingers"], params["dummies"])
    return [names[letter] for letter in letters]


# EDITS OF THE BUILT CELLS

class Drawn:
    """A built cell (flat), with its layers by role as editable regions."""

    def __init__(self, kit, cell="diffpair"):
        self.kit = kit
        self.cell = cell
        self.tech = kit.tech
        self.cell = cell
        self.layout, self.top = primitives.build(kit, cell)
        self.step = um(self.tech.grid)

    def shapes(self, role):
        return self.top.shapes(self.tech.layer(self.layout, role))

    def region(self, role):
        return db.Region(self.shapes(role))

    def replace(self, role, region):
        self.shapes(role).clear()
        self.shapes(role).insert(region)

    def ring_band(self):
        """The area the ring covers (its implant loop) and the box inside it. SG13G2 draws no
        n implant, so there the nwell ring's band is its tap loop."""
        role = "pimplant"
        if self.cell == "nwell_ring":
            role = "nimplant" if "nimplant" in self.tech.roles else "tap"
        implant = self.region(role).merged()
        loop = next(iter(implant.each()))
        hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
        return implant, loop.bbox(), hole

    def tap_loop(self, kind="ptap"):
        """The ring's tap loop of `kind`, its outer box and the box of its hole."""
        tap = self.region("tap")
        tap = tap & self.region("pimplant") if kind == "ptap" else tap - self.region("pimplant")
        loop = next(iter(tap.merged().each()))
        return db.Region(loop), loop.bbox(), db.Polygon(list(loop.each_point_hole(0))).bbox()

    def gates(self):
        """{device: [gate boxes]} in the order the generator drew them, left to right, each
        device named as by owners."""
        taps = self.region("pimplant") - self.region("nwell")
        gates = (self.region("poly") & self.region("diffusion")) - taps
        boxes = sorted((p.bbox() for p in gates.merged().each()), key=lambda b: b.left)
        found = {}
        for net, gate in zip(owners(self.kit, self.cell), boxes):
            found.setdefault(net, []).append(gate)
        return found

    def write(self, path):
        self.layout.write(str(path))
        return path


# Every layer of a ring, from its tap up to metal1. SKY130 has li1 ("local") and mcon
# ("local_contact") between its contacts and metal1; SG13G2 has neither.
RING = ("tap", "pimplant", "nimplant", "contact", "local", "local_contact", "metal1")
CUTS = ("contact", "local_contact")


def cut(cell, region, roles):
    """Takes `region` out of those of `roles` the kit has, and every cut touching it."""
    for role in roles:
        if role not in cell.tech.roles:
            continue
        if role in CUTS:
            cell.replace(role, cell.region(role).not_interacting(region))
        else:
            cell.replace(role, cell.region(role) - region)


def slot(cell):
    """A slot one grid step wide across the ring's top side, at its middle."""
    _implant, outer, hole = cell.ring_band()
    x = (outer.left + outer.right) // 2 // cell.step * cell.step
    return box(x, hole.top, x + cell.step, outer.top)


def ring_gap(kit, path, name="diffpair", roles=RING):
    """The ring cut across its top side by the slot, on those of `roles` the kit has."""
    cell = Drawn(kit, name)
    cut(cell, db.Region(slot(cell)), roles)
    return cell.write(path)


def ring_gap_slot(kit, name="diffpair"):
    """The slot that ring_gap cuts, in um."""
    cell = Drawn(kit, name)
    return slot(cell).to_dtype(cell.layout.dbu)


def ring_halves(kit, path, touching, roles=("tap", "local", "metal1")):
    """The ring's loop on those of `roles` the kit has, drawn as two L-shaped halves. They
    overlap in two corners of the loop, or with `touching` those corners are left out (with
    the cuts in them) and the halves touch only at two corner points."""
    cell = Drawn(kit)
    loop, outer, hole = cell.tap_loop()
    left = box(outer.left, outer.bottom, hole.left, outer.top)
    bottom = box(outer.left, outer.bottom, outer.right, hole.bottom)
    right = box(hole.right, outer.bottom, outer.right, outer.top)
    top = box(outer.left, hole.top, outer.right, outer.top)
    first, second = db.Region([left, bottom]), db.Region([right, top])
    if touching:
        corners = db.Region([bottom & right, left & top])
        first -= corners
        second -= corners
        cut(cell, corners, CUTS)
    halves = first.merged() + second.merged()
    for role in roles:
        if role in cell.tech.roles:
            cell.replace(role, (cell.region(role) - loop) + halves)
    return cell.write(path)


def ring_contacts_removed(kit, path, roles):
    """The ring without its cuts on those of `roles` the kit has."""
    cell = Drawn(kit)
    implant, _outer, _hole = cell.ring_band()
    cut(cell, implant, roles)
    return cell.write(path)


def loop_sides(cell, kind="ptap"):
    """The four sides of the ring's tap loop, each the part straight across from one edge of
    its hole, as the ring check takes them."""
    _loop, outer, hole = cell.tap_loop(kind)
    return {
        "bottom": box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": box(hole.left, hole.top, hole.right, outer.top),
        "left": box(outer.left, hole.bottom, hole.left, hole.top),
        "right": box(hole.right, hole.bottom, outer.right, hole.top),
    }


def ring_side_bare(kit, path, sides, keep=0, name="diffpair", kind="ptap", roles=CUTS):
    """The ring with every cut of those of `roles` the kit has taken off each of `sides`,
    except the first `keep` cuts of each layer there, counted from the lower left."""
    cell = Drawn(kit, name)
    bands = loop_sides(cell, kind)
    for side in sides:
        band = db.Region(bands[side])
        for role in [role for role in roles if role in cell.tech.roles]:
            cuts = cell.region(role)
            along = sorted(cuts.interacting(band).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
            cell.replace(role, cuts - db.Region(along[keep:]))
    return cell.write(path)


def ring_contacted_on_one_side(kit, path, side="bottom"):
    """The ring's cuts left along `side` alone, with the corners of the row that holds them."""
    cell = Drawn(kit)
    loop, outer, hole = cell.tap_loop()
    rows = {
        "bottom": box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top": box(outer.left, hole.top, outer.right, outer.top),
        "left": box(outer.left, outer.bottom, hole.left, outer.top),
        "right": box(hole.right, outer.bottom, outer.right, outer.top),
    }
    kept = db.Region(rows[side])
    for role in [role for role in CUTS if role in cell.tech.roles]:
        cuts = cell.region(role)
        cell.replace(role, cuts.not_interacting(loop) + cuts.interacting(loop).interacting(kept))
    return cell.write(path)


def ring_notched(kit, path):
    """The ring's tap and straps grown into its hole by one grid step, two steps along the
    middle of its left side, which leaves three hole edges shorter than any cut."""
    cell = Drawn(kit)
    _loop, _outer, hole = cell.tap_loop()
    y = (hole.bottom + hole.top) // 2 // cell.step * cell.step
    bump = box(hole.left, y, hole.left + cell.step, y + 2 * cell.step)
    for role in [role for role in ("tap", "local", "metal1") if role in cell.tech.roles]:
        cell.shapes(role).insert(bump)
    return cell.write(path)


def ring_shorted(kit, path, name, port="S", kind="ptap"):
    """The metal2 strap of `port` run out over the ring's left side and dropped onto the
    ring's metal1 by one via there."""
    cell = Drawn(kit, name)
    tech = cell.tech
    _loop, outer, hole = cell.tap_loop(kind)
    _pin, note = tech.pins["metal2"]
    spot = next(text for text in db.Texts(cell.shapes(note)).each() if text.string == port)
    strap = next(polygon.bbox() for polygon in cell.region("metal2").each()
                 if polygon.inside(db.Point(spot.x, spot.y)))
    size = um(tech.rules["via1.size"])
    x = (outer.left + hole.left) // 2 // cell.step * cell.step
    y = (strap.bottom + strap.top) // 2 // cell.step * cell.step
    via = box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    cell.shapes("via1").insert(via)
    cell.shapes("metal2").insert(box(via.left - size, strap.bottom, strap.right, strap.top))
    return cell.write(path)


def ring_labelled_twice(kit, path, name, port, kind="ptap"):
    """The ring's metal1 given a second label, of `port`, on its left side."""
    cell = Drawn(kit, name)
    _loop, outer, hole = cell.tap_loop(kind)
    cell.tech.label(cell.top, "metal1", box(outer.left, hole.bottom, hole.left, hole.top), port)
    return cell.write(path)


def ring_metal_spot_loop(kit, path):
    """The ring's metal1 taken off its loop, and a small closed metal1 loop drawn within the
    width of the tap's bottom side instead."""
    cell = Drawn(kit)
    loop, outer, hole = cell.tap_loop()
    cut(cell, loop, ["metal1"])
    width = hole.bottom - outer.bottom
    x = (outer.left + outer.right) // 2
    spot = box(x, outer.bottom + width // 4, x + width // 2, outer.bottom + 3 * width // 4)
    cell.shapes("metal1").insert(db.Region(spot) - db.Region(spot.enlarged(-width // 8, -width // 8)))
    return cell.write(path)


def ring_deleted(kit, path, name="diffpair", stray_tie=False):
    """The ring taken out, every layer of it; with `stray_tie`, a small p+ tie left beside
    the devices, as another tap that still ties the substrate."""
    cell = Drawn(kit, name)
    implant, outer, hole = cell.ring_band()
    cut(cell, implant, RING)
    if stray_tie:
        tie = box(hole.left - 600, hole.bottom, hole.left - 240, hole.bottom + 360)
        cell.shapes("tap").insert(tie)
        cell.shapes("pimplant").insert(tie.enlarged(30, 30))
    return cell.write(path)


def ring_label_away(kit, path, corner=False, name="diffpair", net="B"):
    """The ring's `net` label moved from the ring to a metal1 island below it, or with
    `corner` to an island whose upper right corner touches the ring's lower left corner."""
    cell = Drawn(kit, name)
    _implant, outer, _hole = cell.ring_band()
    pin, text = cell.tech.pins["metal1"]
    labels = cell.shapes(text)
    for shape in list(labels.each()):
        if shape.text_string == net:
            spot = db.Region(db.Box(shape.text_pos, shape.text_pos))
            cell.replace(pin, cell.region(pin).not_interacting(spot))
            labels.erase(shape)
    if corner:
        # The ring's metal1 reaches the outer corners of its tap loop
        _loop, outer, _hole = cell.tap_loop()
        island = box(outer.left - 500, outer.bottom - 500, outer.left, outer.bottom)
    else:
        island = box(outer.left, outer.bottom - 1000, outer.left + 500, outer.bottom - 500)
    cell.shapes("metal1").insert(island)
    cell.tech.label(cell.top, "metal1", island, net)
    return cell.write(path)


def pmos_in_nwell_ring(kit, path):
    """A row of two PMOS gates inside an nwell ring labelled VDD, under the built nwell ring's name."""
    tech = kit.tech
    layout = tech.new_layout()
    top = layout.create_cell(top_name(kit, "nwell_ring"))
    tech.device_row(top, "pmos", 1.0, kit.tech.devices["pmos"]["min_length"], 2)
    width = um(kit.primitives["nwell_ring"]["tap_width"])
    sides = rings.draw(tech, top, rings.clearance(tech, top, width, "n"), width, "n")
    tech.label(top, "metal1", sides["bottom"], "VDD")
    layout.write(str(path))
    return path


def well_cut(kit, path, whole):
    """The built nwell ring without its n-well, or unless `whole` with the well cut back to
    the loop's hole, so that the loop lies outside it."""
    cell = Drawn(kit, "nwell_ring")
    well = db.Region()
    if not whole:
        _loop, _outer, hole = cell.tap_loop("nwell")
        well = db.Region(hole)
    cell.replace("nwell", well)
    return cell.write(path)


def well_hole(kit, path, place):
    """The built nwell ring's n-well with a hole one grid step square inside the loop's hole,
    at its middle or against the middle of the loop's left side."""
    cell = Drawn(kit, "nwell_ring")
    _loop, _outer, hole = cell.tap_loop("nwell")
    y = (hole.bottom + hole.top) // 2 // cell.step * cell.step
    x = {"middle": (hole.left + hole.right) // 2 // cell.step * cell.step, "edge": hole.left}[place]
    cell.replace("nwell", cell.region("nwell") - db.Region(box(x, y, x + cell.step, y + cell.step)))
    return cell.write(path)


def gates_moved(kit, path, net, dx=0, dy=0, count=None, name="diffpair"):
    """The built cell `name` of `kit` with the first `count` gates of the device `net` moved
    (see move)."""
    cell = Drawn(kit, name)
    move(cell, net, dx, dy, count)
    return cell.write(path)


def move(cell, net, dx=0, dy=0, count=None):
    """The first `count` gates on `net` (all by default) moved by (dx, dy) database units,
    their areas kept: the poly over the diffusion moved in x, and the diffusion under it
    moved in y."""
    gates = cell.gates()[net][:count]
    poly, diffusion = cell.region("poly"), cell.region("diffusion")
    for gate in gates:
        band = box(gate.left, gate.bottom - abs(dy), gate.right, gate.top + abs(dy))
        poly = poly - db.Region(band) + db.Region(band.moved(dx, 0))
        column = gate.moved(dx, 0)
        diffusion = diffusion - db.Region(column) + db.Region(column.moved(0, dy))
    cell.replace("poly", poly)
    cell.replace("diffusion", diffusion)


def finger_widened(kit, path, net, extra):
    """The first finger on `net` drawn `extra` database units wider, at its top."""
    cell = Drawn(kit)
    gate = cell.gates()[net][0]
    cell.shapes("diffusion").insert(box(gate.left, gate.top, gate.right, gate.top + extra))
    return cell.write(path)


def fingers_resized(kit, path, net, extra):
    """Fingers on `net` drawn wider by `extra`, {finger: database units} with fingers counted
    from the left, half at the top and half at the bottom. A negative width narrows a finger."""
    cell = Drawn(kit)
    gates = cell.gates()[net]
    diffusion = cell.region("diffusion")
    for finger, width in extra.items():
        gate = gates[finger]
        diffusion = diffusion - db.Region(gate) + db.Region(gate.enlarged(0, width // 2))
    cell.replace("diffusion", diffusion)
    return cell.write(path)


def fingers_lengthened(kit, path, net, extra, count=1):
    """The first `count` fingers on `net` (all with None) drawn `extra` database units longer,
    at their right side."""
    cell = Drawn(kit)
    for gate in cell.gates()[net][:count]:
        cell.shapes("poly").insert(box(gate.right, gate.bottom, gate.right + extra, gate.top))
    return cell.write(path)


def net_dropped(kit, path, net):
    """Every gate on `net` taken off its diffusion."""
    cell = Drawn(kit)
    cell.replace("poly", cell.region("poly") - db.Region(cell.gates()[net]))
    return cell.write(path)


def dummy_dropped(kit, path, end, name="diffpair"):
    """The dummy gate at the `end` ("left" or "right") of the row of the built cell `name`
    taken off its diffusion."""
    cell = Drawn(kit, name)
    dummies = cell.gates()["B"]
    gate = dummies[0] if end == "left" else dummies[-1]
    cell.replace("poly", cell.region("poly") - db.Region(gate))
    return cell.write(path)


# HAND-DRAWN ROWS

PITCH = 500
LENGTH = 130
HEIGHT = 1000
ROW_PITCH = 2400

# Gate net of each letter of a row, by cell; a mirror's A and B gates share IN
NETS = {"diffpair": {"A": "GA", "B": "GB", "d": "B"}, "mirror": {"A": "IN", "B": "IN", "d": "B"}}

# Net of each letter of a row's strips
STRIPS = {"s": "S", "i": "IN", "o": "OUT"}

# Room a strip's metal1 pad leaves to the gates and the ends of the diffusion
STRIP_MARGIN = 40


def rows(kit, path, pattern, labels=None, holes=None, moved=None, unit=None, name="diffpair", strips=None):
    """Rows of gates stacked upwards, one string a row and one letter a gate (A on GA,
    B on GB, d a dummy on B), each gate with its own contacted metal1 pad and label,
    inside a ptap ring labelled B. `labels` gives a gate, as (row, gate), a second label
    on its pad; `holes` gives a gate a hole in its poly, as a box from the gate's lower
    left corner; `moved` moves a gate's poly by so many database units in x. With `unit`
    the layout is written in that database unit (in um) instead of the kit's. The top cell
    takes the built name of the cell `name`. For a mirror, A and B gates sit on IN and
    `strips` gives each row's strips, one letter a strip between or beside the gates
    (s on S, i on IN, o on OUT), each drawn as a labelled metal1 pad over the diffusion."""
    tech = kit.tech
    labels, holes, moved = labels or {}, holes or {}, moved or {}
    nets = NETS["mirror" if name in mirror.FLAVOURS else name]
    layout = tech.new_layout()
    top = layout.create_cell(top_name(kit, name))
    diffusion, poly = tech.layer(layout, "diffusion"), tech.layer(layout, "poly")
    for r, row in enumerate(pattern):
        y = r * ROW_PITCH
        top.shapes(diffusion).insert(box(0, y, PITCH * len(row), y + HEIGHT))
        gap = (PITCH - LENGTH) // 2
        for i, letter in enumerate(strips[r] if strips else ""):
            left = max(0, i * PITCH - gap) + STRIP_MARGIN
            right = min(PITCH * len(row), i * PITCH + gap) - STRIP_MARGIN
            pad = box(left, y + STRIP_MARGIN, right, y + HEIGHT - STRIP_MARGIN)
            top.shapes(tech.layer(layout, "metal1")).insert(pad)
            tech.label(top, "metal1", pad, STRIPS[letter])
        for i, letter in enumerate(row):
            x = i * PITCH + (PITCH - LENGTH) // 2 + moved.get((r, i), 0)
            stripe = db.Region(box(x, y - 200, x + LENGTH, y + HEIGHT + 400))
            if (r, i) in holes:
                stripe -= db.Region(holes[r, i].moved(x, y))
            top.shapes(poly).insert(stripe)
            landing = tech.poly_contact(top, x + LENGTH // 2, y + HEIGHT + 400)
            tech.label(top, "metal1", landing, nets[letter])
            if (r, i) in labels:
                tech.label(top, "metal1", landing, labels[r, i])
    width = um(kit.primitives["ptap_ring"]["tap_width"])
    sides = rings.draw(tech, top, rings.clearance(tech, top, width), width)
    tech.label(top, "metal1", sides["bottom"], "B")
    if unit:
        layout.transform(db.ICplxTrans(layout.dbu / unit))
        layout.dbu = unit
    layout.write(str(path))
    return path
