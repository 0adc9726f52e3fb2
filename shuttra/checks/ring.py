import klayout.db as db

from shuttra import primitives
from shuttra.checks import Result

NAME = "ring"

# Each ring type: what its tap is made of, and how to find it
TAPS = {
    "ptap": ("tap diffusion under pimplant", lambda view: view.region("tap") & view.region("pimplant")),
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
    tap = find(view).merged()
    gates = view.gates
    if tap.is_empty():
        return False, f"ring missing: no {kind} tap ({made_of}) in the cell"
    loops = [p for p in tap.each() if around(p, gates)]
    if not loops:
        return False, open_or_missing(view, kind, tap, gates)
    problems = []
    for loop in loops:
        problem, contacts = strap(view, kind, net, loop)
        if problem is None:
            inside = f"around {gates.count()} gates" if gates.count() else "(no gates in the cell)"
            return True, (f"closed {kind} loop {inside}, closed metal1 loop over it "
                          f"with {contacts} contacts, reaching label {net}")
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
        grown = tap.sized(n * step)
        if any(around(p, gates) for p in grown.each()):
            gap = grown.sized(-n * step) - tap
            return f"ring open: the {kind} loop is broken at {view.where(gap.bbox())}"
    if gates.is_empty() or gates.bbox().inside(tap.bbox()):
        return f"ring open: the {kind} tap at {view.where(tap.bbox())} is no closed loop around the gates"
    return (f"ring missing: no {kind} loop around the {gates.count()} gates, only {tap.count()} "
            f"stray tap piece(s) at {view.where(tap.bbox())}")


def strap(view, kind, net, loop):
    """What is wrong with the metal1 over a closed tap loop (or None), and its contact count."""
    inside = enclosed(loop)
    over = view.region("metal1") & db.Region(loop)
    # A closed strap runs round the loop's hole, not round some spot within the loop's width
    straps = [p for p in over.each() if p.holes() and not (enclosed(p) & inside).is_empty()]
    if not straps:
        bare = db.Region(loop) - view.region("metal1")
        return f"ring metal open: the metal1 over the {kind} loop is no closed loop (bare tap at {view.where(bare.bbox())})", 0
    metal = db.Region(straps[0])
    contacts = view.region("contact").inside(metal).count()
    if not contacts:
        return f"ring not contacted: no contact joins the {kind} loop to its metal1", 0
    labels = view.nets.labels("metal1", metal)
    if net not in labels:
        carries = ", ".join(sorted(labels)) or "no label"
        return f"ring metal does not reach label {net}: the ring's metal1 net carries {carries}", contacts
    return None, contacts
