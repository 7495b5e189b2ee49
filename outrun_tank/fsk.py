import math
import sys
from dataclasses import dataclass

import numpy as np

from . import post
from .envelope import differential_envelope
from .errors import MeasurementError
from .rawfile import read_raw
from .supply import delivered_power, energy
from .timing import STEADY_WINDOW, crossing, falling_crossings, rising_crossings

SKIP = 25e-9
# a record that stops at the end of the last bit may stop a rounding error short of it
END_SLACK = 1e-12
MINIMUM_CROSSINGS = 20
GROUP_CYCLES = 4
GRID_STEP = 1e-9
# a four-cycle group is placed at its centre and reaches about two cycles to either side
GROUP_REACH = 5e-9
SETTLE_FRACTION = 0.1
SETTLED_WINDOW = 30e-9
MODE_FRACTION = 0.1
# the low tone settles over about a microsecond after mode rises, so the zeros of the pattern's
# second half give its settled value
SETTLED_HALF = 0.5
LEAST_SETTLED_ZEROS = 3
FINE_BAND = 0.05e6
START_FRACTION = 0.9
DATA_FRACTION = 0.5


def zero_crossings(time, differential):
    """Interpolated time of every sign change, rising and falling, in order."""
    positive = differential >= 0
    indices = np.flatnonzero(positive[:-1] != positive[1:])
    before = differential[indices]
    after = differential[indices + 1]
    return time[indices] + before / (before - after) * (time[indices + 1] - time[indices])


def half_period(crossings):
    """Least-squares time between consecutive crossings, fitted against the crossing index.

    A third term alternates between rising and falling crossings, so an offset of the
    differential that shifts them apart does not bias the period.
    """
    index = np.arange(len(crossings), dtype=float)
    design = np.column_stack([np.ones_like(index), index - index.mean(), (-1.0) ** index])
    solution = np.linalg.lstsq(design, crossings - crossings[0], rcond=None)[0]
    return float(solution[1])


def bit_frequencies(time, differential, start, bit_period, count, skip=SKIP):
    """Frequency of every bit from its crossings after SKIP, NaN where too few crossings fall in it."""
    end = start + count * bit_period
    if time[-1] < end - END_SLACK:
        raise MeasurementError(f"record ends at {time[-1] * 1e9:.1f} ns, before the last bit ends at {end * 1e9:.1f} ns")
    crossings = zero_crossings(time, differential)
    frequencies = np.full(count, np.nan)
    for number in range(count):
        begin = start + number * bit_period + skip
        inside = crossings[(crossings >= begin) & (crossings <= begin - skip + bit_period)]
        if len(inside) >= MINIMUM_CROSSINGS:
            frequencies[number] = 1 / (2 * half_period(inside))
    return frequencies


def tone_middle(frequencies):
    """Middle of the two clusters of bit frequencies, halfway between their medians.

    The split is the one that leaves the least absolute deviation from the two medians, so a bit
    far from both tones, such as one read while the oscillator was still starting, does not move it.
    """
    valid = np.sort(frequencies[np.isfinite(frequencies)])
    if len(valid) < 2:
        raise MeasurementError(f"{len(valid)} bit decoded, a middle needs two")

    def spread(values):
        return np.abs(values - np.median(values)).sum()

    split = min(range(1, len(valid)), key=lambda index: spread(valid[:index]) + spread(valid[index:]))
    return float((np.median(valid[:split]) + np.median(valid[split:])) / 2)


@dataclass
class Decoded:
    frequencies: np.ndarray
    middle: float

    @property
    def bits(self):
        """1 for the high tone, 0 for the low tone and -1 where the bit had too few crossings."""
        bits = np.where(self.frequencies > self.middle, 1, 0)
        return np.where(np.isfinite(self.frequencies), bits, -1)

    def errors(self, reference):
        reference = np.asarray(reference)
        if len(reference) != len(self.frequencies):
            raise MeasurementError(f"{len(self.frequencies)} bits decoded against a reference of {len(reference)}")
        return int(np.count_nonzero(self.bits != reference))

    def tone(self, value):
        chosen = self.frequencies[self.bits == value]
        if not len(chosen):
            raise MeasurementError(f"no bit decoded as {value}")
        return float(chosen.mean())

    def text(self):
        return "".join("x" if bit < 0 else str(bit) for bit in self.bits)


