import json
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from shuttra.kit.geometry import box, cut_row, um

SIGNOFF_KIT = "ihp-sg13g2"
TECHNOLOGY_NAME = "sg13g2"
DBU = 0.001

# LAYERS
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
}

ROLES = {
    "diffusion": "Activ",
    "poly": "GatPoly",
    "contact": "Cont",
    "metal1": "Metal1",
    "via1": "Via1",
    "metal2": "Metal2",
    "pimplant": "pSD",
    "nwell": "NWell",
}

# Each entry joins its two conductors through the cut between them
CONNECTIONS = [
    ("poly", "contact", "metal1"),
    ("diffusion", "contact", "metal1"),
    ("metal1", "via1", "metal2"),
]

PINS = {"metal1": ("Metal1.pin", "Metal1.text"), "metal2": ("Metal2.pin", "Metal2.text")}

# RULES
# Generic names used by the primitives, each taken from the kit deck's own rule value.
RULE_NAMES = {
    "grid": "grid",
    "diffusion.width": "Act_a",
    "diffusion.space": "Act_b",
    "poly.width": "Gat_a",
    "poly.space": "Gat_b",
    "poly.endcap": "Gat_c",
    "poly.diffusion_space": "Gat_d",
    "contact.size": "Cnt_a",
    "contact.space": "Cnt_b",
    "contact.diffusion_enclosure": "Cnt_c",
    "contact.poly_enclosure": "Cnt_d",
    "poly_contact.diffusion_space": "Cnt_e",
    "pimplant.width": "pSD_a",
    "pimplant.diffusion_enclosure": "pSD_c1",
    "pimplant.ndiffusion_space": "pSD_d",
    "metal1.width": "M1_a",
    "metal1.space": "M1_b",
    "metal1.wide_space": "M1_e",
    "metal1.contact_endcap": "M1_c1",
    "via1.size": "V1_a",
    "via1.space": "V1_b",
    "via1.metal1_endcap": "V1_c1",
    "metal2.width": "Mn_a",
    "metal2.space": "Mn_b",
    "via1.metal2_endcap": "Vn_c1",
    "latchup.tie_distance": "LU_b",
}

DEVICES = {
    "nmos": {"model": "sg13_lv_nmos", "pcell": "nmos", "min_length": 0.13, "min_width": 0.15},
}

# The IHP PCells draw no contacts on a finger under 0.3 um that is no multiple of 10 nm.
CONTACTED_FINGER = 0.30
CONTACTED_STEP = 0.01

PCELL_MARKS = ["Metal1.pin", "GatPoly.pin", "TEXT"]
PCELL_MARK_LAYERS = {"GatPoly.pin": (5, 2), "TEXT": (63, 0)}

DECK_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
PCELL_FOLDERS = ["libs.tech/klayout/python", "libs.tech/klayout/python/pycell4klayout-api/source/python"]


