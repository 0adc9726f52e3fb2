import math
from pathlib import Path

import klayout.db as db

from shuttra.kit.geometry import box, cut_row, snap_up, um
from shuttra.kit.technology import Row, TechnologyBase

SIGNOFF_KIT = "sky130"
TECHNOLOGY_NAME = "sky130"
DBU = 0.001

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.pin": (69, 16),
    "met2.label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

ROLES = {
    "diffusion": "diff",
    "tap": "tap",
    "poly": "poly",
    "contact": "licon1",
    "local": "li1",
    "local_contact": "mcon",
    "metal1": "met1",
    "via1": "via",
    "metal2": "met2",
    "pimplant": "psdm",
    "nimplant": "nsdm",
    "nwell": "nwell",
    "poly_implant": "npc",
}

# Each entry joins its two conductors through the cut between them
CONNECTIONS = [
    ("poly", "contact", "local"),
    ("diffusion", "contact", "local"),
    ("tap", "contact", "local"),
    ("local", "local_contact", "metal1"),
    ("metal1", "via1", "metal2"),
]

PINS = {"metal1": ("met1.pin", "met1.label"), "metal2": ("met2.pin", "met2.label")}

# Routing layers by role, as the kit's technology LEF names them
LEF_LAYERS = {"local": "li1", "metal1": "met1", "metal2": "met2"}

# RULES
# The kit's periphery rules under their own names, in um. tests/test_sky130_rules.py
# holds each value to the kit's KLayout deck or Magic technology where either states it.
KIT_RULES = {
    "grid": 0.005,
    "difftap.1": 0.15,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "nwell.1": 0.84,
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "licon.1": 0.17,
    "licon.2": 0.17,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.1,
    "npc.2": 0.27,
    "nsd.5a": 0.125,
    "nsdm.1": 0.38,
    "psd.5a": 0.125,
    "psdm.1": 0.38,
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.2": 0.19,
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.3b": 0.28,
    "m1.4": 0.03,
    "m1.5": 0.06,
    "m1.6": 0.083,
    "m1.7": 0.14,
    "LU.2": 15.0,
    "LU.3": 15.0,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.5a": 0.085,
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.5": 0.085,
}

# Generic names read by the primitives and checks. A contact here is the whole stack from
# diffusion or poly up to met1: licon1 and mcon of one size (0.17 um, which ct.1 also
# asks of mcon) at one place and one pitch, li1 and met1 over them.
RULE_NAMES = {
    "grid": "grid",
    "diffusion.width": "difftap.1",
    "diffusion.space": "difftap.3",
    "contact.size": "licon.1",
    "contact.diffusion_enclosure": "licon.7",
    "metal1.space": "m1.2",
    "metal1.area": "m1.6",
    "metal2.space": "m2.2",
    "via1.size": "via.1a",
    "via1.metal1_endcap": "via.5a",
    "via1.metal2_endcap": "m2.5",
    "nwell.width": "nwell.1",
    "latchup.ptap_distance": "LU.2",
    "latchup.ntap_distance": "LU.3",
}

# The kit's m1.3b spacing holds beside metal1 wider than this, in um
WIDE_METAL1 = 3.0

# The least widths come from the kit's model bins (wmin of sky130_fd_pr__nfet_01v8 and pfet_01v8)
DEVICES = {
    "nmos": {"model": "sky130_fd_pr__nfet_01v8", "min_length": 0.15, "min_width": 0.36},
    "pmos": {"model": "sky130_fd_pr__pfet_01v8", "min_length": 0.15, "min_width": 0.42},
}
FINGERS_PARAMETER = "nf"

# The kit's models run under `.option scale=1.0u`, so schematic sizes are bare microns.
# res_xhigh_po comes drawn at these widths alone.
SIZE_UNIT = ""
DIFFUSION_LENGTH = 0.29
RESISTOR = {"model": "sky130_fd_pr__res_xhigh_po", "min_width": 0.35, "min_length": 0.5,
            "widths": (0.35, 0.69, 1.41, 2.85, 5.73), "extra": "mult=1 m=1",
            "sheet_corners": {"typ": 2000.0, "high": 2300.0, "low": 1700.0}}

