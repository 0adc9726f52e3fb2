from functools import cached_property
from pathlib import Path

import klayout.db as db


class InputError(Exception):
    pass


def read(tech, path, name):
    """The cell `name` of the GDS at `path`, flattened; refuses a missing or garbled file or a
    missing cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].split(" in Layout.read")[0]
        raise InputError(f"{path}: not a readable GDS ({reason})") from None
    top = layout.cell(name)
    if top is None:
        found = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise InputError(f"{path}: no cell named {name} (top cells: {found})")

    # Flatten our copy of the file. The net builder keeps no circuit under the name of
    # a top cell that only places other cells.
    top.flatten(True)
    return View(tech, layout, top)


def coherent(region):
    """`region` merged, where pieces touching only at a corner point stay apart."""
    region.min_coherence = True
    return region.merged()


class View:
    """A cell's shapes, flattened and merged per layer role."""

    def __init__(self, tech, layout, top):
        self.tech = tech
        self.layout = layout
        self.top = top
        self.name = top.name
        self._regions = {}

    def region(self, role):
        if role not in self._regions:
            layer = self.tech.layer(self.layout, role)
            self._regions[role] = coherent(db.Region(self.top.begin_shapes_rec(layer)))
        return self._regions[role]

    @cached_property
    def gates(self):
        """Device gates: poly over diffusion outside the p implant (a tap's diffusion is under it)."""
        return coherent((self.region("poly") & self.region("diffusion")) - self.region("pimplant"))

    @cached_property
    def nets(self):
        return Nets(self)

    def um(self, value):
        return value * self.layout.dbu

    def where(self, box):
        """A box in um, for messages."""
        b = box.to_dtype(self.layout.dbu)
        return f"({b.left:.3f}, {b.bottom:.3f})..({b.right:.3f}, {b.top:.3f}) um"

    def point(self, point):
        """A point in um, for messages."""
        p = point.to_dtype(self.layout.dbu)
        return f"({p.x:.3f}, {p.y:.3f})"


class Nets:
    """Nets through the kit's connections and label texts.

    Diffusion and taps join nothing: a row's diffusion would short its sources and
    drains, and a tap's would join the ring to every device bulk.
    """

    KEPT = ("gate", "poly", "metal1", "metal2")

    def __init__(self, view):
        tech, layout = view.tech, view.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, view.top, []))
        layers = {}

        def polygons(role):
            if role not in layers:
                layers[role] = l2n.make_polygon_layer(tech.layer(layout, role), role)
                l2n.connect(layers[role])
            return layers[role]

        for lower, cut, upper in tech.connections:
            if lower in ("diffusion", "tap"):
                continue
            l2n.connect(polygons(lower), polygons(cut))
            l2n.connect(polygons(cut), polygons(upper))

        diffusion = l2n.make_polygon_layer(tech.layer(layout, "diffusion"), "diffusion")
        pimplant = l2n.make_polygon_layer(tech.layer(layout, "pimplant"), "pimplant")
        gate = (polygons("poly") & diffusion) - pimplant
        l2n.register(gate, "gate")
        layers["gate"] = gate
        l2n.connect(gate)
        l2n.connect(gate, polygons("poly"))

        texts = []
        for metal, (_pin, note) in tech.pins.items():
            text = l2n.make_text_layer(tech.layer(layout, note), note)
            l2n.connect(polygons(metal), text)
            texts.append(text)

        l2n.extract_netlist()
        circuit = l2n.netlist().circuit_by_name(view.name)
        self.nets = []
        for net in circuit.each_net():
            labels = {t.string for text in texts for t in l2n.shapes_of_net(net, text, True).each()}
            shapes = {role: l2n.shapes_of_net(net, layers[role], True) for role in self.KEPT if role in layers}
            self.nets.append((labels, shapes))

    def labels(self, role, region):
        """The labels of every net with a shape on `role` touching `region`."""
        found = set()
        for labels, shapes in self.nets:
            if role in shapes and not shapes[role].interacting(region).is_empty():
                found |= labels
        return found
