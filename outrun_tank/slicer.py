from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

SEARCH_STEP = 0.5e-9
UNSAMPLED = -1


@dataclass
class SlicedPattern:
    offset: float
    opening: float
    decided: np.ndarray
    errors: int

    def text(self):
        return "".join("x" if bit == UNSAMPLED else str(bit) for bit in self.decided)


def bit_sample_times(start, bit_period, count, offset):
    return start + bit_period * np.arange(count) + offset


def sample(grid, envelope, times):
    samples = np.full(len(times), np.nan)
    inside = (times >= grid[0]) & (times <= grid[-1])
    samples[inside] = np.interp(times[inside], grid, envelope)
    return samples


def eye_opening(samples, reference):
    sampled = ~np.isnan(samples)
    ones = samples[sampled & (reference == 1)]
    zeros = samples[sampled & (reference == 0)]
    if not len(ones) or not len(zeros):
        return -np.inf
    return float(ones.min() - zeros.max())


def widest_eye(grid, envelope, start, bit_period, reference, step=SEARCH_STEP):
    offsets = np.arange(0.0, bit_period, step)
    openings = [
        eye_opening(sample(grid, envelope, bit_sample_times(start, bit_period, len(reference), offset)), reference)
        for offset in offsets
    ]
    best = int(np.argmax(openings))
    if not np.isfinite(openings[best]):
        raise MeasurementError("too few bits of the pattern lie inside the record to open an eye")
    return float(offsets[best]), openings[best]


def slice_pattern(grid, envelope, start, bit_period, reference, amplitude, step=SEARCH_STEP):
    offset, opening = widest_eye(grid, envelope, start, bit_period, reference, step)
    samples = sample(grid, envelope, bit_sample_times(start, bit_period, len(reference), offset))

    decided = np.where(samples > amplitude / 2, 1, 0)
    decided[np.isnan(samples)] = UNSAMPLED
    errors = int(np.count_nonzero(decided != reference))
    return SlicedPattern(offset, opening, decided, errors)
