import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

from shuttra.bench.hand import BOLTZMANN

COMMON = ("time", "v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(vdd)")
MARK = "v(mark)"
HELD_READ_LEAD = 25e-12
RESULTS = {1: "+1", -1: "-1", 0: "no result"}


class BenchError(Exception):
    """A waveform that cannot be read, or a bench that cannot give its figure."""


@dataclass
class Figures:
    """Figures of one bench by name, None for a failed one, with notes saying why."""

    bench: str
    values: dict
    notes: list = field(default_factory=list)

    def lines(self):
        lines = [f"{name} = {_text(value)}" for name, value in self.values.items()]
        return lines + [f"{self.bench}_note: {note}" for note in self.notes]


def _text(value):
    if value is None:
        return "failed"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


@dataclass(frozen=True)
class Decision:
    """One rising clock edge, its input, and the result read at the falling edge after it."""

    index: int
    rise: float
    fall: float | None
    next_rise: float | None
    input_v: float
    result: int | None


# WAVEFORMS

class Waveform:
    """Columns of one ngspice wrdata file by vector name, with time in seconds."""

    def __init__(self, columns, name="waveform"):
        self.name = name
        self.columns = {column: list(values) for column, values in columns.items()}
        self.time = self.column("time")

        if len({len(values) for values in self.columns.values()}) != 1:
            raise BenchError(f"{name}: columns of different lengths")
        if len(self.time) < 2:
            raise BenchError(f"{name}: {len(self.time)} rows of data, at least 2 needed")
        for column, values in self.columns.items():
            for row, value in enumerate(values, start=1):
                if not math.isfinite(value):
                    raise BenchError(f"{name}: {column} is {value} in data row {row}")
        for row in range(1, len(self.time)):
            if self.time[row] <= self.time[row - 1]:
                raise BenchError(f"{name}: time does not increase at data row {row + 1}, "
                                 f"{self.time[row - 1]:.8e} s then {self.time[row]:.8e} s")

    def column(self, column):
        if column not in self.columns:
            raise BenchError(f"{self.name}: no column {column}")
        return self.columns[column]

    def at(self, column, time):
        """The column's value at `time`, linear between rows."""
        values = self.column(column)
        if not self.time[0] <= time <= self.time[-1]:
            raise BenchError(f"{self.name}: {time * 1e9:.3f} ns is outside the waveform")
        row = min(bisect.bisect_right(self.time, time), len(self.time) - 1)
        fraction = (time - self.time[row - 1]) / (self.time[row] - self.time[row - 1])
        return values[row - 1] + fraction * (values[row] - values[row - 1])

    def level(self, time):
        """Half the supply at `time`, the threshold of every signal."""
        return self.at("v(vdd)", time) / 2

    def crossings(self, column, rising):
        """Times where the column crosses half the supply, upwards when `rising`, else downwards."""
        found = []
        previous = None
        for row, (value, supply) in enumerate(zip(self.column(column), self.column("v(vdd)"))):
            excess = value - supply / 2
            if previous is not None and (previous >= 0) != (excess >= 0) and (excess >= 0) == rising:
                fraction = previous / (previous - excess)
                found.append(self.time[row - 1] + fraction * (self.time[row] - self.time[row - 1]))
            previous = excess
        return found


def parse(text, name="waveform", needed=COMMON):
    """A waveform from the text of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = text.rstrip().splitlines()
    if not lines:
        raise BenchError(f"{name} is empty")

    header = lines[0].lower().split()
    if len(set(header)) != len(header):
        raise BenchError(f"{name}: a column is named twice in the header")
    missing = [column for column in needed if column not in header]
    if missing:
        raise BenchError(f"{name}: no column {', '.join(missing)} in the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{name} line {number}: {len(words)} fields where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise BenchError(f"{name} line {number}: not numbers: {line.strip()[:80]}") from None
    return Waveform({column: [row[position] for row in rows] for position, column in enumerate(header)}, name)


def read(path, needed=COMMON):
    """The waveform of the wrdata file at `path`, which must hold the `needed` columns."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise BenchError(f"{path}: not a text file") from None
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    return parse(text, str(path), needed)


