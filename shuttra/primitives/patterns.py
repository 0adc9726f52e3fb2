FINGERS_PER_UNIT = 2


def problem(pattern, fingers):
    """The key at fault and why, or None."""
    if not isinstance(pattern, str) or not pattern or set(pattern) - {"A", "B"}:
        return "pattern", f"{pattern!r} is not a row of A and B units"
    if pattern.count("A") != pattern.count("B"):
        return "pattern", f"{pattern!r} does not hold as many A units as B units"

    # The row repeats the pattern, which moves both centroids alike, so a pattern whose two
    # devices do not share a centroid never will at any finger count
    offset = sum(i if letter == "A" else -i for i, letter in enumerate(pattern))
    if offset:
        distance = abs(offset) / pattern.count("A")
        units = "unit" if distance == 1 else "units"
        side = "left" if offset < 0 else "right"
        return "pattern", (f"{pattern} puts the centroid of A {distance:g} {units} {side} of that of B, "
                           f"and so does every row that repeats it")

    step = FINGERS_PER_UNIT * pattern.count("A")
    if fingers % step:
        return "fingers", f"{fingers} fingers per device cannot be split by {pattern} (needs a multiple of {step})"
    return None


def units(pattern, fingers):
    """The row's units left to right, each two fingers around one drain strip."""
    repeats = fingers // (FINGERS_PER_UNIT * pattern.count("A"))
    return list(pattern * repeats)
