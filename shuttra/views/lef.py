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
    """The metal of each labelled net by role, every piece that one of its labels sits on."""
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
    found = dict(SUPPLIES)
    primitive = primitives.primitive_of(cell)
    for ring, net in primitives.rings_required(kit).get(primitive, []):
        if primitives.RING_DEVICES.get(ring) in BULKS:
            found[net] = BULKS[primitives.RING_DEVICES[ring]]
    return found


def microns(values, dbu):
    """Database units as um with three decimals, which our 1 nm database unit keeps exact."""
    return " ".join(f"{value * dbu:.3f}" for value in values)


def rectangles(region, layout, cell, role):
    """The RECT lines of `region` broken into rectangles, bottom to top and then left to right."""
    pieces = list(region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
    lines = []
    for piece in sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
        box = piece.bbox()
        corners = microns((box.left, box.bottom, box.right, box.top), layout.dbu)
        if not piece.is_box():
            raise LefError(f"{cell}: the {role} piece within {corners} um is no rectangle, so no RECT gives it")
        lines.append(f"        RECT {corners} ;")
    return lines


def render(kit, layout, top):
    """The LEF text of the cell `top`, in the cell's own coordinates with ORIGIN bringing its box to 0 0."""
    drawn = metal(kit, layout, top)
    nets = pins(kit, layout, top, drawn)
    box = top.bbox()
    use = uses(kit, top.name)
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {top.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {top.name} ;",
        f"  ORIGIN {microns((-box.left, -box.bottom), layout.dbu)} ;",
        f"  SIZE {microns((box.width(),), layout.dbu)} BY {microns((box.height(),), layout.dbu)} ;",
    ]

    # PINS
    covered = {role: db.Region() for role in drawn}
    for net in sorted(nets):
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use.get(net, 'SIGNAL')} ;", "    PORT"]
        for role, region in nets[net].items():
            lines.append(f"      LAYER {kit.tech.lef_layers[role]} ;")
            lines += rectangles(region, layout, top.name, role)
            covered[role] += region
        lines += ["    END", f"  END {net}"]

    # OBSTRUCTIONS
    obstructions = []
    for role, region in drawn.items():
        rest = region - covered[role]
        if not rest.is_empty():
            obstructions.append(f"      LAYER {kit.tech.lef_layers[role]} ;")
            obstructions += rectangles(rest, layout, top.name, role)
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]

    lines += [f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
