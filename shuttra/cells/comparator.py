DEVICES = {
    "preamplifier": {"pair": "nmos", "mirror": "nmos"},
    "latch": {"input": "nmos", "tail": "nmos", "nmos_cross": "nmos", "pmos_cross": "pmos", "reset": "pmos"},
    "output": {"inverter_nmos": "nmos", "inverter_pmos": "pmos", "nor_nmos": "nmos", "nor_pmos": "pmos"},
}
OTHER_KEYS = {"preamplifier": {"load", "mirror_ratio"}, "latch": {"evaluation_current_ua"}, "output": set()}
DEVICE_KEYS = {"finger_width", "length", "fingers"}
RESISTOR_KEYS = {"width", "length"}


def validate(reader, sizes, tech):
    """Refuses a comparator size below the kit's minimum or off its grid, naming its key."""
    reader.mapping(sizes, "comparator", DEVICES)
    for stage, devices in DEVICES.items():
        key = f"comparator.{stage}"
        reader.mapping(sizes[stage], key, set(devices) | OTHER_KEYS[stage])
        for name, kind in devices.items():
            device(reader, sizes[stage][name], f"{key}.{name}", tech.devices[kind], tech.grid)

    preamplifier = sizes["preamplifier"]
    reader.integer(preamplifier["mirror_ratio"], "comparator.preamplifier.mirror_ratio", 1)
    resistor(reader, preamplifier["load"], "comparator.preamplifier.load", tech.resistor, tech.grid)
    current = reader.number(sizes["latch"]["evaluation_current_ua"], "comparator.latch.evaluation_current_ua")
    if current <= 0:
        reader.fail("comparator.latch.evaluation_current_ua", f"{current:g} uA is not above zero")
    return sizes


def device(reader, params, key, limits, grid):
    reader.mapping(params, key, DEVICE_KEYS)
    reader.length(params["finger_width"], f"{key}.finger_width", limits["min_width"], grid)
    reader.length(params["length"], f"{key}.length", limits["min_length"], grid)
    reader.integer(params["fingers"], f"{key}.fingers", 1)


def resistor(reader, params, key, limits, grid):
    reader.mapping(params, key, RESISTOR_KEYS)
    width = reader.length(params["width"], f"{key}.width", limits["min_width"], grid)
    reader.length(params["length"], f"{key}.length", limits["min_length"], grid)
    widths = limits.get("widths")
    if widths and not any(abs(width - drawn) < 1e-9 for drawn in widths):
        reader.fail(f"{key}.width", f"{width:g} um is not one of the kit's drawn widths {', '.join(map(str, widths))} um")