# DECISIONS

def state(waveform, time):
    """+1 when OUTP is above half the supply and OUTN below it, -1 for the reverse, else 0."""
    level = waveform.level(time)
    outp = waveform.at("v(outp)", time)
    outn = waveform.at("v(outn)", time)
    if outp > level > outn:
        return 1
    if outn > level > outp:
        return -1
    return 0


def evaluations(waveform, level=None):
    """A Decision for every rising clock edge. An edge with no falling edge after it has no result.

    The input is INP less INN at the edge, or the `level` column there for a bench whose inputs
    carry noise around a level.
    """
    rises = waveform.crossings("v(clk)", rising=True)
    falls = waveform.crossings("v(clk)", rising=False)
    found = []
    for index, rise in enumerate(rises):
        later = bisect.bisect_right(falls, rise)
        fall = falls[later] if later < len(falls) else None
        next_rise = rises[index + 1] if index + 1 < len(rises) else None
        if level is None:
            input_v = waveform.at("v(inp)", rise) - waveform.at("v(inn)", rise)
        else:
            input_v = waveform.at(level, rise)
        result = None if fall is None else state(waveform, fall)
        found.append(Decision(index, rise, fall, next_rise, input_v, result))
    return found


def decisions(waveform, level=None):
    """The evaluations that have a falling edge after them, and so a result."""
    return [decision for decision in evaluations(waveform, level) if decision.result is not None]


def polarity(decision, name):
    if decision.input_v == 0:
        raise BenchError(f"{name}: {_where(decision)} has an input of exactly 0 V")
    return 1 if decision.input_v > 0 else -1


def _where(decision):
    return f"decision {decision.index} at {decision.rise * 1e9:.2f} ns"


def _input(decision):
    return f"input {decision.input_v * 1e3:+.3f} mV"


# DELAY

def delay(waveform):
    """Worse delay from the rising clock edge to the deciding output over the marked decisions, as delay_ps.

    A marked rising edge counts even with no falling edge after it, since the delay
    needs no result and a run may end on the last falling edge.
    """
    waveform.column(MARK)
    marked = [decision for decision in evaluations(waveform) if waveform.at(MARK, decision.rise) > 0.5]
    if not marked:
        raise BenchError(f"{waveform.name}: no rising clock edge is marked, so the bench measures nothing")

    rises = output_rises(waveform)
    found = [deciding_delay(decision, rises, waveform.name) for decision in marked]
    notes = [note for _, note in found if note]
    worst = None if notes else max(delay for delay, _ in found)
    return Figures("delay", {"delay_ps": None if worst is None else worst * 1e12}, notes)


def output_rises(waveform):
    return {side: waveform.crossings(side, rising=True) for side in ("v(outp)", "v(outn)")}


def deciding_delay(decision, rises, name):
    """(delay, None) from the rising clock edge to the first rise of the output its input's sign
    raises before the next rising edge, or (None, note) when that output does not rise."""
    side = "v(outp)" if polarity(decision, name) > 0 else "v(outn)"
    end = math.inf if decision.next_rise is None else decision.next_rise
    inside = [time for time in rises[side] if decision.rise <= time < end]
    if not inside:
        return None, f"{_where(decision)} did not rise on {side}, {_input(decision)}"
    return inside[0] - decision.rise, None


# REGENERATION

LATCH = ("time", "v(clk)", "v(xdut.latch_p)", "v(xdut.latch_n)", "v(vdd)", MARK)


def regeneration_ps(waveform, low=0.02, high=0.2):
    """The latch's time constant in the first marked decision, from the time its nodes take to
    part from `low` to `high` volts, over ln(high / low)."""
    marked = [rise for rise in waveform.crossings("v(clk)", rising=True) if waveform.at(MARK, rise) > 0.5]
    if not marked:
        raise BenchError(f"{waveform.name}: no rising clock edge is marked")
    start = marked[0]
    parted = [abs(p - n) for p, n in zip(waveform.column("v(xdut.latch_p)"), waveform.column("v(xdut.latch_n)"))]
    times = []
    for level in (low, high):
        found = next((row for row, time in enumerate(waveform.time)
                      if time > start and row > 0 and parted[row - 1] < level <= parted[row]), None)
        if found is None:
            raise BenchError(f"{waveform.name}: the latch nodes never part by {level * 1e3:g} mV after {start * 1e9:.2f} ns")
        fraction = (level - parted[found - 1]) / (parted[found] - parted[found - 1])
        times.append(waveform.time[found - 1] + fraction * (waveform.time[found] - waveform.time[found - 1]))
    return 1e12 * (times[1] - times[0]) / math.log(high / low)


