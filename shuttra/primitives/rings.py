import klayout.db as db

from shuttra.kit.geometry import box, snap, snap_up, um


def clearance(tech, cell, width, kind="p"):
    """The smallest box a tap of `kind` and `width` may enclose around what `cell` holds,
    by the kit's spacing rules."""
    inner = db.Box()
    for layer, gap in tech.keep_out(kind, wide(tech, cell, width)):
        shapes = region(tech, cell, layer)
        if not shapes.is_empty():
            inner += shapes.bbox().enlarged(um(gap), um(gap))
    return box(snap(inner.left - 2), snap(inner.bottom - 2), snap(inner.right + 2), snap(inner.top + 2))


def wide(tech, cell, width):
    """Whether the kit's wide-metal spacing holds between the ring's metal1 and what it encloses."""
    least = um(tech.rules["metal1.wide_width"])
    inner = region(tech, cell, "metal1").merged()
    return width > least or not inner.sized(-(least // 2 + 1)).is_empty()


def region(tech, cell, role):
    """The shapes of `role` in `cell`, where the role "gate" is poly over diffusion."""
    if role == "gate":
        return region(tech, cell, "poly") & region(tech, cell, "diffusion")
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), role)))


def draw(tech, cell, inner, width, kind="p"):
    """A closed tap loop of `kind` and `width` around `inner`, contacted all round; returns its four sides."""
    r = tech.rules
    outer = inner.enlarged(width, width)
    loop = db.Region(outer) - db.Region(inner)
    inset = um(r["contact.diffusion_enclosure"])
    space = um(r["contact.space"])
    top = box(outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset)
    bottom = box(outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset)
    left = box(outer.left + inset, bottom.top + space, inner.left - inset, top.bottom - space)
    right = box(inner.right + inset, bottom.top + space, outer.right - inset, top.bottom - space)
    tech.tap(cell, loop, [top, bottom, left, right], kind)
    return {
        "bottom": box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": box(outer.left, inner.top, outer.right, outer.top),
        "left": box(outer.left, outer.bottom, inner.left, outer.top),
        "right": box(inner.right, outer.bottom, outer.right, outer.top),
    }


def one_well(tech, cell):
    """The cell's n-well shapes replaced by their bounding box, so that no notch is left
    between the devices' well and their tap's."""
    well = tech.layer(cell.layout(), "nwell")
    wells = db.Region(cell.shapes(well))
    if not wells.is_empty():
        cell.shapes(well).clear()
        cell.shapes(well).insert(wells.bbox())


def least_opening(tech, width, kind="p"):
    """The least side of the hole of a tap loop of `kind` whose strap is `width` wide, and
    the rule that sets it. Each layer round the hole reaches into it by its own amount and must keep
    its space across what is left."""
    found = []
    for role, reach, (rule, space), _ in tech.tap_loop_rules(width, kind):
        layer = tech.roles[role]
        reason = f"the kit's {rule} space of {space:g} um across the {layer} hole"
        if reach > 0:
            reason += f", where the {layer} reaches {reach / 1000:g} um past the tap on each side"
        elif reach < 0:
            reason += f", where the {layer} keeps {-reach / 1000:g} um inside the tap"
        found.append((snap_up(um(space) + 2 * reach), reason))
    return max(found, key=lambda item: item[0])


def opening_problem(tech, width, inner_width, inner_height, kind="p"):
    """Which layers a hole of these sides leaves under the kit's least enclosed area, or None."""
    small = []
    for role, reach, _, area in tech.tap_loop_rules(width, kind):
        if area is None:
            continue
        rule, least = area
        hole = (inner_width - 2 * reach) * (inner_height - 2 * reach)
        if hole < round(least * 1e6):
            small.append(f"the {tech.roles[role]} hole {hole / 1e6:g} um2, under the kit's least "
                         f"enclosed area {rule} of {least:g} um2")
    if not small:
        return None
    return (f"inner_width {inner_width / 1000:g} um by inner_height {inner_height / 1000:g} um leaves "
            + " and ".join(small))


# Tap kind and net of each ring cell
CELLS = {"ptap_ring": ("p", "VSS"), "nwell_ring": ("n", "VDD")}


def tap_width(kit, kind):
    """The tap width in database units of the ring cell of tap `kind`, which every tap of
    that kind takes."""
    cell = next(name for name, (tap, _net) in CELLS.items() if tap == kind)
    return um(kit.primitives[cell]["tap_width"])


def build(kit, params, layout, cell):
    tech = kit.tech
    kind, net = CELLS[cell.name]
    inner = box(0, 0, um(params["inner_width"]), um(params["inner_height"]))
    sides = draw(tech, cell, inner, um(params["tap_width"]), kind)
    tech.label(cell, "metal1", sides["bottom"], net)
