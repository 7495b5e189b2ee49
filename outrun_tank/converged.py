import sys
from dataclasses import dataclass

import numpy as np

from .decks import DeckRun
from .errors import MeasurementError

CARRIER = 416e6
COARSE_POINTS = 80
FINE_POINTS = 160
CHECK_POINTS = 320
# groups of the two runs are paired by start time, which drifts by a small part of a cycle over a one
PAIRING = 0.25 / CARRIER


def step_seconds(points, frequency=CARRIER):
    return 1.0 / (frequency * points)


def extrapolate(fine, coarse, ratio=FINE_POINTS / COARSE_POINTS):
    """Gear of order 2 reads a tank low by an error that goes as the step squared, so two steps in RATIO remove most of it."""
    return fine + (fine - coarse) / (ratio * ratio - 1)


def pair_groups(fine_times, coarse_times, tolerance=PAIRING):
    """Indices of the fine and coarse groups that start within TOLERANCE of each other."""
    fine_times = np.asarray(fine_times)
    coarse_times = np.asarray(coarse_times)
    if not len(fine_times) or not len(coarse_times):
        raise MeasurementError("no carrier groups to pair")
    nearest = np.abs(fine_times[:, None] - coarse_times[None, :]).argmin(axis=1)
    matched = np.abs(coarse_times[nearest] - fine_times) <= tolerance
    return np.flatnonzero(matched), nearest[matched]


@dataclass
class Reading:
    times: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray

    @property
    def converged(self):
        return extrapolate(self.fine, self.coarse)

    def summary(self, values):
        low, high = float(values.min()), float(values.max())
        return {"low": low, "high": high, "middle": (low + high) / 2, "spread": high - low}

    def figures(self, prefix):
        """The 160-point, the 80-point and the extrapolated reading of the lowest, highest, middle and spread."""
        summaries = [(f"_{FINE_POINTS}", self.summary(self.fine)), (f"_{COARSE_POINTS}", self.summary(self.coarse)),
                     ("", self.summary(self.converged))]
        return [(f"{prefix}_{name}{suffix}_mhz", summary[name] / 1e6)
                for name in ("low", "high", "middle", "spread") for suffix, summary in summaries]


def paired_reading(fine, coarse):
    """FINE and COARSE are (start times, frequencies) of the same groups from two runs."""
    fine_index, coarse_index = pair_groups(fine[0], coarse[0])
    total = max(len(fine[0]), len(coarse[0]))
    if len(fine_index) < 0.9 * total:
        raise MeasurementError(f"only {len(fine_index)} of {total} carrier groups pair up between the two steps")
    return Reading(np.asarray(fine[0])[fine_index], np.asarray(coarse[1])[coarse_index],
                   np.asarray(fine[1])[fine_index])


def start_at(setting, template, name, raw, params, points):
    """Starts TEMPLATE with its step at POINTS a carrier cycle, writing its record as NAME_POINTS.raw."""
    run_name = f"{name}_{points}"
    return DeckRun(setting, template, run_name, {**params, "step": f"{step_seconds(points):.5e}"},
                   raw=(raw, f"{run_name}.raw"))


def finish_at(setting, run, groups):
    """Waits for RUN and returns GROUPS of its record."""
    run.wait()
    path = setting.folder / f"{run.name}.raw"
    if not path.exists():
        raise MeasurementError(f"{run.name} deck wrote no {path.name}")
    return groups(path)


def run_at(setting, template, name, raw, params, points, groups):
    """Runs TEMPLATE with its step at POINTS a carrier cycle and returns GROUPS of its record."""
    return finish_at(setting, start_at(setting, template, name, raw, params, points), groups)


def converged_reading(setting, template, name, raw, params, groups, side_by_side=False):
    """Group frequencies at 80 and 160 points a cycle, paired, with their extrapolation.

    SIDE_BY_SIDE starts both runs at once, each ngspice on its own core.
    """
    if side_by_side:
        runs = [start_at(setting, template, name, raw, params, points) for points in (COARSE_POINTS, FINE_POINTS)]
        try:
            coarse, fine = (finish_at(setting, run, groups) for run in runs)
        finally:
            for run in runs:
                run.stop()
    else:
        coarse = run_at(setting, template, name, raw, params, COARSE_POINTS, groups)
        fine = run_at(setting, template, name, raw, params, FINE_POINTS, groups)
    reading = paired_reading(fine, coarse)
    converged = reading.summary(reading.converged)
    print(f"{name}: {len(reading.times)} groups, converged carrier {converged['low'] / 1e6:.3f} to "
          f"{converged['high'] / 1e6:.3f} MHz", file=sys.stderr)
    return reading


def check_against(reading, check):
    """Largest difference of the extrapolated groups from a run at CHECK_POINTS a cycle, and the count compared."""
    reference_index, reading_index = pair_groups(check[0], reading.times)
    if not len(reading_index):
        raise MeasurementError("no carrier group of the check run pairs with the reading")
    difference = np.asarray(check[1])[reference_index] - reading.converged[reading_index]
    return float(np.abs(difference).max()), len(reading_index)
