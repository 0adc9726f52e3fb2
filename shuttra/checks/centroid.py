import klayout.db as db

from shuttra import primitives
from shuttra.checks import Result

NAME = "centroid"


def items(kit, cell):
    return [pair_name(cell)] if cell in primitives.MATCHED else []


def pair_name(cell):
    a, b, _dummy = primitives.MATCHED[cell]
    return f"{a}/{b}"


def check(kit, view):
    cell = primitives.primitive_of(view.name)
    if cell not in primitives.MATCHED:
        return []
    ok, text = judge(kit, view, *primitives.MATCHED[cell])
    return [Result(ok, NAME, view.name, pair_name(cell), text)]


def judge(kit, view, net_a, net_b, dummy):
    if view.gates.is_empty():
        return False, "no gates (poly over diffusion outside pimplant) in the cell"
    problems = []
    gates = []
    for gate in view.gates.each():
        labels = view.nets.labels("gate", db.Region(gate)) & {net_a, net_b, dummy}
        if len(labels) > 1:
            problems.append(f"the gate at {view.where(gate.bbox())} joins {', '.join(sorted(labels))}")
        gates.append((gate, labels.pop() if len(labels) == 1 else None))

    found, where = {}, ""
    for net in (net_a, net_b):
        mine = db.Region([gate for gate, on in gates if on == net])
        if mine.is_empty():
            problems.append(f"no gate on {net}")
        else:
            found[net] = [view.um(v) for v in centroid(mine)]
    if len(found) == 2:
        (ax, ay), (bx, by) = found[net_a], found[net_b]
        dx, dy = ax - bx, ay - by
        where = f"centroids of {net_a} and {net_b} at ({ax:.4f}, {ay:.4f}) and ({bx:.4f}, {by:.4f}) um"
        grid = kit.tech.grid
        if abs(dx) >= grid - 1e-9 or abs(dy) >= grid - 1e-9:
            problems.append(f"{where} are ({dx:+.4f}, {dy:+.4f}) um apart, not within the {grid} um grid")

    rows = rows_of(view, gates)
    for number, row in enumerate(rows, 1):
        for end, (gate, on) in (("left", row[0]), ("right", row[-1])):
            if on != dummy:
                problems.append(f"no dummy at the {end} end of row {number}: the gate at "
                                f"{view.where(gate.bbox())} is on {on or 'no net of the pair'}, not {dummy}")
    if problems:
        return False, "; ".join(problems)
    return True, f"{where}, within the {kit.tech.grid} um grid; {len(rows)} row(s) with {dummy} dummies at both ends"


def rows_of(view, gates):
    """The (gate, net) pairs of each diffusion region outside pimplant, left to right
    (devices are drawn with their fingers side by side in x); rows from the bottom up."""
    rows = []
    diffusion = view.region("diffusion") - view.region("pimplant")
    for region in sorted(diffusion.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        inside = db.Region(region)
        row = [(gate, on) for gate, on in gates if not inside.interacting(db.Region(gate)).is_empty()]
        if row:
            rows.append(sorted(row, key=lambda pair: centroid(db.Region(pair[0]))[0]))
    return rows


def centroid(region):
    """Area centroid (x, y) in database units of a region's polygons, holes taken out."""
    area = mx = my = 0.0
    for polygon in region.each():
        outlines = [(1, list(polygon.each_point_hull()))]
        outlines += [(-1, list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
        for sign, points in outlines:
            a, x, y = moments(points)
            area += sign * a
            mx += sign * x
            my += sign * y
    return mx / area, my / area


def moments(points):
    """Area and first moments of one closed outline (shoelace), whatever its orientation."""
    a = mx = my = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        a += cross
        mx += (p.x + q.x) * cross
        my += (p.y + q.y) * cross
    sign = 1 if a >= 0 else -1
    return sign * a / 2, sign * mx / 6, sign * my / 6