def demodulate(record, start, bit_period, count, skip=SKIP):
    differential = record.vector("v(antp)") - record.vector("v(antn)")
    frequencies = bit_frequencies(record.time, differential, start, bit_period, count, skip)
    return Decoded(frequencies, tone_middle(frequencies))


def sent_bits(record, start, bit_period, count):
    """Data at the middle of every bit against half the supply."""
    middles = start + (np.arange(count) + 0.5) * bit_period
    data = np.interp(middles, record.time, record.vector("v(data)"))
    supply = np.interp(middles, record.time, record.vector("v(vdd)"))
    return (data > DATA_FRACTION * supply).astype(int)


def decode(path, start, bit_period, reference):
    """Decodes the bits from START in the record at PATH, after checking that its data sends REFERENCE."""
    return decode_record(read_raw(path), path, start, bit_period, reference)


def decode_record(record, path, start, bit_period, reference):
    count = len(reference)
    with post.about(path):
        sent = sent_bits(record, start, bit_period, count)
        if not np.array_equal(sent, reference):
            raise MeasurementError(f"data from {start * 1e9:.1f} ns sends {''.join(map(str, sent))}, "
                                   f"not the expected {''.join(map(str, reference))}")
        return demodulate(record, start, bit_period, count)


@dataclass
class Hold:
    start: float
    stop: float
    level: int
    edge: bool

    @property
    def length(self):
        return self.stop - self.start


def data_holds(time, data, supply, begin, end):
    """Spans of constant data between BEGIN and END, split at data crossing half the supply."""
    level = DATA_FRACTION * np.interp(begin, time, supply)
    edges = sorted([(float(edge), 1) for edge in rising_crossings(time, data, level)]
                   + [(float(edge), 0) for edge in falling_crossings(time, data, level)])
    holds = []
    start, value, edge = begin, int(np.interp(begin, time, data) > level), False
    for moment, following in edges:
        if moment <= begin or moment >= end:
            continue
        holds.append(Hold(start, moment, value, edge))
        start, value, edge = moment, following, True
    holds.append(Hold(start, end, value, edge))
    return holds


def record_holds(record, begin=None, end=None):
    time = record.time
    return data_holds(time, record.vector("v(data)"), record.vector("v(vdd)"),
                      time[0] if begin is None else begin, time[-1] if end is None else end)


def sampled_groups(time, differential, begin, end, cycles=GROUP_CYCLES, step=GRID_STEP):
    """Four-cycle frequencies between BEGIN and END, sampled on a fixed grid of STEP.

    Each group is placed at its centre and the frequencies are interpolated onto multiples of
    STEP, so two runs at different time steps give samples at the same instants although the
    phase of a tone that runs on drifts between them.
    """
    inside = (time >= begin) & (time <= end)
    crossings = rising_crossings(time[inside], differential[inside], 0.0)
    if len(crossings) <= cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 2} carrier cycles between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    centres = (crossings[cycles:] + crossings[:-cycles]) / 2
    frequencies = cycles / (crossings[cycles:] - crossings[:-cycles])
    grid = np.arange(math.ceil(centres[0] / step), math.floor(centres[-1] / step) + 1) * step
    return grid, np.interp(grid, centres, frequencies)


def settled(times, hold, skip=SKIP, reach=GROUP_REACH):
    return (times >= hold.start + skip) & (times <= hold.stop - reach)


def tone_values(times, frequencies, holds, skip=SKIP, reach=GROUP_REACH):
    """Mean of the sampled frequencies of each tone from SKIP after every data edge to a group's reach before the next."""
    values = {}
    for level in (0, 1):
        chosen = [frequencies[settled(times, hold, skip, reach)] for hold in holds if hold.edge and hold.level == level]
        chosen = np.concatenate(chosen) if chosen else np.array([])
        if not len(chosen):
            raise MeasurementError(f"no settled sample of the {'high' if level else 'low'} tone after a data edge")
        values[level] = float(chosen.mean())
    return values[0], values[1]


