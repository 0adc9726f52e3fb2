import klayout.db as db

from shuttra import primitives
from shuttra.checks import Result
from shuttra.checks.layout import coherent

NAME = "ring"

# Each ring type: what its tap is made of, and how to find it
TAPS = {
    "ptap": ("tap diffusion under pimplant", lambda view: view.region("tap") & view.region("pimplant")),
    "nwell": ("tap diffusion outside pimplant", lambda view: view.region("tap") - view.region("pimplant")),
}

# How far (in grid steps) an open loop is grown to find where it is broken
GAP_STEPS = 40


def items(kit, cell):
    return [f"{kind}/{net}" for kind, net in primitives.rings_required(kit).get(cell, [])]


def check(kit, view):
    results = []
    for kind, net in primitives.rings_required(kit).get(primitives.primitive_of(view.name), []):
        ok, text = judge(view, kind, net)
        results.append(Result(ok, NAME, view.name, f"{kind}/{net}", text))
    return results


def judge(view, kind, net):
    if kind not in TAPS:
        return False, f"ring missing: the check knows no {kind} tap"
    made_of, find = TAPS[kind]
    tap = coherent(find(view))
    gates = view.gates
    if tap.is_empty():
        return False, f"ring missing: no {kind} tap ({made_of}) in the cell"
    loops = [p for p in tap.each() if around(p, gates)]
    if not loops:
        return False, open_or_missing(view, kind, tap, gates)
    problems = []
    for loop in loops:
        problem = well(view, kind, loop)
        if problem:
            problems.append(problem)
            continue
        problem, contacts = strap(view, kind, net, loop)
        if problem is None:
            inside = f"around {gates.count()} gates" if gates.count() else "(no gates in the cell)"
            if kind == "nwell":
                inside += f" inside its {view.tech.roles['nwell']}"
            return True, (f"closed {kind} loop {inside}, closed metal1 loop over it "
                          f"with {contacts}, reaching label {net} alone")
        problems.append(problem)
    return False, problems[0]


def enclosed(polygon):
    """The area a loop encloses: its hull filled, less the loop itself."""
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def around(polygon, gates):
    return polygon.holes() > 0 and (gates - enclosed(polygon)).is_empty()


def open_or_missing(view, kind, tap, gates):
    """Why no tap polygon closes around the gates: a broken loop, or no loop at all."""
    step = round(view.tech.grid / view.layout.dbu)
    for n in range(1, GAP_STEPS + 1):
        grown = coherent(tap.sized(n * step))
        if any(around(p, gates) for p in grown.each()):
            gap = coherent(grown.sized(-n * step)) - tap
            if not gap.is_empty():
                return f"ring open: the {kind} loop is broken at {view.where(gap.bbox())}"
            points = ", ".join(view.point(p) for p in meeting_points(tap))
            return f"ring open: the pieces of the {kind} loop touch only at corner points {points} um"
    if gates.is_empty() or gates.bbox().inside(tap.bbox()):
        return f"ring open: the {kind} tap at {view.where(tap.bbox())} is no closed loop around the gates"
    return (f"ring missing: no {kind} loop around the {gates.count()} gates, only {tap.count()} "
            f"stray tap piece(s) at {view.where(tap.bbox())}")


def meeting_points(region):
    """Where two pieces of `region` touch at a point."""
    pieces = [db.Region(p).sized(1) for p in region.each()]
    points = []
    for i, first in enumerate(pieces):
        for second in pieces[i + 1:]:
            points += [spot.bbox().center() for spot in (first & second).each()]
    return points


def well(view, kind, loop):
    """What is wrong with the n-well under an nwell loop, which must cover the loop and its hole, or None."""
    if kind != "nwell":
        return None
    bare = db.Region(db.Polygon(list(loop.each_point_hull()))) - view.region("nwell")
    if bare.is_empty():
        return None
    layer = view.tech.roles["nwell"]
    return f"ring outside its well: the {layer} leaves the {kind} loop or its hole bare at {view.where(bare.bbox())}"


def cuts(tech):
    """The cut roles from a tap up to metal1, lowest first."""
    found, layer = [], "tap"
    while layer != "metal1":
        _lower, cut, layer = next(joint for joint in tech.connections if joint[0] == layer)
        found.append(cut)
    return found


def strap(view, kind, net, loop):
    """What is wrong with the metal1 over a closed tap loop (or None), and how its tap
    contacts lie. Every cut layer must reach the tap along every side of the loop."""
    inside = enclosed(loop)
    over = coherent(view.region("metal1") & db.Region(loop))
    # A closed strap runs round the loop's hole, not round some spot within the loop's width
    straps = [p for p in over.each() if p.holes() and not (enclosed(p) & inside).is_empty()]
    if not straps:
        bare = db.Region(loop) - view.region("metal1")
        return f"ring metal open: the metal1 over the {kind} loop is no closed loop (bare tap at {view.where(bare.bbox())})", ""
    metal = db.Region(straps[0])
    found = {cut: view.region(cut).inside(metal) for cut in cuts(view.tech)}
    for cut, shapes in found.items():
        if shapes.is_empty():
            return f"ring not contacted: no {cut} within the metal1 over the {kind} loop", ""
        for side in sides(loop, narrowest(shapes)):
            if shapes.overlapping(side).is_empty():
                return (f"ring not contacted all round: no {cut} along the side of the {kind} loop "
                        f"at {view.where(side.bbox())}"), ""
    count = len(sides(loop, narrowest(found["contact"])))
    contacts = f"{found['contact'].count()} contacts along all {count} sides"

    labels = view.nets.labels("metal1", metal)
    carries = ", ".join(sorted(labels)) or "no label"
    if net not in labels:
        return f"ring metal does not reach label {net}: the ring's metal1 net carries {carries}", contacts
    if len(labels) > 1:
        return f"ring metal shorted to another port: the ring's metal1 net carries {carries}", contacts
    return None, contacts


def narrowest(shapes):
    return min(min(polygon.bbox().width(), polygon.bbox().height()) for polygon in shapes.each())


def sides(loop, least=0):
    """The sides of a loop, one for each edge of its hole at least `least` long: the part of
    the loop straight across from that edge. A shorter edge is a jog that no cut fits across."""
    reach = max(loop.bbox().width(), loop.bbox().height())
    whole = db.Region(loop)
    found = []
    for hole in range(1, loop.holes() + 1):
        for edge in loop.each_edge(hole):
            if edge.length() < least:
                continue
            # A normalised polygon's hole runs so that the loop lies on the inner side of each edge
            across = coherent(db.Edges([edge]).extended_in(reach) & whole)
            found += [db.Region(piece) for piece in across.each() if piece.touches(edge)]
    return found
