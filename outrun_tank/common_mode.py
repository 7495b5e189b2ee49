from dataclasses import dataclass

import numpy as np
from scipy import signal

from .envelope import SAMPLE_STEP, resample
from .errors import MeasurementError
from .timing import crossing

# The common mode carries ripple at twice the carrier (740 to 930 MHz over the bands), which a zero-phase
# Bessel low-pass removes. A Butterworth rings on the boost's kick of a few ns and reads its peak 10% high.
CUTOFF = 200e6
FILTER_ORDER = 4
SETTLE_BAND = 20e-3


@dataclass
class CommonModeStep:
    overshoot: float
    settle: float
    settled: bool


def common_mode(time, positive, negative, step=SAMPLE_STEP, cutoff=CUTOFF, order=FILTER_ORDER):
    grid, middle = resample(time, (positive + negative) / 2, step)
    sections = signal.bessel(order, cutoff, btype="lowpass", output="sos", norm="mag", fs=1 / step)
    return grid, signal.sosfiltfilt(sections, middle)


def running_value(grid, middle, pulse, window):
    inside = (grid >= pulse.fall - window) & (grid <= pulse.fall)
    if pulse.width < window or not np.any(inside):
        raise MeasurementError(
            f"no common-mode samples over the last {window * 1e9:.0f} ns of the one at {pulse.rise * 1e9:.3f} ns"
        )
    return float(np.median(middle[inside]))


def common_mode_step(grid, middle, pulse, running, band=SETTLE_BAND):
    """Peak above RUNNING and settling into +-BAND of it, both inside one data pulse, timed from its rise."""
    inside = np.flatnonzero((grid >= pulse.rise) & (grid <= pulse.fall))
    if len(inside) < 2:
        raise MeasurementError(f"no common-mode samples inside the one at {pulse.rise * 1e9:.3f} ns")
    first, last = inside[0], inside[-1]
    overshoot = float(middle[first:last + 1].max() - running)

    deviation = middle[first:last + 1] - running
    outside = np.flatnonzero(np.abs(deviation) > band)
    if not len(outside):
        return CommonModeStep(overshoot, 0.0, True)
    leaving = first + outside[-1]
    if leaving == last:
        return CommonModeStep(overshoot, pulse.width, False)

    edge = running + band if middle[leaving] > running else running - band
    return CommonModeStep(overshoot, crossing(grid, middle, edge, leaving) - pulse.rise, True)
