from collections import Counter
from fractions import Fraction

import klayout.db as db

from shuttra import primitives
from shuttra.checks import Result

NAME = "centroid"


def items(kit, cell):
    return [pair_name(cell)] if cell in primitives.MATCHED else []


def pair_name(cell):
    pair = primitives.MATCHED[cell]
    return f"{pair.a}/{pair.b}"


def check(kit, view):
    cell = primitives.primitive_of(view.name)
    if cell not in primitives.MATCHED:
        return []
    pair = primitives.MATCHED[cell]
    ok, text = judge(view, pair.a, pair.b, pair.dummy, pair.terminal, pair.ratio(kit.primitives[cell]))
    return [Result(ok, NAME, view.name, pair_name(cell), text)]


def judge(view, net_a, net_b, dummy, terminal="gate", ratio=1):
    """Whether devices A and B, on `net_a` and `net_b` by the net of their `terminal` ("gate"
    or "drain"), share one centroid with B `ratio` times A, and each row ends in a dummy."""
    if view.gates.is_empty():
        return False, "no gates (poly over diffusion, less the p taps) in the cell"
    problems = []
    gates = []
    for gate in view.gates.each():
        labels = view.nets.labels("gate", db.Region(gate)) & {net_a, net_b, dummy}
        joins = "joins"

        # Both devices of a mirror have their gates on one net, so a gate that is no dummy's
        # belongs to the device whose drain lies beside it
        if terminal == "drain" and labels and dummy not in labels:
            labels = drains(view, gate) & {net_a, net_b}
            joins = "lies between drains on"
        if len(labels) > 1:
            problems.append(f"the gate at {view.where(gate.bbox())} {joins} {', '.join(sorted(labels))}")
        gates.append((gate, labels.pop() if len(labels) == 1 else None))

    found = {}
    for net in (net_a, net_b):
        mine = [gate for gate, on in gates if on == net]
        if mine:
            found[net] = moments_of(mine)
        else:
            problems.append(f"no gate on {net}")
    summary = ""
    if len(found) == 2:
        (area_a, ax, ay), (area_b, bx, by) = found[net_a], found[net_b]
        (cax, cay), (cbx, cby) = centroid(found[net_a]), centroid(found[net_b])
        summary = (f"centroids of {net_a} and {net_b} at {um_pair(view, cax, cay)} and "
                   f"{um_pair(view, cbx, cby)} um are {nm_pair(view, cax - cbx, cay - cby)} nm apart")

        # Compare exactly, each first moment times the other device's area. On the kit's
        # grid the centroids of a common-centroid pair coincide, and one of n fingers moved
        # one grid step moves its device's centroid by only 1/n of a step.
        if ax * area_b != bx * area_a or ay * area_b != by * area_a:
            problems.append(f"{summary} where they must coincide")
        if ratio == 1 and area_a != area_b:
            problems.append(f"gate areas of {net_a} and {net_b} differ, {um2(view, area_a)} and "
                            f"{um2(view, area_b)} um2")
        elif area_b != ratio * area_a:
            problems.append(f"gate areas of {net_a} and {net_b} are {um2(view, area_a)} and "
                            f"{um2(view, area_b)} um2, off the ratio 1:{ratio}")
    problems += unlike(view, gates, net_a, net_b, ratio)

    rows = rows_of(view, gates)
    for number, row in enumerate(rows, 1):
        for end, (gate, on) in (("left", row[0]), ("right", row[-1])):
            if on != dummy:
                problems.append(f"no dummy at the {end} end of row {number}: the gate at "
                                f"{view.where(gate.bbox())} is on {on or 'no net of the pair'}, not {dummy}")
    if problems:
        return False, "; ".join(problems)
    mine = [gate for gate, on in gates if on == net_a]
    ends = f"{len(rows)} row(s) with {dummy} dummies at both ends"
    if ratio == 1:
        return True, (f"{summary}, gate areas equal at {um2(view, area_a)} um2, {len(mine)} gates of "
                      f"{size_text(view, size_of(mine[0]))} on each of {net_a} and {net_b}; {ends}")
    return True, (f"{summary}, gate areas {um2(view, area_a)} and {um2(view, area_b)} um2 at the ratio "
                  f"1:{ratio}, {len(mine)} and {ratio * len(mine)} gates of {size_text(view, size_of(mine[0]))} "
                  f"on {net_a} and {net_b}; {ends}")


