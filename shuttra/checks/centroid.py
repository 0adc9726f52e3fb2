from fractions import Fraction

import klayout.db as db

from shuttra import primitives
from shuttra.checks import Result
from shuttra.checks.layout import coherent

NAME = "centroid"

# On the kit's grid the centroids of a common-centroid pair coincide exactly, so they may
# lie no more than half a database unit apart
HALF = Fraction(1, 2)


def items(kit, cell):
    return [pair_name(cell)] if cell in primitives.MATCHED else []


def pair_name(cell):
    a, b, _dummy = primitives.MATCHED[cell]
    return f"{a}/{b}"


def check(kit, view):
    if view.name not in primitives.MATCHED:
        return []
    ok, text = judge(kit, view, *primitives.MATCHED[view.name])
    return [Result(ok, NAME, view.name, pair_name(view.name), text)]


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

    found = {}
    for net in (net_a, net_b):
        mine = [gate for gate, on in gates if on == net]
        if mine:
            found[net] = centroid(mine)
        else:
            problems.append(f"no gate on {net}")
    summary = ""
    if len(found) == 2:
        (area_a, ax, ay), (area_b, bx, by) = found[net_a], found[net_b]
        dx, dy = ax - bx, ay - by
        summary = (f"centroids of {net_a} and {net_b} at {um_pair(view, ax, ay)} and "
                   f"{um_pair(view, bx, by)} um are {um_pair(view, dx, dy, sign='+')} um apart")
        if abs(dx) > HALF or abs(dy) > HALF:
            problems.append(f"{summary}, more than half a database unit ({view.um(0.5):g} um)")
        if area_a != area_b:
            problems.append(f"gate areas of {net_a} and {net_b} differ, {um2(view, area_a)} and "
                            f"{um2(view, area_b)} um2")

    rows = rows_of(view, gates)
    for number, row in enumerate(rows, 1):
        for end, (gate, on) in (("left", row[0]), ("right", row[-1])):
            if on != dummy:
                problems.append(f"no dummy at the {end} end of row {number}: the gate at "
                                f"{view.where(gate.bbox())} is on {on or 'no net of the pair'}, not {dummy}")
    if problems:
        return False, "; ".join(problems)
    return True, (f"{summary}, within half a database unit, gate areas equal at {um2(view, area_a)} um2; "
                  f"{len(rows)} row(s) with {dummy} dummies at both ends")


def um_pair(view, x, y, sign=""):
    """An exact (x, y) in database units as um, to a hundredth of a nanometre."""
    return f"({view.um(float(x)):{sign}.5f}, {view.um(float(y)):{sign}.5f})"


def um2(view, area):
    return f"{float(area) * view.layout.dbu ** 2:.6f}"


def rows_of(view, gates):
    """The (gate, net) pairs of each diffusion region outside pimplant, left to right
    (devices are drawn with their fingers side by side in x); rows from the bottom up."""
    rows = []
    diffusion = coherent(view.region("diffusion") - view.region("pimplant"))
    for region in sorted(diffusion.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        inside = db.Region(region)
        row = [(gate, on) for gate, on in gates if not inside.interacting(db.Region(gate)).is_empty()]
        if row:
            rows.append(sorted(row, key=lambda pair: centroid([pair[0]])[1]))
    return rows


def centroid(polygons):
    """Area and area centroid (x, y) of `polygons`, holes taken out, exact in database units."""
    area = mx = my = 0
    for polygon in polygons:
        outlines = [list(polygon.each_point_hull())]
        outlines += [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
        for number, points in enumerate(outlines):
            sign = 1 if number == 0 else -1
            a, x, y = moments(points)
            area += sign * a
            mx += sign * x
            my += sign * y
    return Fraction(area, 2), Fraction(mx, 3 * area), Fraction(my, 3 * area)


def moments(points):
    """Twice the area and six times the first moments of one closed outline (shoelace),
    whatever its orientation, as integers."""
    a = mx = my = 0
    for p, q in zip(points, points[1:] + points[:1]):
        cross = p.x * q.y - q.x * p.y
        a += cross
        mx += (p.x + q.x) * cross
        my += (p.y + q.y) * cross
    sign = 1 if a >= 0 else -1
    return sign * a, sign * mx, sign * my
