import math
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

DATA_RISE_FRACTION = 0.1
DATA_FALL_FRACTION = 0.9
HIGH_FRACTION = 0.9
LOW_FRACTION = 0.1
STEADY_WINDOW = 100e-9
# an oscillator that never starts leaves only numerical noise on the envelope
STEADY_FLOOR = 1e-3
# the envelope lags the data, so a rise may complete just after the data has fallen again
RISE_SLACK = 5e-9


class EnvelopeNeverHigh(MeasurementError):
    """The envelope never reaches 0.9 A inside a data pulse."""


@dataclass
class Pulse:
    rise: float
    fall: float

    @property
    def width(self):
        return self.fall - self.rise


def _interpolate(time, difference, indices):
    fraction = difference[indices] / (difference[indices] - difference[indices + 1])
    return time[indices] + fraction * (time[indices + 1] - time[indices])


def crossing(time, values, level, index):
    before = values[index] - level
    after = values[index + 1] - level
    return float(time[index] + before / (before - after) * (time[index + 1] - time[index]))


def rising_crossings(time, values, level):
    difference = values - level
    indices = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    return _interpolate(time, difference, indices)


def falling_crossings(time, values, level):
    difference = values - level
    indices = np.flatnonzero((difference[:-1] > 0) & (difference[1:] <= 0))
    return _interpolate(time, difference, indices)


def data_pulses(time, data, supply):
    rises = rising_crossings(time, data, DATA_RISE_FRACTION * supply)
    falls = falling_crossings(time, data, DATA_FALL_FRACTION * supply)

    pulses = []
    for number, rise in enumerate(rises):
        following = falls[falls > rise]
        fall = following[0] if len(following) else math.inf
        if number + 1 < len(rises) and fall > rises[number + 1]:
            raise MeasurementError(f"data pulse at {rise * 1e9:.3f} ns never reaches 90 % of the supply")
        pulses.append(Pulse(float(rise), float(fall)))
    if not pulses:
        raise MeasurementError("data never rises")
    return pulses


def longest_pulse(pulses):
    ended = [pulse for pulse in pulses if math.isfinite(pulse.fall)]
    if not ended:
        raise MeasurementError("no data pulse falls again")
    return max(ended, key=lambda pulse: pulse.width)


def steady_amplitude(grid, envelope, pulse, window=STEADY_WINDOW):
    if pulse.width < window:
        raise MeasurementError(
            f"longest data pulse is {pulse.width * 1e9:.1f} ns, shorter than the {window * 1e9:.0f} ns amplitude window"
        )
    inside = (grid >= pulse.fall - window) & (grid <= pulse.fall)
    if not np.any(inside):
        raise MeasurementError(f"no envelope samples before the data fall at {pulse.fall * 1e9:.3f} ns")
    amplitude = float(np.median(envelope[inside]))
    if not amplitude >= STEADY_FLOOR:
        raise MeasurementError(
            f"no steady amplitude, the envelope's median is {amplitude * 1e3:.3g} mV over the last "
            f"{window * 1e9:.0f} ns before the data fall at {pulse.fall * 1e9:.3f} ns"
        )
    return amplitude


def rise_time(grid, envelope, pulse, amplitude, slack=RISE_SLACK):
    level = HIGH_FRACTION * amplitude
    deadline = pulse.fall + slack
    candidates = np.flatnonzero((grid >= pulse.rise) & (grid <= deadline) & (envelope >= level))
    if not len(candidates):
        raise EnvelopeNeverHigh(
            f"envelope never reaches 0.9 A after the data rise at {pulse.rise * 1e9:.3f} ns "
            f"(searched up to {min(deadline, grid[-1]) * 1e9:.3f} ns)"
        )

    index = candidates[0]
    if index == 0 or envelope[index - 1] >= level:
        return 0.0
    return max(crossing(grid, envelope, level, index - 1), pulse.rise) - pulse.rise


def fall_time(grid, envelope, start, stop, amplitude):
    high = HIGH_FRACTION * amplitude
    low = LOW_FRACTION * amplitude
    window = np.flatnonzero((grid >= start) & (grid < stop))
    if not len(window):
        raise MeasurementError(f"no envelope samples between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    first, last = window[0], window[-1]

    above = np.flatnonzero(envelope[first:last + 1] >= high)
    if not len(above):
        raise EnvelopeNeverHigh(f"envelope never reaches 0.9 A in the pulse from {start * 1e9:.3f} ns")
    leaving = first + above[-1]
    if leaving == last:
        raise MeasurementError(f"envelope is still at 0.9 A or more at {grid[last] * 1e9:.3f} ns, it never falls")

    below = np.flatnonzero(envelope[leaving + 1:last + 1] <= low)
    if not len(below):
        raise MeasurementError(
            f"envelope never falls to 0.1 A between {grid[leaving] * 1e9:.3f} and {grid[last] * 1e9:.3f} ns"
        )
    arriving = leaving + 1 + below[0]
    return crossing(grid, envelope, low, arriving - 1) - crossing(grid, envelope, high, leaving)


def edge_times(grid, envelope, pulses, amplitude, slack=RISE_SLACK, note=None):
    # with a note, a one that never reaches 0.9 A is a slow circuit and not a broken record: its rise is
    # taken to the data fall, so the row fails with a figure, and its fall is left out if it has no 0.9 A point
    rises = []
    falls = []
    for number, pulse in enumerate(pulses):
        if not math.isfinite(pulse.fall):
            raise MeasurementError(f"data pulse at {pulse.rise * 1e9:.3f} ns never falls")
        stop = pulses[number + 1].rise if number + 1 < len(pulses) else math.inf

        try:
            rises.append(rise_time(grid, envelope, pulse, amplitude, slack))
        except EnvelopeNeverHigh:
            if note is None:
                raise
            rises.append(pulse.width)
            note(f"one at {pulse.rise * 1e9:.1f} ns: envelope never reached 90% before data fell, "
                 f"rise taken as {pulse.width * 1e9:.1f} ns to the data fall")
            try:
                falls.append(fall_time(grid, envelope, pulse.rise, stop, amplitude))
            except EnvelopeNeverHigh:
                note(f"one at {pulse.rise * 1e9:.1f} ns: no fall time, the envelope never reached 90% "
                     f"before the next data rise")
            continue

        falls.append(fall_time(grid, envelope, pulse.rise, stop, amplitude))
    return rises, falls


def data_rate(rises, falls):
    if not rises or not falls:
        raise MeasurementError(f"{len(rises)} rise and {len(falls)} fall times, no data rate follows")
    slowest = max(rises) + max(falls)
    if slowest <= 0:
        raise MeasurementError("rise and fall times add up to nothing, no data rate follows")
    return 0.75 / slowest