@dataclass
class Settle:
    edge: float
    level: int
    time: float
    settled_value: float
    reached: bool


def tone_settle(times, frequencies, holds, spacing, fraction=SETTLE_FRACTION, window=SETTLED_WINDOW, reach=GROUP_REACH):
    """Time from every data edge until the sampled frequency stays within FRACTION of SPACING of its settled value.

    The settled value is the median over the last WINDOW of the hold. Groups are placed at their
    centres, so an instant step already reads about two cycles of settling.
    """
    band = fraction * abs(spacing)
    found = []
    for hold in holds:
        if not hold.edge:
            continue
        inside = np.flatnonzero((times >= hold.start) & (times <= hold.stop - reach))
        tail = inside[times[inside] >= hold.stop - reach - window]
        if hold.length < 2 * window or len(tail) < 2:
            raise MeasurementError(f"hold from {hold.start * 1e9:.1f} ns is {hold.length * 1e9:.1f} ns, "
                                   f"too short to settle and be read")
        value = float(np.median(frequencies[tail]))
        distance = np.abs(frequencies[inside] - value) - band
        outside = np.flatnonzero(distance > 0)
        if not len(outside):
            found.append(Settle(hold.start, hold.level, 0.0, value, True))
            continue
        last = outside[-1]
        if last == len(inside) - 1:
            found.append(Settle(hold.start, hold.level, hold.length, value, False))
            continue
        here, following = inside[last], inside[last + 1]
        share = distance[last] / (distance[last] - distance[last + 1])
        moment = times[here] + share * (times[following] - times[here])
        found.append(Settle(hold.start, hold.level, max(moment - hold.start, 0.0), value, True))
    if not found:
        raise MeasurementError("no data edge to settle after")
    return found


def longest_hold(holds, level, window=STEADY_WINDOW):
    chosen = [hold for hold in holds if hold.level == level]
    if not chosen:
        raise MeasurementError(f"data never {'high' if level else 'low'}")
    longest = max(chosen, key=lambda hold: hold.length)
    if longest.length < window:
        raise MeasurementError(f"longest {'high' if level else 'low'} hold is {longest.length * 1e9:.1f} ns, "
                               f"shorter than the {window * 1e9:.0f} ns amplitude window")
    return longest


def steady_envelope(grid, envelope, hold, window=STEADY_WINDOW):
    inside = (grid >= hold.stop - window) & (grid <= hold.stop)
    if not np.any(inside):
        raise MeasurementError(f"no envelope samples before {hold.stop * 1e9:.1f} ns")
    return float(np.median(envelope[inside]))


def mode_rise(record):
    """Time that mode crosses MODE_FRACTION of the supply, rising."""
    time = record.time
    supply = record.vector("v(vdd)")
    crossings = rising_crossings(time, record.vector("v(mode)"), MODE_FRACTION * float(np.median(supply)))
    if len(crossings) != 1:
        raise MeasurementError(f"mode rises {len(crossings)} times, once expected")
    return float(crossings[0])


@dataclass
class Start:
    time: float
    reached: bool


def start_time(grid, envelope, rise, amplitude, deadline, fraction=START_FRACTION):
    """From mode's rise until the envelope first reaches FRACTION of AMPLITUDE, looked for up to DEADLINE.

    An envelope that stays below is read as taking until the deadline, so a slow start
    still gives a figure to judge.
    """
    if not amplitude > 0:
        raise MeasurementError(f"steady amplitude {amplitude} is not positive")
    inside = np.flatnonzero((grid >= rise) & (grid <= deadline) & (envelope >= fraction * amplitude))
    if not len(inside):
        return Start(deadline - rise, False)
    index = inside[0]
    if index == 0 or grid[index - 1] < rise:
        return Start(max(grid[index] - rise, 0.0), True)
    moment = crossing(grid, envelope, fraction * amplitude, index - 1)
    return Start(max(moment - rise, 0.0), True)


def average_power(record, begin, end):
    power = delivered_power(record.vector("v(vdd)"), record.vector("i(vsupply)"))
    return energy(record.time, power, begin, end) / (end - begin)


@dataclass
class ModeSettle:
    settled: float
    first_offset: float
    time: float
    fine_time: float