# DECIDE

def decide(waveform):
    """Wrong decisions, and held reads before each rising edge that differ from the decision before it.

    The read before the first rising edge is never compared, since the outputs are
    undefined until the first decision.
    """
    made = decisions(waveform)
    if not made:
        raise BenchError(f"{waveform.name}: no decision, a rising clock edge followed by a falling one")

    notes = []
    wrong = 0
    for decision in made:
        if decision.result != polarity(decision, waveform.name):
            wrong += 1
            notes.append(f"{_where(decision)} gave {RESULTS[decision.result]} for {_input(decision)}")

    held = 0
    for decision in made:
        if decision.next_rise is None:
            continue
        read = decision.next_rise - HELD_READ_LEAD
        kept = state(waveform, read)
        if kept != decision.result:
            held += 1
            notes.append(f"outputs at {read * 1e9:.3f} ns held {RESULTS[kept]} "
                         f"after {_where(decision)} gave {RESULTS[decision.result]}")
    return Figures("decide", {"wrong_decisions": wrong, "wrong_held_outputs": held}, notes)


# OFFSET

def split(pairs):
    """The threshold in mV that best parts (level in mV, result) pairs, and the count on the wrong side of it.

    Results below the threshold should be -1 and above it +1. The threshold is the
    midpoint of two neighbouring distinct levels, where the fewest results lie on
    the wrong side. When several splits tie, the threshold is the mean of the first
    and last of them, the middle of the tied run. It is None when a best split lies
    at either end of the levels.
    """
    ordered = sorted(pairs)
    levels = [level for level, _ in ordered]

    # Wrong results at each split
    wrong = sum(1 for _, result in ordered if result < 0)
    counts = {0: wrong}
    for position, (level, result) in enumerate(ordered, start=1):
        wrong += 1 if result > 0 else -1
        if position == len(ordered) or levels[position] > level:
            counts[position] = wrong

    least = min(counts.values())
    best = [position for position, count in counts.items() if count == least]
    if best[0] == 0 or best[-1] == len(ordered):
        return None, least
    middles = [(levels[position - 1] + levels[position]) / 2 for position in (best[0], best[-1])]
    return sum(middles) / 2, least


def offset(waveforms):
    """Offset in mV of INP - INN and the disorder of the ramp, from the decisions of every waveform.

    A decision still unresolved at the end of its high phase sat within the latch's
    metastable window of the threshold, so it is left out of the split and counted.
    """
    pairs = []
    notes = []
    unresolved = 0
    for waveform in waveforms:
        for decision in decisions(waveform):
            if decision.result == 0:
                unresolved += 1
                notes.append(f"{_where(decision)} in {waveform.name} is unresolved for {_input(decision)}, left out")
            else:
                pairs.append((decision.input_v * 1e3, decision.result))
    if not pairs and not unresolved:
        raise BenchError(f"no decision in {', '.join(waveform.name for waveform in waveforms)}")

    threshold, disorder = split(pairs) if pairs else (None, None)
    if threshold is None:
        if not pairs:
            notes.append("no decision resolved")
        elif len({result for _, result in pairs}) == 1:
            low = min(level for level, _ in pairs)
            high = max(level for level, _ in pairs)
            notes.append(f"every resolved decision reads {pairs[0][1]:+d} from {low:+.3f} to {high:+.3f} mV, "
                         f"so the offset is outside the searched range")
        else:
            notes.append("the best threshold lies outside the searched range")
    return Figures("offset", {"offset_mv": threshold, "offset_disorder": disorder,
                              "offset_unresolved": unresolved}, notes)


