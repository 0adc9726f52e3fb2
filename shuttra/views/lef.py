import klayout.db as db

from shuttra import primitives

# Supply nets by name, and the bulk net of a ring by the devices it holds
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
BULKS = {"nmos": "GROUND", "pmos": "POWER"}


class LefError(Exception):
    pass


def merged(region):
    """`region` merged, where pieces touching only at a corner point stay apart as they do in the checks."""
    region.min_coherence = True
    return region.merged()


def metal(kit, layout, top):
    """The merged metal of `top` on each routing layer the kit's LEF names, by role."""
    return {role: merged(db.Region(top.begin_shapes_rec(kit.tech.layer(layout, role))))
            for role in kit.tech.lef_layers}


def pins(kit, layout, top, drawn):
    """Each labelled net's metal, {net: {role: region}}: every piece of metal a label of that net sits on."""
    found = {}
    for role, (_pin, note) in kit.tech.pins.items():
        for text in db.Texts(top.begin_shapes_rec(kit.tech.layer(layout, note))).each():
            spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
            pieces = drawn[role].interacting(spot)
            if pieces.is_empty():
                where = text.position().to_dtype(layout.dbu)
                raise LefError(f"{top.name}: label {text.string} at ({where.x:.3f}, {where.y:.3f}) um "
                               f"is on no {role}")
            net = found.setdefault(text.string, {})
            net[role] = net.get(role, db.Region()) + pieces
    if not found:
        raise LefError(f"{top.name}: no port is labelled on metal, so its LEF would have no pin")
    return {net: {role: merged(region) for role, region in roles.items()} for net, roles in found.items()}


def uses(kit, cell):
    """The USE of each net that is not a signal."""
    uses = dict(SUPPLIES)
    primitive = primitives.primitive_of(cell)
    for ring, net in primitives.rings_required(kit).get(primitive, []):
        if primitives.RING_DEVICES.get(ring) in BULKS:
            uses[net] = BULKS[primitives.RING_DEVICES[ring]]
    return uses


def rectangles(region, dbu):
    """The RECT lines of `region` broken into rectangles, left to right and bottom to top."""
    pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = [polygon.bbox() for polygon in pieces.each()]
    boxes.sort(key=lambda box: (box.bottom, box.left, box.top, box.right))
    lines = []
    for box in boxes:
        corners = box.to_dtype(dbu)
        lines.append(f"        RECT {corners.left:.3f} {corners.bottom:.3f} {corners.right:.3f} {corners.top:.3f} ;")
    return lines


def render(kit, layout, top):
    """The LEF text of the cell `top`, in the cell's own coordinates with ORIGIN bringing its box to 0 0."""
    drawn = metal(kit, layout, top)
    nets = pins(kit, layout, top, drawn)
    box = top.dbbox()
    use = uses(kit, top.name)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {top.name} ;",
        f"  ORIGIN {-box.left:.3f} {-box.bottom:.3f} ;",
        f"  SIZE {box.width():.3f} BY {box.height():.3f} ;",
    ]

    # PINS
    covered = {role: db.Region() for role in drawn}
    for net in sorted(nets):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use.get(net, 'SIGNAL')} ;", "    PORT"]
        for role, region in nets[net].items():
            lines.append(f"      LAYER {kit.tech.lef_layers[role]} ;")
            lines += rectangles(region, layout.dbu)
            covered[role] += region
        lines += ["    END", f"  END {net}"]

    # OBSTRUCTIONS
    obstructions = []
    for role, region in drawn.items():
        rest = region - covered[role]
        if not rest.is_empty():
            obstructions.append(f"      LAYER {kit.tech.lef_layers[role]} ;")
            obstructions += rectangles(rest, layout.dbu)
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]

    lines += [f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