def mode_settle(decoded, reference, start, bit_period, rise, fraction=SETTLE_FRACTION, fine_band=FINE_BAND):
    """The low tone of the zeros after mode rises against its settled value, from the pattern's bit frequencies.

    The settled value is the median of the zeros of the pattern's second half. A settle time runs
    from mode's rise to the start of the first zero from which every zero reads within the band
    (FRACTION of the spacing of the two tones, or FINE_BAND), so it is read to a whole bit and is
    never shorter than the time from mode's rise to the pattern. A last zero still outside the band
    gives the time to the pattern's end.
    """
    reference = np.asarray(reference)
    frequencies = np.asarray(decoded.frequencies)
    if len(reference) != len(frequencies):
        raise MeasurementError(f"{len(frequencies)} bit frequencies against a reference of {len(reference)}")
    zeros = np.flatnonzero(reference == 0)
    if not len(zeros):
        raise MeasurementError("the pattern holds no zero")
    later = frequencies[zeros[int(len(zeros) * SETTLED_HALF):]]
    later = later[np.isfinite(later)]
    if len(later) < LEAST_SETTLED_ZEROS:
        raise MeasurementError(f"{len(later)} zeros of the pattern's second half decoded, "
                               f"{LEAST_SETTLED_ZEROS} give the settled low tone")
    settled = float(np.median(later))
    first = frequencies[zeros[0]]
    if not np.isfinite(first):
        raise MeasurementError(f"the first zero, from {(start + zeros[0] * bit_period) * 1e9:.1f} ns, has too few "
                               "crossings to read its tone")
    spacing = decoded.tone(1) - decoded.tone(0)
    if not spacing > 0:
        raise MeasurementError(f"the high tone reads {spacing / 1e6:.3f} MHz from the low one, not above it")

    def settle_time(band):
        # a zero that could not be read counts as unsettled
        outside = ~(np.abs(frequencies[zeros] - settled) <= band)
        if outside[-1]:
            return start + len(reference) * bit_period - rise
        following = np.flatnonzero(outside)[-1] + 1 if outside.any() else 0
        return start + zeros[following] * bit_period - rise

    return ModeSettle(settled, float(first - settled), settle_time(fraction * spacing), settle_time(fine_band))


@dataclass
class PatternFigures:
    decoded: Decoded
    amplitude_low: float
    amplitude_high: float
    start: Start
    power: float
    mode_settle: ModeSettle

    @property
    def amplitude_step(self):
        """Difference of the two tones' steady envelopes against their mean."""
        return abs(self.amplitude_high - self.amplitude_low) / ((self.amplitude_high + self.amplitude_low) / 2)


def pattern_figures(path, start, bit_period, reference):
    """Bits, tone amplitudes, start, the low tone's settle after mode rises and average power of a PRBS record in FSK mode."""
    record = read_raw(path)
    decoded = decode_record(record, path, start, bit_period, reference)
    stop = start + len(reference) * bit_period
    if record.time[-1] >= stop - END_SLACK:
        stop = min(stop, float(record.time[-1]))
    with post.about(path):
        rise = mode_rise(record)
        if rise >= start:
            raise MeasurementError(f"mode rises at {rise * 1e9:.1f} ns, not before the pattern at {start * 1e9:.1f} ns")
        holds = record_holds(record, rise, stop)
        grid, envelope = differential_envelope(record.time, record.vector("v(antp)"), record.vector("v(antn)"))
        low = steady_envelope(grid, envelope, longest_hold(holds, 0))
        high = steady_envelope(grid, envelope, longest_hold(holds, 1))
        # the oscillator starts in the tone that data holds when mode rises
        first = holds[0]
        started = start_time(grid, envelope, rise, high if first.level else low, first.stop)
        power = average_power(record, start, stop)
        settle = mode_settle(decoded, reference, start, bit_period, rise)
    if not started.reached:
        print(f"{path}: envelope never reached {START_FRACTION:.0%} of its steady amplitude before data moved at "
              f"{first.stop * 1e9:.1f} ns, start taken as {started.time * 1e9:.1f} ns", file=sys.stderr)
    return PatternFigures(decoded, low, high, started, power, settle)