# ENERGY

SUPPLY_CURRENT = "i(vdd)"
CLOCK_CURRENT = "i(vclk)"
ENERGY = COMMON + (SUPPLY_CURRENT, CLOCK_CURRENT)
WARM_UP_PERIODS = 2
MEASURED_PERIODS = 8

# The run at the clock rate of the specification, then the one at 1 GHz, with their figures' suffixes
ENERGY_FILES = ("energy.txt", "energy_1ghz.txt")
ENERGY_SUFFIXES = ("", "_1ghz")

# The review's flash comparator, 143 uW at 1 GS/s, printed beside our energy for comparison
REVIEW_POWER_UW = 143
REVIEW_RATE_GHZ = 1


def review_energy_fj():
    """The review's power per decision, uW over GHz, which is fJ."""
    return REVIEW_POWER_UW / REVIEW_RATE_GHZ


def integral(waveform, column, start, end):
    """The integral of the column from `start` to `end` seconds, trapezoidal between rows."""
    if not waveform.time[0] <= start <= end <= waveform.time[-1]:
        raise BenchError(f"{waveform.name}: {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside the waveform")
    points = [start] + [time for time in waveform.time if start < time < end] + [end]
    values = [waveform.at(column, time) for time in points]
    return sum((values[row] + values[row - 1]) / 2 * (points[row] - points[row - 1]) for row in range(1, len(points)))


def high_phases(waveform):
    """(start, end) of each clock pulse, from the last row at the bottom of the swing before each
    rising crossing to the last row at the top of the swing before the falling crossing after it.

    A clock source that rises to the supply delivers this charge from the supply through a
    CMOS driver's pull-up, on the edge and while the latch then pulls its nodes down.
    """
    clock = waveform.column("v(clk)")
    bottom, top = min(clock), max(clock)
    slack = (top - bottom) * 1e-3
    rises = waveform.crossings("v(clk)", rising=True)
    falls = waveform.crossings("v(clk)", rising=False)
    phases = []
    for rise in rises:
        later = bisect.bisect_right(falls, rise)
        if later == len(falls):
            break
        first = bisect.bisect_left(waveform.time, rise) - 1
        while first > 0 and clock[first] > bottom + slack:
            first -= 1
        last = bisect.bisect_left(waveform.time, falls[later]) - 1
        while last > first and clock[last] < top - slack:
            last -= 1
        phases.append((waveform.time[first], waveform.time[last]))
    return phases


def energy(waveform, suffix=""):
    """Energy per decision over the measured periods after the warm-up ones, with the clock's share
    and the output rises.

    A period runs from the falling clock edge before its decision to the one after it. The supply's
    charge counts over the whole span and the clock source's over its pulses only, both times the
    supply. An ideal source gets back on its falling edge what it gave on the rising one, where a
    driver's pull-down sends it to ground.
    """
    phases = high_phases(waveform)
    needed = WARM_UP_PERIODS + MEASURED_PERIODS
    if len(phases) < needed:
        raise BenchError(f"{waveform.name}: {len(phases)} clock pulses, {needed} needed "
                         f"({WARM_UP_PERIODS} to warm up and {MEASURED_PERIODS} measured)")
    measured = phases[WARM_UP_PERIODS:needed]
    falls = waveform.crossings("v(clk)", rising=False)
    before = bisect.bisect_left(falls, measured[0][0]) - 1
    if before < 0:
        raise BenchError(f"{waveform.name}: no falling clock edge before the first measured pulse")
    start = falls[before]
    end = falls[bisect.bisect_left(falls, measured[-1][1])]

    volts = integral(waveform, "v(vdd)", start, end) / (end - start)
    supply = -integral(waveform, SUPPLY_CURRENT, start, end) * volts
    clock = -sum(integral(waveform, CLOCK_CURRENT, *phase) for phase in measured) * volts
    rises = [time for side in ("v(outp)", "v(outn)") for time in waveform.crossings(side, rising=True)
             if start <= time < end]
    return Figures("energy", {
        f"energy{suffix}_fj": (supply + clock) / MEASURED_PERIODS * 1e15,
        f"energy_clock{suffix}_fj": clock / MEASURED_PERIODS * 1e15,
        f"output_toggles{suffix}": len(rises),
    })