class Technology:
    name = TECHNOLOGY_NAME
    layers = LAYERS
    roles = ROLES
    connections = CONNECTIONS
    pins = PINS
    devices = DEVICES

    def __init__(self, path):
        self.path = Path(path)
        deck = self.path / DECK_RULES
        if not deck.is_file():
            raise FileNotFoundError(2, "missing", str(deck))
        values = json.loads(deck.read_text())["drc_rules"]
        self.rules = {name: float(values[key]) for name, key in RULE_NAMES.items()}
        self.grid = self.rules["grid"]
        self.folders = [self.path / folder for folder in PCELL_FOLDERS]
        for folder in self.folders:
            if not folder.is_dir():
                raise FileNotFoundError(2, "missing", str(folder))
        self._library = None

    # CHECKS OF SIZES

    def finger_width_problem(self, width):
        if width < CONTACTED_FINGER - 1e-9:
            steps = width / CONTACTED_STEP
            if abs(steps - round(steps)) > 1e-6:
                return (f"{width} um is under {CONTACTED_FINGER} um and no multiple of "
                        f"{int(CONTACTED_STEP * 1000)} nm, where the kit's PCell draws no contacts")
        return None

    # LAYOUT

    def new_layout(self):
        layout = db.Layout()
        layout.dbu = DBU
        layout.technology_name = TECHNOLOGY_NAME
        return layout

    def layer(self, layout, name):
        name = self.roles.get(name, name)
        number, datatype = self.layers[name] if name in self.layers else PCELL_MARK_LAYERS[name]
        return layout.layer(number, datatype)

    def library(self):
        if self._library is None:
            # Keep the PCell modules' bytecode in our build folder, out of the kit
            if sys.pycache_prefix is None:
                sys.pycache_prefix = str(Path(__file__).resolve().parents[2] / "build" / "pycache")
            for folder in reversed(self.folders):
                if str(folder) not in sys.path:
                    sys.path.insert(0, str(folder))

            # The kit's PCell library writes its preprocessed modules under fixed names in the
            # temporary folder and deletes them, so two builds at once collide. Give it a folder
            # of its own.
            shared = tempfile.tempdir
            with tempfile.TemporaryDirectory(prefix="sg13g2-pcells-") as private:
                tempfile.tempdir = private
                try:
                    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
                finally:
                    tempfile.tempdir = shared
            self._library = db.Library.library_by_name("SG13_dev")
            if self._library is None:
                raise RuntimeError(f"{self.folders[0]}: library SG13_dev did not load")
        return self._library

    def device_row(self, cell, kind, finger_width, length, fingers):
        """Draws one diffusion of `fingers` gates with its source and drain strips.

        Returns the gate spans and strip spans in database units, left to right,
        and the diffusion's box.
        """
        layout = cell.layout()
        self.library()
        device = self.devices[kind]
        params = {
            "model": device["model"],
            "w": f"{round(finger_width * fingers, 6)}u",
            "l": f"{length}u",
            "ng": str(fingers),
        }
        variant = layout.create_cell(device["pcell"], "SG13_dev", params)
        holder = layout.create_cell(f"{cell.name}_row")
        holder.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        holder.flatten(True)
        for mark in PCELL_MARKS:
            holder.shapes(self.layer(layout, mark)).clear()

        poly = db.Region(holder.shapes(self.layer(layout, "poly")))
        diffusion = db.Region(holder.shapes(self.layer(layout, "diffusion"))).merged()
        strips = db.Region(holder.shapes(self.layer(layout, "metal1"))).merged()
        cell.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
        cell.flatten(True)

        gates = sorted((gate.bbox().left, gate.bbox().right) for gate in (poly & diffusion).each())
        strip_spans = sorted((strip.bbox().left, strip.bbox().right) for strip in strips.each())
        if len(gates) != fingers or len(strip_spans) != fingers + 1:
            raise RuntimeError(f"PCell {device['pcell']} {params} drew {len(gates)} gates and "
                               f"{len(strip_spans)} contacted strips")
        return Row(gates, strip_spans, diffusion.bbox())

    def stack(self, cell, x, y, cut, layers):
        """A square cut centred at (x, y) and a square of each (layer, enclosure) around it."""
        half = um(self.rules[f"{cut}.size"]) // 2
        squares = {}
        for layer, enclosure in [(cut, 0)] + layers:
            reach = half + um(enclosure)
            squares[layer] = box(x - reach, y - reach, x + reach, y + reach)
            cell.shapes(self.layer(cell.layout(), layer)).insert(squares[layer])
        return squares

    def poly_contact(self, cell, x, y):
        """Poly pad with one contact; returns its metal1 landing."""
        r = self.rules
        layers = [("poly", r["contact.poly_enclosure"]), ("metal1", r["metal1.contact_endcap"])]
        return self.stack(cell, x, y, "contact", layers)["metal1"]

    def via1(self, cell, x, y):
        r = self.rules
        self.stack(cell, x, y, "via1", [("metal1", r["via1.metal1_endcap"]), ("metal2", r["via1.metal2_endcap"])])

    def tap(self, cell, region, cut_areas):
        """P+ tap diffusion over `region`, strapped in metal1, with cuts packed in each of `cut_areas`."""
        layout = cell.layout()
        r = self.rules
        cell.shapes(self.layer(layout, "diffusion")).insert(region)
        cell.shapes(self.layer(layout, "pimplant")).insert(region.sized(um(r["pimplant.diffusion_enclosure"])))
        cell.shapes(self.layer(layout, "metal1")).insert(region)
        cuts = self.layer(layout, "contact")
        for area in cut_areas:
            for cut in cut_row(area, um(r["contact.size"]), um(r["contact.space"])):
                cell.shapes(cuts).insert(cut)

    def label(self, cell, metal, shape, text):
        layout = cell.layout()
        pin, note = self.pins[metal]
        cell.shapes(self.layer(layout, pin)).insert(shape)
        centre = shape.center()
        cell.shapes(self.layer(layout, note)).insert(db.Text(text, db.Trans(centre.x, centre.y)))


class Row:
    def __init__(self, gates, strips, diffusion):
        self.gates = gates
        self.strips = strips
        self.diffusion = diffusion

