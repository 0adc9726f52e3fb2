import klayout.db as db

from shuttra import primitives
from shuttra.kit.geometry import box, um
from shuttra.primitives import diffpair, rings


def clean(kit, path, cell="diffpair"):
    layout, top = primitives.build(kit, cell)
    layout.write(str(path))
    return path


# EDITS OF THE BUILT DIFFPAIR

class Drawn:
    """A built cell (flat), with its layers by role as editable regions."""

    def __init__(self, kit, cell="diffpair"):
        self.kit = kit
        self.tech = kit.tech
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
        """The area the ring covers (its implant loop) and the box inside it."""
        implant = self.region("pimplant").merged()
        loop = next(iter(implant.each()))
        hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
        return implant, loop.bbox(), hole

    def gates(self):
        """{net: [gate boxes]} in the order the generator drew them, left to right."""
        params = self.kit.primitives["diffpair"]
        nets, _strips = diffpair.nets(params["pattern"], params["fingers"], params["dummies"])
        gates = (self.region("poly") & self.region("diffusion")) - self.region("pimplant")
        boxes = sorted((p.bbox() for p in gates.merged().each()), key=lambda b: b.left)
        found = {}
        for net, gate in zip(nets, boxes):
            found.setdefault(net, []).append(gate)
        return found

    def write(self, path):
        self.layout.write(str(path))
        return path


# Every layer of a ring, from its tap up to metal1. SKY130 has li1 ("local") and mcon
# ("local_contact") between its contacts and metal1; SG13G2 has neither.
RING = ("tap", "pimplant", "contact", "local", "local_contact", "metal1")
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


def ring_gap(kit, path, name="diffpair", roles=RING):
    """The ring cut across its top side by a slot one grid step wide, on those of `roles` the kit has."""
    cell = Drawn(kit, name)
    _implant, outer, hole = cell.ring_band()
    x = (outer.left + outer.right) // 2 // cell.step * cell.step
    slot = db.Region(box(x, hole.top, x + cell.step, outer.top))
    cut(cell, slot, roles)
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


def ring_label_away(kit, path):
    """The ring's B label moved from the ring to a metal1 island below it."""
    cell = Drawn(kit)
    _implant, outer, _hole = cell.ring_band()
    pin, text = cell.tech.pins["metal1"]
    labels = cell.shapes(text)
    for shape in list(labels.each()):
        if shape.text_string == "B":
            spot = db.Region(db.Box(shape.text_pos, shape.text_pos))
            cell.replace(pin, cell.region(pin).not_interacting(spot))
            labels.erase(shape)
    island = box(outer.left, outer.bottom - 1000, outer.left + 500, outer.bottom - 500)
    cell.shapes("metal1").insert(island)
    cell.tech.label(cell.top, "metal1", island, "B")
    return cell.write(path)


def gates_moved(kit, path, net, dx=0, dy=0, count=None):
    """The gate-area centroid of the first `count` gates on `net` (all by default) moved by
    (dx, dy) database units: in x by moving the gates, in y by drawing their diffusion
    2*dy taller at the top (dy > 0) or at the bottom (dy < 0)."""
    cell = Drawn(kit)
    gates = cell.gates()[net][:count]
    poly = cell.region("poly")
    for gate in gates:
        poly = poly - db.Region(gate) + db.Region(gate.moved(dx, 0))
        if dy > 0:
            cell.shapes("diffusion").insert(box(gate.left, gate.top, gate.right, gate.top + 2 * dy))
        elif dy < 0:
            cell.shapes("diffusion").insert(box(gate.left, gate.bottom + 2 * dy, gate.right, gate.bottom))
    cell.replace("poly", poly)
    return cell.write(path)


def dummy_dropped(kit, path, end):
    """The dummy gate at the `end` ("left" or "right") of the row taken off its diffusion."""
    cell = Drawn(kit)
    dummies = cell.gates()["B"]
    gate = dummies[0] if end == "left" else dummies[-1]
    cell.replace("poly", cell.region("poly") - db.Region(gate))
    return cell.write(path)


# HAND-DRAWN ROWS

PITCH = 500
LENGTH = 130
HEIGHT = 1000
ROW_PITCH = 2400
NETS = {"A": "GA", "B": "GB", "d": "B"}


def rows(kit, path, pattern, name="diffpair"):
    """Rows of gates stacked upwards, one string a row and one letter a gate (A on GA,
    B on GB, d a dummy on B), each gate with its own contacted metal1 pad and label,
    inside a ptap ring labelled B."""
    tech = kit.tech
    layout = tech.new_layout()
    top = layout.create_cell(name)
    diffusion, poly = tech.layer(layout, "diffusion"), tech.layer(layout, "poly")
    for r, row in enumerate(pattern):
        y = r * ROW_PITCH
        top.shapes(diffusion).insert(box(0, y, PITCH * len(row), y + HEIGHT))
        for i, letter in enumerate(row):
            x = i * PITCH + (PITCH - LENGTH) // 2
            top.shapes(poly).insert(box(x, y - 200, x + LENGTH, y + HEIGHT + 400))
            landing = tech.poly_contact(top, x + LENGTH // 2, y + HEIGHT + 400)
            tech.label(top, "metal1", landing, NETS[letter])
    width = um(kit.primitives["ptap_ring"]["tap_width"])
    sides = rings.draw(tech, top, rings.clearance(tech, top, width), width)
    tech.label(top, "metal1", sides["bottom"], "B")
    layout.write(str(path))
    return path