def energies(waveforms):
    """Both clock rates' figures, with the review's energy per decision beside them."""
    if len(waveforms) != len(ENERGY_SUFFIXES):
        raise BenchError(f"{len(waveforms)} energy runs, {len(ENERGY_SUFFIXES)} needed")
    values = {}
    for waveform, suffix in zip(waveforms, ENERGY_SUFFIXES):
        values |= energy(waveform, suffix).values
    return Figures("energy", values | {"review_energy_fj": review_energy_fj()})


# OVERDRIVE

OVERDRIVES_MV = (0.1, 1, 10, 100)


def overdrive_name(overdrive_mv):
    """The figure of one overdrive, in microvolts under 1 mV, as delay_100uv_ps or delay_10mv_ps,
    with p for a decimal point."""
    value = f"{overdrive_mv * 1e3:g}uv" if overdrive_mv < 1 else f"{overdrive_mv:g}mv"
    return f"delay_{value.replace('.', 'p')}_ps"


def overdrive(waveform, overdrives_mv=OVERDRIVES_MV):
    """The worse delay of the two signs at each overdrive, over the marked decisions.

    Each marked decision belongs to the overdrive its input matches within 1 %, and one that
    matches none is a bench error. A decision must still hold its sign just before the next
    rising edge, or at the end of the run after the last one, else its overdrive has no figure.
    One that settles after the falling edge keeps its figure with a note.
    """
    waveform.column(MARK)
    groups = {overdrive_mv: [] for overdrive_mv in overdrives_mv}
    for decision in evaluations(waveform):
        if waveform.at(MARK, decision.rise) <= 0.5:
            continue
        size = abs(decision.input_v) * 1e3
        matched = [overdrive_mv for overdrive_mv in overdrives_mv if abs(size - overdrive_mv) <= overdrive_mv / 100]
        if not matched:
            raise BenchError(f"{waveform.name}: {_where(decision)} has {_input(decision)}, "
                             f"none of the overdrives {', '.join(f'{value:g}' for value in overdrives_mv)} mV")
        groups[matched[0]].append(decision)

    rises = output_rises(waveform)
    values = {}
    notes = []
    for overdrive_mv, marked in groups.items():
        missing = [] if marked else [f"no marked decision at {overdrive_mv:g} mV"]
        worst = 0.0
        for decision in marked:
            delay, note = deciding_delay(decision, rises, waveform.name)
            read = waveform.time[-1] if decision.next_rise is None else decision.next_rise - HELD_READ_LEAD
            held = state(waveform, read)
            if note:
                missing.append(note)
            elif held != polarity(decision, waveform.name):
                missing.append(f"{_where(decision)} held {RESULTS[held]} at {read * 1e9:.3f} ns, {_input(decision)}")
            else:
                worst = max(worst, delay)
                if decision.fall is not None and decision.rise + delay > decision.fall:
                    notes.append(f"{_where(decision)} settled {(decision.rise + delay - decision.fall) * 1e12:.0f} ps "
                                 f"after the falling clock edge, {_input(decision)}")
        notes += missing
        values[overdrive_name(overdrive_mv)] = None if missing else worst * 1e12
    return Figures("overdrive", values, notes)


# KICKBACK

KICKBACK = COMMON + ("v(drive_p)", "v(drive_n)")
SETTLING_PERIODS = 1
KICKBACK_PERIODS = 8
SOURCE_OHM = 1000

# Differences held through a whole run after the first run's 1 mV changing sign every period.
# A flash comparator sees tens to hundreds of millivolts, and a held difference has no source
# step of its own to lag through the 1 kOhm.
KICKBACK_HELD_MV = (10, 100)
KICKBACK_FILES = ("kickback.txt",) + tuple(f"kickback_{held}mv.txt" for held in KICKBACK_HELD_MV)