TECHNOLOGY_FILE = "libs.tech/magic/sky130A.tech"


class Technology(TechnologyBase):
    name = TECHNOLOGY_NAME
    layers = LAYERS
    roles = ROLES
    connections = CONNECTIONS
    pins = PINS
    lef_layers = LEF_LAYERS
    devices = DEVICES
    fingers_parameter = FINGERS_PARAMETER
    size_unit = SIZE_UNIT
    resistor = RESISTOR
    dbu = DBU

    # Operating-point names of a device line's inner model, for @ probes in a deck
    probes = {"nmos": "@m.{}.msky130_fd_pr__nfet_01v8[{}]", "pmos": "@m.{}.msky130_fd_pr__pfet_01v8[{}]"}
    quantities = {"vdsat": "vdsat", "gm": "gm", "current": "id", "vth": "vth"}

    # Hand figures. The pair's bin of nfet_01v8 gives u0 and toxe, the slope factor is ours, and the
    # matching figures are the kit's sw_mm_vth0 and res_xhigh_po body terms.
    hand = {"mobility": 0.0318614, "oxide": 4.148e-9, "slope": 1.3,
            "threshold_matching": {"nmos": 3.356, "pmos": 5.856}, "resistor_matching": 4.64}

    def threshold_sigma_mv(self, kind, width, length):
        """The kit's threshold sigma for a device of this total width. The nfet_01v8 model scales its
        mismatch term by a geometry factor, and the pfet_01v8 model does not."""
        geometry = 1.0
        if kind == "nmos":
            geometry = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return self.hand["threshold_matching"][kind] * geometry / math.sqrt(width * length)

    def resistor_sigma_percent(self, width, length):
        """res_xhigh_po's body term."""
        return self.hand["resistor_matching"] / math.sqrt(width * length)

    @staticmethod
    def junctions(width, fingers):
        """Drain and source areas and perimeters for a schematic, by the kit's xschem symbols."""
        finger = width / fingers
        drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
        figures = {"ad": drains * finger * DIFFUSION_LENGTH, "as": sources * finger * DIFFUSION_LENGTH,
                   "pd": 2 * drains * (finger + DIFFUSION_LENGTH), "ps": 2 * sources * (finger + DIFFUSION_LENGTH)}
        return [f"{name}={round(value, 6):g}" for name, value in figures.items()]

    def __init__(self, path):
        self.path = Path(path)
        technology = self.path / TECHNOLOGY_FILE
        if not technology.is_file():
            raise FileNotFoundError(2, "missing", str(technology))
        self.kit_rules = dict(KIT_RULES)
        self.rules = {name: self.kit_rules[key] for name, key in RULE_NAMES.items()}
        self.rules["contact.space"] = max(self.kit_rules["licon.2"], self.kit_rules["ct.2"])
        self.rules["metal1.wide_width"] = WIDE_METAL1
        self.grid = self.rules["grid"]

    def finger_width_problem(self, width):
        k = self.kit_rules
        local, metal = self.strip_widths()
        for layer, strip, rule in (("li1", local, "li.6"), ("met1", metal, "m1.6")):
            if width * strip / 1000 < k[rule] - 1e-9:
                return f"{width} um leaves a strip's {layer} under the kit's least area {rule} of {k[rule]} um2"
        return None

    # SIZES OF THE DRAWN STACKS

    def half(self, name):
        return um(self.kit_rules[name]) // 2

    def strip_widths(self):
        """li1 and met1 widths of a contacted strip, one contact wide."""
        k = self.kit_rules
        return um(k["li.1"]), um(k["licon.1"]) + 2 * um(k["m1.4"])

    def gate_pad(self):
        """Half width and half height of the poly, li1 and met1 over a gate contact."""
        k = self.kit_rules
        half = self.half("licon.1")
        metal = half + um(k["m1.4"])

        # A lone gate contact's met1 must meet the least area by itself, so it grows in y
        area = snap_up(k["m1.6"] * 1e6 / (2 * metal) / 2)
        return {
            "poly": (half + um(k["licon.8"]), half + um(k["licon.8a"])),
            "local": (half, half + um(k["li.5"])),
            "metal1": (metal, max(half + um(k["m1.5"]), area)),
        }

    def pitch(self, length):
        """Gate pitch of a row: a contacted strip between gates, room for a gate contact
        of its own on every gate and for a via1 landing on every strip."""
        k = self.kit_rules
        poly_half, _ = self.gate_pad()["poly"]
        local, metal = self.strip_widths()
        landing = um(k["via.1a"]) + 2 * um(k["via.5a"])
        need = max(
            um(length) + 2 * um(k["licon.11"]) + um(k["licon.1"]),
            2 * poly_half + um(k["poly.2"]),
            local + um(k["li.3"]),
            (landing + metal) // 2 + um(k["m1.2"]),
        )
        return um(length) + 2 * snap_up((need - um(length)) / 2)

    def gate_contact_reach(self):
        k = self.kit_rules
        pads = self.gate_pad()
        reach = max(
            pads["metal1"][1] + um(k["m1.2"]),
            pads["local"][1] + um(k["li.3"]),
            pads["poly"][1] + um(k["poly.4"]),
            self.half("licon.1") + um(k["licon.14"]),
            self.half("licon.1") + um(k["licon.15"]) + um(k["licon.13"]) - self.strip_inset(),
        )
        return snap_up(reach)

    def strip_inset(self):
        """Contacts keep this far from the ends of a strip, so li1 and met1 end at the diffusion edge."""
        k = self.kit_rules
        return um(max(k["li.5"], k["licon.5c"], k["m1.5"]))

    def keep_out(self, kind, wide):
        """How far a tap of `kind` keeps from each layer of what it encloses; `wide` when the
        kit's wide-metal spacing holds between their metal1."""
        k = self.kit_rules
        gaps = [
            ("diffusion", k["difftap.3"]),
            ("poly", k["poly.4"]),
            ("local", k["li.3"]),
            ("metal1", k["m1.3b"] if wide else k["m1.2"]),
        ]
        if kind == "p":
            return gaps + [("nimplant", k["psd.5a"]), ("nwell", k["difftap.11"])]
        return gaps + [("pimplant", k["nsd.5a"])]

    def tap_loop_rules(self, width, kind="p"):
        """The rules across the hole of a tap loop of `kind` whose strap is `width` wide, one
        entry for each layer drawn round the hole: its role, how far it reaches into the hole
        past the tap's inner edge, its space rule and its least enclosed area rule, each rule
        as (name, value) or None. The n-well of an n+ loop covers its hole, so it has none."""
        k = self.kit_rules
        cut_reach = -um(k["licon.7"])
        metal = ("m1.3b", k["m1.3b"]) if width > um(WIDE_METAL1) else ("m1.2", k["m1.2"])
        if kind == "p":
            implant = ("pimplant", um(k["psd.5a"]), ("psdm.1", k["psdm.1"]), None)
        else:
            implant = ("nimplant", um(k["nsd.5a"]), ("nsdm.1", k["nsdm.1"]), None)
        return [
            ("tap", 0, ("difftap.3", k["difftap.3"]), None),
            implant,
            ("contact", cut_reach, ("licon.2", k["licon.2"]), None),
            ("local", 0, ("li.3", k["li.3"]), None),
            ("local_contact", cut_reach, ("ct.2", k["ct.2"]), None),
            ("metal1", 0, metal, ("m1.7", k["m1.7"])),
        ]

    # LAYOUT

    def contact(self, cell, area):
        """licon1 and mcon packed in `area` at one pitch; the li1 and met1 over them are the caller's."""
        layout = cell.layout()
        size, space = um(self.rules["contact.size"]), um(self.rules["contact.space"])
        for cut in cut_row(area, size, space):
            cell.shapes(self.layer(layout, "contact")).insert(cut)
            cell.shapes(self.layer(layout, "local_contact")).insert(cut)

    def device_row(self, cell, kind, finger_width, length, fingers):
        layout = cell.layout()
        k = self.kit_rules
        pitch = self.pitch(length)
        width, gate = um(finger_width), um(length)
        half_contact = self.half("licon.1")
        local, metal = self.strip_widths()

        # DIFFUSION AND GATES
        end = max(half_contact + um(k["licon.5c"]), um(k["poly.7"]) - (pitch - gate) // 2)
        centres = [i * pitch for i in range(fingers + 1)]
        diffusion = box(centres[0] - end, 0, centres[-1] + end, width)
        cell.shapes(self.layer(layout, "diffusion")).insert(diffusion)
        gates = []
        endcap = um(k["poly.8"])
        for x in centres[:-1]:
            left = x + (pitch - gate) // 2
            gates.append((left, left + gate))
            cell.shapes(self.layer(layout, "poly")).insert(box(left, -endcap, left + gate, width + endcap))

        # STRIPS
        inset = self.strip_inset()
        strips = []
        for x in centres:
            self.contact(cell, box(x - half_contact, inset, x + half_contact, width - inset))
            cell.shapes(self.layer(layout, "local")).insert(box(x - local // 2, 0, x + local // 2, width))
            cell.shapes(self.layer(layout, "metal1")).insert(box(x - metal // 2, 0, x + metal // 2, width))
            strips.append((x - metal // 2, x + metal // 2))

        # IMPLANT AND WELL
        implant = "nimplant" if kind == "nmos" else "pimplant"
        enclosure = um(k["nsd.5a"] if kind == "nmos" else k["psd.5a"])
        cell.shapes(self.layer(layout, implant)).insert(diffusion.enlarged(enclosure, enclosure))
        if kind == "pmos":
            self.well(cell, diffusion, um(k["difftap.8"]))
        return Row(gates, strips, diffusion)

    def poly_contact(self, cell, x, y):
        layout = cell.layout()
        pads = self.gate_pad()
        half = self.half("licon.1")
        self.contact(cell, box(x - half, y - half, x + half, y + half))
        for role in ("poly", "local", "metal1"):
            dx, dy = pads[role]
            cell.shapes(self.layer(layout, role)).insert(box(x - dx, y - dy, x + dx, y + dy))
        reach = half + um(self.kit_rules["licon.15"])
        cell.shapes(self.layer(layout, "poly_implant")).insert(box(x - reach, y - reach, x + reach, y + reach))
        dx, dy = pads["metal1"]
        return box(x - dx, y - dy, x + dx, y + dy)

    def tap(self, cell, region, cut_areas, kind="p"):
        layout = cell.layout()
        k = self.kit_rules
        cell.shapes(self.layer(layout, "tap")).insert(region)
        implant = "pimplant" if kind == "p" else "nimplant"
        grow = um(k["psd.5a"] if kind == "p" else k["nsd.5a"])
        cell.shapes(self.layer(layout, implant)).insert(region.sized(grow))
        if kind == "n":
            for polygon in region.each():
                self.well(cell, polygon.bbox(), um(k["difftap.10"]))
        for role in ("local", "metal1"):
            cell.shapes(self.layer(layout, role)).insert(region)
        for area in cut_areas:
            self.contact(cell, area)

    def finish(self, cell):
        """Merges npc pads closer than the kit's npc spacing, as the rule asks."""
        layer = self.layer(cell.layout(), "poly_implant")
        shapes = db.Region(cell.shapes(layer))
        if shapes.is_empty():
            return
        half = snap_up(um(self.kit_rules["npc.2"]) / 2)
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(shapes.sized(half).merged().sized(-half))
