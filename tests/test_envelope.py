import math

import numpy as np
import pytest

from outrun_tank.envelope import differential_envelope, resample
from outrun_tank.timing import falling_crossings, rising_crossings
from tests.cases import records

CARRIERS = (370e6, 416e6, 470e6)


def keyed(carrier, rise_tau, fall_tau, baseband=None):
    highs = [(100e-9, 400e-9)]
    time = records.simulator_time(600e-9)
    keying = records.Keying(amplitude=0.4, delay=0.0, rise_taus=[rise_tau], fall_taus=[fall_tau])
    envelope, _, _ = records.keyed_envelope(time, highs, keying)
    positive, negative = records.antenna(time, envelope, carrier, baseband(time) if baseband else None)
    return differential_envelope(time, positive, negative)


def ten_to_ninety(grid, envelope, amplitude, crossings):
    return abs(crossings(grid, envelope, 0.9 * amplitude)[0] - crossings(grid, envelope, 0.1 * amplitude)[0])


def test_resample_is_uniform():
    time = records.simulator_time(20e-9)
    grid, values = resample(time, 2 * time)

    assert np.allclose(np.diff(grid), 10e-12)
    assert np.allclose(values, 2 * grid)


@pytest.mark.parametrize("carrier", CARRIERS)
def test_steady_amplitude(carrier):
    grid, envelope = keyed(carrier, 10e-9, 1.5e-9)
    steady = envelope[(grid > 250e-9) & (grid < 390e-9)]

    assert np.median(steady) == pytest.approx(0.4, rel=0.005)
    assert np.ptp(steady) < 0.01 * 0.4


@pytest.mark.parametrize("carrier", CARRIERS)
def test_ten_ninety_of_exponential_rise(carrier):
    grid, envelope = keyed(carrier, 10e-9, 1.5e-9)

    measured = ten_to_ninety(grid, envelope, 0.4, rising_crossings)
    assert measured == pytest.approx(10e-9 * math.log(9), rel=0.02)


@pytest.mark.parametrize("carrier", CARRIERS)
def test_ten_ninety_of_exponential_fall(carrier):
    grid, envelope = keyed(carrier, 10e-9, 1.5e-9)

    measured = ten_to_ninety(grid, envelope, 0.4, falling_crossings)
    assert measured == pytest.approx(1.5e-9 * math.log(9), rel=0.07)


def test_baseband_step_is_removed():
    def step(time):
        return 0.2 * (time > 200e-9)

    grid, envelope = keyed(416e6, 10e-9, 1.5e-9, baseband=step)
    settled = envelope[(grid > 215e-9) & (grid < 390e-9)]

    assert np.median(settled) == pytest.approx(0.4, rel=0.005)
    assert np.max(np.abs(settled - 0.4)) < 0.02 * 0.4