def kickback(waveform):
    """The largest excursion of INP or INN from its source, of either sign, over the measured periods
    after settling, and the largest of INP less INN from the sources' difference.

    The span runs from the falling clock edge that ends the settling periods over the measured ones.
    """
    falls = waveform.crossings("v(clk)", rising=False)
    needed = SETTLING_PERIODS + KICKBACK_PERIODS
    if len(falls) < needed:
        raise BenchError(f"{waveform.name}: {len(falls)} falling clock edges, {needed} needed "
                         f"({SETTLING_PERIODS} to settle and the end of each of {KICKBACK_PERIODS} measured periods)")
    start, end = falls[SETTLING_PERIODS - 1], falls[needed - 1]
    times = [start] + [time for time in waveform.time if start < time < end] + [end]

    sides = {}
    for side, drive in (("v(inp)", "v(drive_p)"), ("v(inn)", "v(drive_n)")):
        sides[side] = [waveform.at(side, time) - waveform.at(drive, time) for time in times]
    largest = max(abs(excursion) for excursions in sides.values() for excursion in excursions)
    differential = max(abs(p - n) for p, n in zip(sides["v(inp)"], sides["v(inn)"]))
    return Figures("kickback", {"kickback_mv": largest * 1e3, "kickback_differential_mv": differential * 1e3})


def kickbacks(waveforms):
    """The largest of each kickback figure over the runs, with each run's figures in a note."""
    if not waveforms:
        raise BenchError("no kickback run to read")
    runs = [(waveform.name, kickback(waveform).values) for waveform in waveforms]
    worst = {name: max(values[name] for _, values in runs) for name in runs[0][1]}
    notes = [f"{Path(name).name} gives {values['kickback_mv']:.3f} mV on one input and "
             f"{values['kickback_differential_mv']:.3f} mV differential" for name, values in runs]
    return Figures("kickback", worst, notes)


# NOISE

LEVEL = "v(level)"
NOISE = ("time", "v(clk)", "v(outp)", "v(outn)", LEVEL, "v(vdd)")
NOISE_FILE = "noise.txt"
NOISE_FIGURES_FILE = "noise_figures.txt"

# Twenty decisions repeated, at the threshold and at the level on each side of it, 1.6 times the
# .noise sigma, where a fit of sigma learns most. Each level follows a level above the threshold
# as often as one below it, so that memory of the last decision widens the CDF rather than
# moving one side of it.
NOISE_PATTERN = (0, 1, 1, 1, 1, -1, 1, -1, 1, -1, 1, 0, 1, 0, -1, -1, -1, -1, 0, -1)
NOISE_DECISIONS = 1000
NOISE_LEVEL_SIGMAS = 1.6

# The noise-free threshold is bisected between -8 and +8 times the .noise sigma before the run
NOISE_SEARCH_SIGMAS = 8
NOISE_SEARCH_STEPS = 10

# The transient sources hold each value for 50 ps, which also bounds their band. Their changes
# start 2.5 ps off the 5 ps grid of the clock and input edges and the runs' ends, since a change
# that fell on another breakpoint stalled ngspice.
NOISE_STEP_PS = 50
NOISE_DELAY_PS = 2.5

# What the noise deck writes with echo, by name, in SI units
NOISE_FIGURES = ("preamp_gain", "noise_density_v", "noise_model_v", "latch_gm_s", "latch_current_a",
                 "latch_target_a", "latch_pmos_vth_v", "latch_gamma", "latch_node_p_f", "latch_node_n_f",
                 "kelvin", "noise_threshold_v")

# Figures that must be above zero, where the threshold may have either sign
POSITIVE_FIGURES = NOISE_FIGURES[:-1]

# The replica must carry the evaluation current within 1 %, and the two latch nodes must agree
# within 5 %, as they do at the symmetric point a resolved latch would leave
SERVO_TOLERANCE = 0.01
NODE_TOLERANCE = 0.05

FIT_MIN_DECISIONS = 100
FIT_MAX_RELATIVE_ERROR = 0.25
FIT_ITERATIONS = 100


@dataclass(frozen=True)
class Fit:
    """A Gaussian CDF through decisions, in the unit of their levels."""

    sigma: float
    offset: float
    sigma_error: float
    decisions: int


