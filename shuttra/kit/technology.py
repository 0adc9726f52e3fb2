import klayout.db as db

from shuttra.kit.geometry import box, snap_up, um


class Row:
    """A drawn row of gates: gate and contacted strip spans in x, left to right, and its diffusion."""

    def __init__(self, gates, strips, diffusion):
        self.gates = gates
        self.strips = strips
        self.diffusion = diffusion


class TechnologyBase:
    """What both kits draw the same way. Each kit sets the class attributes and rules."""

    layers = {}
    roles = {}
    marks = {}

    def probe(self, instance, kind, quantity):
        """The @ name of an operating-point quantity of one device line in a deck."""
        return self.probes[kind].format(instance, self.quantities[quantity])

    def new_layout(self):
        layout = db.Layout()
        layout.dbu = self.dbu
        layout.technology_name = self.name
        return layout

    def layer(self, layout, name):
        name = self.roles.get(name, name)
        number, datatype = self.layers[name] if name in self.layers else self.marks[name]
        return layout.layer(number, datatype)

    def stack(self, cell, x, y, cut, layers):
        """A square cut centred at (x, y) and a square of each (layer, enclosure) around it."""
        half = um(self.rules[f"{cut}.size"]) // 2
        squares = {}
        for layer, enclosure in [(cut, 0)] + layers:
            reach = half + um(enclosure)
            squares[layer] = box(x - reach, y - reach, x + reach, y + reach)
            cell.shapes(self.layer(cell.layout(), layer)).insert(squares[layer])
        return squares

    def via1(self, cell, x, y):
        r = self.rules
        self.stack(cell, x, y, "via1", [("metal1", r["via1.metal1_endcap"]), ("metal2", r["via1.metal2_endcap"])])

    def label(self, cell, metal, shape, text):
        layout = cell.layout()
        pin, note = self.pins[metal]
        cell.shapes(self.layer(layout, pin)).insert(shape)
        centre = shape.center()
        cell.shapes(self.layer(layout, note)).insert(db.Text(text, db.Trans(centre.x, centre.y)))

    def well(self, cell, inner, enclosure):
        """An n-well round `inner` by `enclosure`, grown to the kit's least width."""
        least = um(self.rules["nwell.width"])
        dx = max(enclosure, snap_up((least - inner.width()) / 2))
        dy = max(enclosure, snap_up((least - inner.height()) / 2))
        well = inner.enlarged(dx, dy)
        cell.shapes(self.layer(cell.layout(), "nwell")).insert(well)
        return well

    def finish(self, cell):
        pass
