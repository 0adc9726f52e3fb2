import bisect
import math
from dataclasses import dataclass, field
from pathlib import Path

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


def evaluations(waveform):
    """A Decision for every rising clock edge. An edge with no falling edge after it has no result."""
    rises = waveform.crossings("v(clk)", rising=True)
    falls = waveform.crossings("v(clk)", rising=False)
    found = []
    for index, rise in enumerate(rises):
        later = bisect.bisect_right(falls, rise)
        fall = falls[later] if later < len(falls) else None
        next_rise = rises[index + 1] if index + 1 < len(rises) else None
        input_v = waveform.at("v(inp)", rise) - waveform.at("v(inn)", rise)
        result = None if fall is None else state(waveform, fall)
        found.append(Decision(index, rise, fall, next_rise, input_v, result))
    return found


def decisions(waveform):
    """The evaluations that have a falling edge after them, and so a result."""
    return [decision for decision in evaluations(waveform) if decision.result is not None]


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

    rises = {side: waveform.crossings(side, rising=True) for side in ("v(outp)", "v(outn)")}
    worst = 0.0
    notes = []
    for decision in marked:
        side = "v(outp)" if polarity(decision, waveform.name) > 0 else "v(outn)"
        end = math.inf if decision.next_rise is None else decision.next_rise
        inside = [time for time in rises[side] if decision.rise <= time < end]
        if inside:
            worst = max(worst, inside[0] - decision.rise)
        else:
            notes.append(f"{_where(decision)} did not rise on {side}, {_input(decision)}")
    return Figures("delay", {"delay_ps": None if notes else worst * 1e12}, notes)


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
