FINGERS_PER_UNIT = 2


def problem(pattern, fingers):
    """The key at fault and why, or None."""
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
        return "pattern", f"{pattern!r} is not a row of A and B units"
    if pattern.count("A") != pattern.count("B"):
        return "pattern", f"{pattern!r} does not hold as many A units as B units"
    step = FINGERS_PER_UNIT * pattern.count("A")
    if fingers % step:
        return "fingers", f"{fingers} fingers per device cannot be split by {pattern} (needs a multiple of {step})"

    # The row repeats the pattern, and the two devices must share one centroid
    row = units(pattern, fingers)
    offset = sum(i if letter == "A" else -i for i, letter in enumerate(row))
    if offset:
        return "pattern", (f"{pattern} repeated to {fingers} fingers per device puts the centroid of A "
                           f"{offset / (len(row) / 2):+g} units from that of B")
    return None


def units(pattern, fingers):
    """The row's units left to right, each two fingers around one drain strip."""
    repeats = fingers // (FINGERS_PER_UNIT * pattern.count("A"))
    return list(pattern * repeats)