def normal_cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def normal_density(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


def separated(groups):
    """True when some level parts the decisions, every +1 at or above it and every -1 at or below it.

    Such a record has no finite sigma, since a steeper CDF always fits it better.
    """
    levels = sorted(groups)
    total_low = sum(count - ones for count, ones in groups.values())
    ones_below = 0
    lows_above = total_low
    for level in levels:
        count, ones = groups[level]
        lows_above -= count - ones
        if ones_below == 0 and lows_above == 0:
            return True
        ones_below += ones
    return False


def cdf_fit(pairs, min_decisions=FIT_MIN_DECISIONS, max_relative_error=FIT_MAX_RELATIVE_ERROR):
    """Sigma and offset of the Gaussian CDF that best explains (level, result) pairs, by maximum likelihood.

    A result is +1 or -1, and P(+1 at x) = Phi((x - offset) / sigma). Fisher scoring runs on
    the slope 1 / sigma and the intercept -offset / sigma, where the log-likelihood is concave.
    The standard error of sigma comes from the Fisher information at the optimum.
    """
    groups = {}
    for level, result in pairs:
        if result not in (1, -1) or not math.isfinite(level):
            raise BenchError(f"a decision of {result!r} at {level!r}, where +1 or -1 at a finite level is needed")
        count, ones = groups.get(level, (0, 0))
        groups[level] = (count + 1, ones + (result > 0))

    total = sum(count for count, _ in groups.values())
    if total < min_decisions:
        raise BenchError(f"{total} decisions, at least {min_decisions} needed for a CDF fit")
    if separated(groups):
        raise BenchError(f"the {total} decisions part cleanly at one level, so they give no sigma")

    levels = sorted(groups)
    spread = max(levels) - min(levels)
    slope, intercept = 1 / spread, 0.0

    def likelihood(slope, intercept):
        found = 0.0
        for level, (count, ones) in groups.items():
            probability = min(max(normal_cdf(slope * level + intercept), 1e-300), 1 - 1e-16)
            found += ones * math.log(probability) + (count - ones) * math.log(1 - probability)
        return found

    for _ in range(FIT_ITERATIONS):
        score_slope = score_intercept = 0.0
        information = [0.0, 0.0, 0.0]
        for level, (count, ones) in groups.items():
            z = slope * level + intercept
            probability = min(max(normal_cdf(z), 1e-300), 1 - 1e-16)
            density = normal_density(z)
            spread_of_result = probability * (1 - probability)
            residual = density * (ones - count * probability) / spread_of_result
            weight = count * density ** 2 / spread_of_result
            score_slope += residual * level
            score_intercept += residual
            information[0] += weight * level * level
            information[1] += weight * level
            information[2] += weight
        determinant = information[0] * information[2] - information[1] ** 2
        step_slope = (information[2] * score_slope - information[1] * score_intercept) / determinant
        step_intercept = (information[0] * score_intercept - information[1] * score_slope) / determinant

        # Halve a step that lowers the likelihood
        before = likelihood(slope, intercept)
        scale = 1.0
        while likelihood(slope + scale * step_slope, intercept + scale * step_intercept) < before and scale > 1e-6:
            scale /= 2
        slope += scale * step_slope
        intercept += scale * step_intercept
        if abs(step_slope) <= 1e-10 * abs(slope) and abs(step_intercept) <= 1e-10 * (abs(intercept) + abs(slope) * spread):
            break
    else:
        raise BenchError(f"the CDF fit of {total} decisions did not settle in {FIT_ITERATIONS} steps")

    if slope <= 0:
        raise BenchError(f"the {total} decisions turn to -1 as the level rises")
    sigma = 1 / slope
    offset = -intercept / slope
    if not min(levels) <= offset <= max(levels):
        raise BenchError(f"the fitted offset {offset:.6g} lies outside the levels "
                         f"{min(levels):.6g} to {max(levels):.6g}, so sigma is extrapolated")
    sigma_error = math.sqrt(information[2] / determinant) / slope ** 2
    if sigma_error > max_relative_error * sigma:
        raise BenchError(f"sigma {sigma:.6g} has a standard error of {100 * sigma_error / sigma:.1f} %, "
                         f"above the {100 * max_relative_error:g} % a fit may have")
    return Fit(sigma, offset, sigma_error, total)


def read_figures(path, names):
    """The `name = value` lines of a file a deck wrote with echo, each of `names` once and nothing else."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 3 or words[1] != "=":
            raise BenchError(f"{path} line {number}: not a `name = value` line: {line.strip()[:80]}")
        name, _, value = words
        if name not in names:
            raise BenchError(f"{path} line {number}: unknown figure {name}")
        if name in found:
            raise BenchError(f"{path} line {number}: {name} is given twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{path} line {number}: {name} is not a number: {value}") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{path} line {number}: {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return found


def latch_factor(figures):
    """The StrongARM's integration factor 4 gamma / ((gm/ID) |Vthp|) of its input pair."""
    return 4 * figures["latch_gamma"] / (figures["latch_gm_s"] / figures["latch_current_a"] * figures["latch_pmos_vth_v"])


def latch_node_f(figures):
    """The capacitance of one latch node, the mean of the two."""
    return (figures["latch_node_p_f"] + figures["latch_node_n_f"]) / 2


def latch_noise_v(figures):
    """The latch's noise referred to the comparator input, in V rms.

    The differential kT/C of its two integration nodes, times the integration factor,
    over the preamplifier's gain.
    """
    variance = 2 * BOLTZMANN * figures["kelvin"] / latch_node_f(figures) * latch_factor(figures)
    return math.sqrt(variance) / figures["preamp_gain"]


def noise(waveform, figures):
    """The fitted input noise of the decisions, the .noise model's sigma, the latch's estimate and
    their root-sum-square, in mV rms.

    A decision still unresolved at the falling edge sat within the latch's metastable window,
    so it is left out of the fit and counted.
    """
    for name in NOISE_FIGURES:
        if name not in figures:
            raise BenchError(f"no figure {name} from the noise deck")
    for name in POSITIVE_FIGURES:
        if not figures[name] > 0:
            raise BenchError(f"{name} is {figures[name]:.6g} in the noise deck, where it must be above zero")
    target = figures["latch_target_a"]
    if abs(figures["latch_current_a"] - target) > SERVO_TOLERANCE * target:
        raise BenchError(f"the latch replica carries {figures['latch_current_a'] * 1e6:.3f} uA, "
                         f"not its evaluation current of {target * 1e6:.3f} uA")
    nodes = figures["latch_node_p_f"], figures["latch_node_n_f"]
    if abs(nodes[0] - nodes[1]) > NODE_TOLERANCE * max(nodes):
        raise BenchError(f"the latch nodes measure {nodes[0] * 1e15:.3f} and {nodes[1] * 1e15:.3f} fF, "
                         f"more than {100 * NODE_TOLERANCE:g} % apart, so the latch was not at its symmetric point")

    waveform.column(LEVEL)
    made = decisions(waveform, LEVEL)
    resolved = [(decision.input_v * 1e3, decision.result) for decision in made if decision.result != 0]
    unresolved = len(made) - len(resolved)
    fit = cdf_fit(resolved)

    latch = latch_noise_v(figures) * 1e3
    notes = [f"{unresolved} decisions unresolved at the falling edge, left out of the fit"] if unresolved else []
    return Figures("noise", {
        "noise_mv_rms": fit.sigma,
        "noise_error_mv_rms": fit.sigma_error,
        "noise_offset_mv": fit.offset,
        "noise_threshold_mv": figures["noise_threshold_v"] * 1e3,
        "noise_model_mv_rms": figures["noise_model_v"] * 1e3,
        "noise_density_nv": figures["noise_density_v"] * 1e9,
        "latch_noise_mv_rms": latch,
        "latch_factor": latch_factor(figures),
        "latch_node_ff": latch_node_f(figures) * 1e15,
        "preamp_gain": figures["preamp_gain"],
        "noise_total_mv_rms": math.hypot(fit.sigma, latch),
        "noise_decisions": fit.decisions,
        "noise_unresolved": unresolved,
    }, notes)
