import numpy as np
import pytest

from outrun_tank.envelope import differential_envelope
from outrun_tank.errors import MeasurementError
from outrun_tank.tuning import (
    band_interval,
    chained_intervals,
    continuous_range,
    oscillation_frequency,
    tail_amplitude,
)
from tests.cases import records


@pytest.mark.parametrize("frequency", [371.3e6, 416e6, 468.9e6])
def test_frequency_and_amplitude_of_tone(frequency):
    vectors = records.tone_record(frequency, 0.25)
    differential = vectors["v(antp)"] - vectors["v(antn)"]

    assert oscillation_frequency(vectors["time"], differential) == pytest.approx(frequency, rel=2e-4)
    grid, envelope = differential_envelope(vectors["time"], vectors["v(antp)"], vectors["v(antn)"])
    assert tail_amplitude(grid, envelope) == pytest.approx(0.25, rel=0.005)


def test_frequency_ignores_standing_offset():
    vectors = records.tone_record(416e6, 0.25)
    differential = vectors["v(antp)"] - vectors["v(antn)"] + 0.2

    assert oscillation_frequency(vectors["time"], differential) == pytest.approx(416e6, rel=2e-4)


def test_no_oscillation_fails():
    time = records.simulator_time(300e-9)
    with pytest.raises(MeasurementError, match="fewer than two rising zero crossings"):
        oscillation_frequency(time, np.zeros_like(time))


@pytest.mark.parametrize("frequencies", [[400e6, 405e6, 410e6], [410e6, 405e6, 400e6], [405e6, 410e6, 400e6]])
def test_band_interval_in_any_order(frequencies):
    assert band_interval(frequencies) == (400e6, 410e6)


def test_touching_and_overlapping_bands_chain():
    intervals = [(420e6, 430e6), (400e6, 410e6), (410e6, 421e6), (440e6, 450e6)]

    assert chained_intervals(intervals) == [(400e6, 430e6), (440e6, 450e6)]
    assert continuous_range(intervals) == (400e6, 430e6)


def test_nested_band_keeps_outer_end():
    intervals = [(400e6, 440e6), (405e6, 410e6), (439e6, 445e6)]

    assert continuous_range(intervals) == (400e6, 445e6)


def test_gap_at_centre_fails():
    intervals = [(400e6, 415e6), (417e6, 430e6)]

    with pytest.raises(MeasurementError, match="no continuous tuning range holds 416 MHz"):
        continuous_range(intervals)