def drains(view, gate):
    """The labels of the strips beside `gate`, the nets of the metal1 over the source and
    drain areas touching it."""
    beside = view.strips.interacting(db.Region(gate).sized(1, 0))
    return view.nets.labels("metal1", beside)


def unlike(view, gates, net_a, net_b, ratio=1):
    """What keeps the gates of the pair from matching one for `ratio`: counts off the ratio, or
    a gate whose size (its extent in x by y) differs from that of most gates of the pair."""
    paired = [(gate, on) for gate, on in gates if on in (net_a, net_b)]
    problems = []
    counts = Counter(on for _gate, on in paired)
    if ratio == 1 and counts[net_a] != counts[net_b]:
        problems.append(f"{net_a} and {net_b} have {counts[net_a]} and {counts[net_b]} gates")
    elif counts[net_b] != ratio * counts[net_a]:
        problems.append(f"{net_a} and {net_b} have {counts[net_a]} and {counts[net_b]} gates, off the ratio 1:{ratio}")
    sizes = Counter(size_of(gate) for gate, _on in paired)
    if len(sizes) < 2:
        return problems
    (usual, most), (_next, second) = sizes.most_common(2)
    if most == second:
        listing = ", ".join(f"the {on} gate at {view.where(gate.bbox())} is {size_text(view, size_of(gate))}"
                            for gate, on in paired)
        return problems + [f"the gates of {net_a} and {net_b} come in {len(sizes)} sizes, none of them "
                           f"shared by most gates ({listing})"]
    for gate, on in paired:
        if size_of(gate) != usual:
            problems.append(f"the {on} gate at {view.where(gate.bbox())} is {size_text(view, size_of(gate))}, "
                            f"where {most} gates of {net_a} and {net_b} are {size_text(view, usual)}")
    return problems


def size_of(gate):
    """A gate's extent in x and in y, in database units."""
    box = gate.bbox()
    return box.width(), box.height()


def size_text(view, size):
    return f"{view.um(size[0]):g} by {view.um(size[1]):g} um"


def um_pair(view, x, y):
    """An exact (x, y) in database units as um, to a hundredth of a nanometre."""
    return f"({view.um(float(x)):.5f}, {view.um(float(y)):.5f})"


def nm_pair(view, x, y):
    """An exact (dx, dy) in database units as nm, never rounded to zero."""
    unit = Fraction(repr(view.layout.dbu)) * 1000
    return f"({float(x * unit):+g}, {float(y * unit):+g})"


def um2(view, area):
    """Twice an area in database units as um2."""
    return f"{float(area) / 2 * view.layout.dbu ** 2:.6f}"


def rows_of(view, gates):
    """The (gate, net) pairs of each region of device diffusion, left to right (devices are
    drawn with their fingers side by side in x); rows from the bottom up."""
    rows = []
    for region in sorted(view.devices.each(), key=lambda p: (p.bbox().bottom, p.bbox().left)):
        inside = db.Region(region)
        row = [(gate, on) for gate, on in gates if not inside.interacting(db.Region(gate)).is_empty()]
        if row:
            rows.append(sorted(row, key=lambda pair: centroid(moments_of([pair[0]]))[0]))
    return rows


def moments_of(polygons):
    """Twice the area and six times the first moments (x, y) of `polygons`, holes taken out,
    as integers in database units."""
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
    return area, mx, my


def centroid(sums):
    """The exact centroid (x, y) in database units, from the sums moments_of gives."""
    area, mx, my = sums
    return Fraction(mx, 3 * area), Fraction(my, 3 * area)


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
