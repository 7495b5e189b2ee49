import math

import numpy as np

from .errors import MeasurementError
from .timing import rising_crossings

SETTLE = 15e-9
GROUP_CYCLES = 4

# the zero-phase band-pass spreads the tank's collapse about 5 ns back from the data fall,
# so groups that reach into it read the filter's ringing and not the carrier
FILTER_GUARD = 5e-9


def group_frequencies(crossings, cycles=GROUP_CYCLES):
    """Frequency of every run of CYCLES consecutive carrier periods."""
    if len(crossings) <= cycles:
        return np.array([])
    spans = crossings[cycles:] - crossings[:-cycles]
    return cycles / spans


def carrier_frequencies(grid, carrier, pulses, settle=SETTLE, cycles=GROUP_CYCLES, guard=FILTER_GUARD):
    """Group frequencies of the carrier inside every data pulse, from SETTLE after its rise to GUARD before its fall."""
    return [frequencies for _, frequencies in carrier_groups(grid, carrier, pulses, settle, cycles, guard)]


def carrier_groups(grid, carrier, pulses, settle=SETTLE, cycles=GROUP_CYCLES, guard=FILTER_GUARD):
    """Start time and frequency of every group of CYCLES carrier periods, one pair of arrays a data pulse."""
    found = []
    for pulse in pulses:
        if not math.isfinite(pulse.fall):
            raise MeasurementError(f"data pulse at {pulse.rise * 1e9:.3f} ns never falls")
        start = pulse.rise + settle
        stop = pulse.fall - guard
        inside = (grid >= start) & (grid <= stop)
        crossings = rising_crossings(grid[inside], carrier[inside], 0.0)
        frequencies = group_frequencies(crossings, cycles)
        if not len(frequencies):
            raise MeasurementError(
                f"fewer than {cycles + 1} carrier cycles between {start * 1e9:.3f} and {stop * 1e9:.3f} ns"
            )
        found.append((crossings[: len(frequencies)], frequencies))
    if not found:
        raise MeasurementError("no data pulse to measure the carrier in")
    return found


def carrier_spread(frequencies):
    every = np.concatenate(frequencies)
    return float(every.max() - every.min())


def peak_ratio(grid, envelope, pulse, amplitude):
    """Largest envelope inside one data pulse over the steady amplitude."""
    inside = (grid >= pulse.rise) & (grid <= pulse.fall)
    if not np.any(inside):
        raise MeasurementError(f"no envelope samples inside the pulse at {pulse.rise * 1e9:.3f} ns")
    if not amplitude > 0:
        raise MeasurementError(f"steady amplitude {amplitude} is not positive")
    return float(envelope[inside].max() / amplitude)
