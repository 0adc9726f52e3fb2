import math


def drawn_resistance(kit, load, corner="typ"):
    """A load resistor's body by its drawn squares and the kit's sheet resistance at a resistor
    corner, in ohms."""
    return kit.tech.resistor["sheet_corners"][corner] * load["length"] / load["width"]


def load_common_mode(vdd, current_ua, resistance):
    """The preamplifier output at rest, VDD less one side's current through its load."""
    return vdd - current_ua * 1e-6 * resistance


def systematic_offset_mv(gm_over_id, ratio):
    """The offset of a pair whose INP device is `ratio` times wider than its partner.

    At equal currents the wider device needs ln(ratio) / (gm/ID) less gate drive, exact in
    weak inversion. The comparator then flips with INP below INN, so the offset is negative.
    """
    return -1e3 * math.log(ratio) / gm_over_id


def latch_delay_ps(figures, vdd, evaluation_current_ua, input_mv=1.0):
    """The StrongARM's delay from the clock edge, as the time its outputs take to fall by
    the PMOS threshold at the evaluation current, then regeneration from the imbalance
    that this leaves to half the supply.

    The imbalance is the latch input pair's gm/ID times the PMOS threshold times the
    preamplified input.
    """
    node = figures["latch_node_ff"] * 1e-15
    threshold = figures["latch_pmos_vth_v"]
    falling = node * threshold / (evaluation_current_ua * 1e-6)
    imbalance = threshold * figures["latch_input_gm_over_id"] * figures["preamp_gain"] * input_mv * 1e-3
    regenerating = figures["latch_tau_ps"] * 1e-12 * math.log(vdd / 2 / imbalance)
    return 1e12 * (falling + regenerating)


def output_stage_ps(figures, vdd):
    """The inverter, then the NOR pulling its output down, then the other NOR's series PMOS
    pulling its output up, each moving its node through half the supply at its drive current."""
    stages = (("set_node_ff", "inverter_pmos_ua"), ("outn_node_ff", "nor_nmos_ua"), ("outp_node_ff", "nor_stack_ua"))
    return 1e12 * sum(figures[node] * 1e-15 * vdd / 2 / (figures[current] * 1e-6) for node, current in stages)


def delay_ps(figures, vdd, evaluation_current_ua):
    """Clock edge to the deciding output: the latch, then the output stage."""
    return latch_delay_ps(figures, vdd, evaluation_current_ua) + output_stage_ps(figures, vdd)


# SIZING FIGURES
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PERMITTIVITY = 3.9 * 8.8541878128e-12


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def pair_gm_over_id(kit, current_ua, celsius):
    """gm/ID of one preamplifier input device by the EKV interpolation, with the kit's slope
    factor, oxide and mobility at 27 C falling as T^-1.5."""
    constants = kit.tech.hand
    pair = kit.comparator["preamplifier"]["pair"]
    thermal = thermal_voltage(celsius)
    mobility = constants["mobility"] * ((celsius + 273.15) / 300.15) ** -1.5
    oxide = PERMITTIVITY / constants["oxide"]
    squares = pair["finger_width"] * pair["fingers"] / pair["length"]
    specific = 2 * constants["slope"] * mobility * oxide * thermal ** 2 * squares
    inversion = current_ua * 1e-6 / specific
    return 2 / (constants["slope"] * thermal * (1 + math.sqrt(1 + 4 * inversion)))


def threshold_sigma_mv(kit, kind, params):
    """One device's threshold sigma from the kit's matching figure for its drawn area."""
    width = params["finger_width"] * params["fingers"]
    return kit.tech.threshold_sigma_mv(kind, width, params["length"])


def resistor_sigma_percent(kit):
    load = kit.comparator["preamplifier"]["load"]
    return kit.tech.resistor_sigma_percent(load["width"], load["length"])


def integration_gain(figures):
    """The latch input pair's gain onto its drain nodes while they fall by an NMOS threshold."""
    return figures["latch_input_gm_over_id"] * figures["latch_input_vth_v"]


def offset_budget_mv(kit, figures):
    """The offset sigma of the pair, the latch input pair, the NMOS cross pair and the loads,
    each pair of devices as root two times one device's sigma, referred to the input through
    the preamplifier gain and, for the cross pair, the latch's integration gain."""
    comparator = kit.comparator
    gain = figures["preamp_gain"]
    parts = {
        "pair": math.sqrt(2) * threshold_sigma_mv(kit, "nmos", comparator["preamplifier"]["pair"]),
        "latch": math.sqrt(2) * threshold_sigma_mv(kit, "nmos", comparator["latch"]["input"]) / gain,
        "cross": math.sqrt(2) * threshold_sigma_mv(kit, "nmos", comparator["latch"]["nmos_cross"])
        / (gain * integration_gain(figures)),
        "loads": math.sqrt(2) * resistor_sigma_percent(kit) / 100 / figures["pair_gm_over_id"] * 1e3,
    }
    parts["total"] = math.sqrt(sum(part ** 2 for part in parts.values()))
    return parts
