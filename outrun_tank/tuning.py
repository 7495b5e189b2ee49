import numpy as np

from .errors import MeasurementError
from .timing import rising_crossings

TAIL_WINDOW = 100e-9
CENTRE_FREQUENCY = 416e6


def tail(time, window=TAIL_WINDOW):
    if time[-1] - time[0] < window:
        raise MeasurementError(f"record is {(time[-1] - time[0]) * 1e9:.1f} ns, shorter than {window * 1e9:.0f} ns")
    return time >= time[-1] - window


def oscillation_frequency(time, differential, window=TAIL_WINDOW):
    inside = tail(time, window)
    voltage = differential[inside]
    # measured about the mean so that a standing offset cannot hide the crossings
    crossings = rising_crossings(time[inside], voltage - voltage.mean(), 0.0)
    if len(crossings) < 2:
        raise MeasurementError(f"fewer than two rising zero crossings in the last {window * 1e9:.0f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def tail_amplitude(grid, envelope, window=TAIL_WINDOW):
    return float(np.median(envelope[tail(grid, window)]))


def band_interval(frequencies):
    return min(frequencies), max(frequencies)


def chained_intervals(intervals):
    chains = []
    for low, high in sorted(intervals):
        if chains and low <= chains[-1][1]:
            chains[-1][1] = max(chains[-1][1], high)
        else:
            chains.append([low, high])
    return [tuple(chain) for chain in chains]


def continuous_range(intervals, frequency=CENTRE_FREQUENCY):
    chains = chained_intervals(intervals)
    for low, high in chains:
        if low <= frequency <= high:
            return low, high
    covered = ", ".join(f"{low / 1e6:.2f} to {high / 1e6:.2f} MHz" for low, high in chains)
    raise MeasurementError(f"no continuous tuning range holds {frequency / 1e6:.0f} MHz (bands cover {covered})")
