import importlib.util
import json
import math
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from shuttra.kit.geometry import box, cut_row, snap_up, um
from shuttra.kit.technology import Row, TechnologyBase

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
    "tap": "Activ",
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
    ("tap", "contact", "metal1"),
    ("metal1", "via1", "metal2"),
]

PINS = {"metal1": ("Metal1.pin", "Metal1.text"), "metal2": ("Metal2.pin", "Metal2.text")}

# Routing layers by role, as the kit's technology LEF names them
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2"}

# RULES
# Generic names used by the primitives, each taken from the kit deck's own rule value.
RULE_NAMES = {
    "grid": "grid",
    "diffusion.width": "Act_a",
    "diffusion.space": "Act_b",
    "diffusion.enclosed_area": "Act_e",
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
    "pimplant.space": "pSD_b",
    "pimplant.enclosed_area": "pSD_l",
    "pimplant.diffusion_enclosure": "pSD_c1",
    "pimplant.ndiffusion_space": "pSD_d",
    "pimplant.ngate_space": "pSD_j",
    "nwell.width": "NW_a",
    "nwell.ntap_enclosure": "NW_e",
    "nwell.ptap_space": "NW_f",
    "metal1.width": "M1_a",
    "metal1.area": "M1_d",
    "metal1.space": "M1_b",
    "metal1.wide_space": "M1_e",
    "metal1.wide_width": "M1_e_w",
    "metal1.wider_space": "M1_f",
    "metal1.wider_width": "M1_f_w",
    "metal1.contact_endcap": "M1_c1",
    "via1.size": "V1_a",
    "via1.space": "V1_b",
    "via1.metal1_endcap": "V1_c1",
    "metal2.width": "Mn_a",
    "metal2.space": "Mn_b",
    "via1.metal2_endcap": "Vn_c1",
    "latchup.ptap_distance": "LU_b",
    "latchup.ntap_distance": "LU_a",
    "contact.array_space": "Cnt_b1",
    "contact.array_count": "Cnt_b1_nr",
}

DEVICES = {
    "nmos": {"model": "sg13_lv_nmos", "pcell": "nmos", "min_length": 0.13, "min_width": 0.15},
    "pmos": {"model": "sg13_lv_pmos", "pcell": "pmos", "min_length": 0.13, "min_width": 0.15},
}
FINGERS_PARAMETER = "ng"

# Schematic sizes carry their unit. The rppd body terminal sits on the substrate.
SIZE_UNIT = "u"
RESISTOR = {"model": "rppd", "min_width": 0.5, "min_length": 0.5, "extra": "b=0 m=1",
            "sheet_corners": {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}}

# The IHP PCells draw no contacts on a finger under 0.3 um that is no multiple of 10 nm.
CONTACTED_FINGER = 0.30
CONTACTED_STEP = 0.01

PCELL_MARKS = ["Metal1.pin", "GatPoly.pin", "TEXT"]
PCELL_MARK_LAYERS = {"GatPoly.pin": (5, 2), "TEXT": (63, 0)}

DECK_RULES = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
PCELL_FOLDERS = ["libs.tech/klayout/python", "libs.tech/klayout/python/pycell4klayout-api/source/python"]


