from functools import cached_property
from pathlib import Path

import klayout.db as db


class InputError(Exception):
    pass


def read(tech, path, name):
    """A flat copy of the cell `name`, wherever it sits in the GDS at `path`; refuses a
    missing or garbled file or a missing cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].split(" in Layout.read")[0]
        raise InputError(f"{path}: not a readable GDS ({reason})") from None
    source = layout.cell(name)
    if source is None:
        found = ", ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise InputError(f"{path}: no cell named {name} (top cells: {found})")

    # Copy the cell into a layout of its own before flattening it, so that cells placed
    # beside it in a bigger layout stay out of its checks
    copy = db.Layout()
    copy.dbu = layout.dbu
    top = copy.create_cell(name)
    top.copy_tree(source)
    top.flatten(True)
    return View(tech, copy, top)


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
    def devices(self):
        """Device diffusion: diffusion less the p taps, which lie under the p implant outside
        the n-well (a p device's diffusion is under it too, inside the n-well)."""
        return coherent(self.region("diffusion") - (self.region("pimplant") - self.region("nwell")))

    @cached_property
    def gates(self):
        """Device gates: poly over device diffusion."""
        return coherent(self.region("poly") & self.devices)

    @cached_property
    def strips(self):
        """The source and drain areas of the devices, each between gates or a gate and an end."""
        return coherent(self.devices - self.region("poly"))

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

    Pieces of one layer join where they overlap or share an edge, and two layers join
    where a piece of one shares area with a piece of the other. Pieces that touch only at
    a corner point stay apart, which klayout's LayoutToNetlist would join. Diffusion and
    taps join nothing: a row's diffusion would short its sources and drains, and a tap's
    would join the ring to every device bulk.
    """

    def __init__(self, view):
        tech = view.tech
        joints = [("gate", "poly")]
        for lower, cut, upper in tech.connections:
            if lower not in ("diffusion", "tap"):
                joints += [(lower, cut), (cut, upper)]
        self.pieces = {"gate": list(view.gates.each())}
        for role in {role for joint in joints for role in joint} - {"gate"}:
            self.pieces[role] = list(view.region(role).each())

        # NUMBER THE NETS
        parent = {(role, i): (role, i) for role, pieces in self.pieces.items() for i in range(len(pieces))}

        def root(piece):
            while parent[piece] != piece:
                parent[piece] = parent[parent[piece]]
                piece = parent[piece]
            return piece

        for first, second in joints:
            for i, j in overlaps(self.pieces[first], self.pieces[second]):
                parent[root((first, i))] = root((second, j))
        self.net = {piece: root(piece) for piece in parent}

        # LABELS
        self.names = {}
        for metal, (_pin, note) in tech.pins.items():
            texts = db.Texts(view.top.begin_shapes_rec(tech.layer(view.layout, note)))
            for text in texts.each():
                spot = db.Point(text.x, text.y)
                for i, polygon in enumerate(self.pieces.get(metal, [])):
                    if polygon.bbox().contains(spot) and polygon.inside(spot):
                        self.names.setdefault(self.net[metal, i], set()).add(text.string)

    def labels(self, role, region):
        """The labels of every net with a piece on `role` sharing area with `region`."""
        found = set()
        for i, _j in overlaps(self.pieces[role], list(region.each())):
            found |= self.names.get(self.net[role, i], set())
        return found


def overlaps(first, second):
    """The pairs (i, j) where polygon i of `first` and polygon j of `second` share area."""
    others = db.Region(second)
    others.merged_semantics = False
    index = {polygon: j for j, polygon in enumerate(second)}
    for i, polygon in enumerate(first):
        for hit in others.overlapping(db.Region(polygon)).each():
            yield i, index[hit]