class Technology(TechnologyBase):
    name = TECHNOLOGY_NAME
    layers = LAYERS
    roles = ROLES
    marks = PCELL_MARK_LAYERS
    connections = CONNECTIONS
    pins = PINS
    lef_layers = LEF_LAYERS
    devices = DEVICES
    fingers_parameter = FINGERS_PARAMETER
    size_unit = SIZE_UNIT
    resistor = RESISTOR
    dbu = DBU

    # Operating-point names of a device line's inner model, for @ probes in a deck
    probes = {"nmos": "@n.{}.nsg13_lv_nmos[{}]", "pmos": "@n.{}.nsg13_lv_pmos[{}]"}
    quantities = {"vdsat": "vdss", "gm": "gm", "current": "ids", "vth": "vth"}

    # Hand figures. uo and toxo of sg13_lv_nmos, our slope factor, the threshold matching of the
    # kit's mismatch section (delvto_mm over the root of the drawn area) and rppd's sheet, width and
    # length matching (smm_rsh in %, smm_w and smm_l in um).
    hand = {"mobility": 0.045582, "oxide": 2.2404e-9, "slope": 1.3,
            "threshold_matching": {"nmos": 3.9, "pmos": 2.2},
            "resistor_matching": {"sheet": 1.5, "width": 0.01, "length": 0.01, "width_offset": 0.006}}

    def threshold_sigma_mv(self, kind, width, length):
        return self.hand["threshold_matching"][kind] / math.sqrt(width * length)

    def resistor_sigma_percent(self, width, length):
        """rppd's sheet, width and length terms in quadrature."""
        matching = self.hand["resistor_matching"]
        sheet = matching["sheet"] / math.sqrt(width * length)
        across = 100 * matching["width"] / math.sqrt(length) / (width + matching["width_offset"])
        along = 100 * matching["length"] / math.sqrt(width) / length
        return math.sqrt(sheet ** 2 + across ** 2 + along ** 2)

    @staticmethod
    def junctions(width, fingers):
        """None: the kit's model works out drain and source areas from ng when they are left out."""
        return []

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

    # SIZES OF THE DRAWN STACKS

    def gate_contact_reach(self):
        """Least distance from a row's diffusion edge to the centre of a gate contact beyond it."""
        r = self.rules
        half_landing = um(r["contact.size"]) // 2 + um(r["metal1.contact_endcap"])
        half_pad = um(r["contact.size"]) // 2 + um(r["contact.poly_enclosure"])
        reach = max(
            um(r["metal1.space"]) + half_landing,
            um(r["poly_contact.diffusion_space"]) + um(r["contact.size"]) // 2,
            um(r["poly.diffusion_space"]) + half_pad,
        )
        return snap_up(reach)

    def keep_out(self, kind, wide):
        """How far a tap of `kind` keeps from each layer of what it encloses; `wide` when the
        kit's wide-metal spacing holds between their metal1."""
        r = self.rules
        if kind == "p":
            diffusion = max(r["diffusion.space"], r["pimplant.ndiffusion_space"] + r["pimplant.diffusion_enclosure"])
            gate = r["pimplant.ngate_space"] + r["pimplant.diffusion_enclosure"]
            gaps = [("diffusion", diffusion), ("gate", gate), ("nwell", r["nwell.ptap_space"])]
        else:
            gaps = [("diffusion", r["diffusion.space"]), ("pimplant", r["pimplant.ndiffusion_space"])]
        return gaps + [
            ("metal1", r["metal1.wide_space"] if wide else r["metal1.space"]),
            ("poly", r["poly.diffusion_space"]),
        ]

    def tap_loop_rules(self, width, kind="p"):
        """The rules across the hole of a tap loop of `kind` whose strap is `width` wide, one
        entry for each layer drawn round the hole: its role, how far it reaches into the hole
        past the tap's inner edge, its space rule and its least enclosed area rule, each rule
        as (name, value) or None. The n-well of an n+ loop covers its hole, so it has none."""
        r = self.rules

        # The wide-metal spaces also ask for a parallel run, which we take as given
        metal = ("M1.b", r["metal1.space"])
        if width > um(r["metal1.wider_width"]):
            metal = ("M1.f", r["metal1.wider_space"])
        elif width > um(r["metal1.wide_width"]):
            metal = ("M1.e", r["metal1.wide_space"])
        rules = [("tap", 0, ("Act.b", r["diffusion.space"]), ("Act.e", r["diffusion.enclosed_area"]))]
        if kind == "p":
            rules.append(("pimplant", um(r["pimplant.diffusion_enclosure"]), ("pSD.b", r["pimplant.space"]),
                          ("pSD.l", r["pimplant.enclosed_area"])))
        return rules + [
            ("contact", -um(r["contact.diffusion_enclosure"]), ("Cnt.b", r["contact.space"]), None),
            ("metal1", 0, metal, None),
        ]

    # LAYOUT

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

                    # The preprocessed modules leave their bytecode under the prefix in a copy of
                    # the private folder's path, new on every run and never read again, so we
                    # remove it and the folders it leaves empty. Bytecode stays on for the import
                    # itself, since the kit's own modules read their cache on every run.
                    prefix = Path(sys.pycache_prefix)
                    copy = Path(importlib.util.cache_from_source(str(Path(private) / "module.py"))).parent
                    shutil.rmtree(copy, ignore_errors=True)
                    for folder in copy.parents:
                        if folder == prefix or not folder.is_relative_to(prefix):
                            break
                        try:
                            folder.rmdir()
                        except OSError:
                            break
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

        poly = db.Region(holder.shapes(self.layer(layout, "poly"))).merged()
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

    def poly_contact(self, cell, x, y):
        """Poly pad with one contact; returns its metal1 landing."""
        r = self.rules
        layers = [("poly", r["contact.poly_enclosure"]), ("metal1", r["metal1.contact_endcap"])]
        return self.stack(cell, x, y, "contact", layers)["metal1"]

    def tap(self, cell, region, cut_areas, kind="p"):
        """A p+ tap, or an n+ tap in its n-well, over `region`, strapped in metal1, with cuts
        packed in each of `cut_areas`."""
        layout = cell.layout()
        r = self.rules
        cell.shapes(self.layer(layout, "tap")).insert(region)
        if kind == "p":
            cell.shapes(self.layer(layout, "pimplant")).insert(region.sized(um(r["pimplant.diffusion_enclosure"])))
        else:
            for polygon in region.each():
                self.well(cell, polygon.bbox(), um(r["nwell.ntap_enclosure"]))
        cell.shapes(self.layer(layout, "metal1")).insert(region)
        cuts = self.layer(layout, "contact")
        for area in cut_areas:
            for cut in self.contact_array(area):
                cell.shapes(cuts).insert(cut)

    def contact_array(self, area):
        """Contacts packed in `area`, spaced wider where the array would pass the kit's
        count in both directions."""
        r = self.rules
        size, count = um(r["contact.size"]), r["contact.array_count"]
        cuts = cut_row(area, size, um(r["contact.space"]))
        columns = len({cut.left for cut in cuts})
        rows = len({cut.bottom for cut in cuts})
        if columns > count and rows > count:
            cuts = cut_row(area, size, um(r["contact.array_space"]))
        return cuts
