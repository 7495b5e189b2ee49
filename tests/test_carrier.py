import numpy as np
import pytest

from outrun_tank.carrier import carrier_frequencies, carrier_spread, group_frequencies, peak_ratio
from outrun_tank.envelope import differential_carrier
from outrun_tank.errors import MeasurementError
from outrun_tank.timing import Pulse

STEP = 10e-12
SETTLE = 15e-9


def keyed_carrier(pulses, steady, early=430e6, length=600e-9):
    """Carrier at EARLY for the first SETTLE of each pulse, then at its own steady frequency."""
    grid = np.arange(0.0, length, STEP)
    frequency = np.full_like(grid, 416e6)
    amplitude = np.zeros_like(grid)
    for pulse, settled in zip(pulses, steady):
        inside = (grid >= pulse.rise) & (grid <= pulse.fall)
        frequency[inside] = np.where(grid[inside] < pulse.rise + SETTLE, early, settled)
        amplitude[inside] = 0.5
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return grid, amplitude * np.sin(phase + 0.3)


PULSES = [Pulse(100e-9, 162.5e-9), Pulse(300e-9, 425e-9)]


def test_group_frequencies_of_a_tone():
    crossings = np.arange(12) / 400e6 + 1e-9
    assert group_frequencies(crossings, 4) == pytest.approx(np.full(8, 400e6))
    assert len(group_frequencies(crossings[:4], 4)) == 0


@pytest.mark.parametrize("steady", [(414e6, 417e6), (417e6, 414e6)])
def test_spread_between_ones_in_both_orders(steady):
    grid, carrier = keyed_carrier(PULSES, steady)
    frequencies = carrier_frequencies(grid, carrier, PULSES, settle=SETTLE)

    assert len(frequencies) == 2
    assert np.median(frequencies[0]) == pytest.approx(steady[0], abs=0.2e6)
    assert np.median(frequencies[1]) == pytest.approx(steady[1], abs=0.2e6)
    assert carrier_spread(frequencies) == pytest.approx(3e6, abs=0.5e6)


def test_settling_window_is_left_out():
    grid, carrier = keyed_carrier(PULSES, (416e6, 416e6), early=440e6)
    assert carrier_spread(carrier_frequencies(grid, carrier, PULSES, settle=SETTLE)) < 0.5e6
    assert carrier_spread(carrier_frequencies(grid, carrier, PULSES, settle=0.0)) > 10e6


@pytest.mark.parametrize("phase", [0.0, 1.71, 2.85, 4.0, 5.71])
def test_collapse_after_the_fall_reads_no_spread_through_the_band_pass(phase):
    # a steady 416 MHz tone whose tank collapses 1 ns after each data fall
    grid = np.arange(0.0, 600e-9, STEP)
    amplitude = np.zeros_like(grid)
    for pulse in PULSES:
        amplitude[(grid >= pulse.rise) & (grid < pulse.fall + 1e-9)] = 0.45
        after = (grid >= pulse.fall + 1e-9) & (grid < pulse.fall + 20e-9)
        amplitude[after] = 0.45 * np.exp(-(grid[after] - pulse.fall - 1e-9) / 0.5e-9)
    differential = amplitude * np.sin(2 * np.pi * 416e6 * grid + phase)
    filtered_grid, carrier = differential_carrier(grid, differential / 2, -differential / 2)

    assert carrier_spread(carrier_frequencies(filtered_grid, carrier, PULSES)) < 0.2e6
    assert carrier_spread(carrier_frequencies(filtered_grid, carrier, PULSES, guard=0.0)) > 0.45e6


def test_a_one_without_carrier_fails():
    grid, carrier = keyed_carrier(PULSES[:1], (416e6,))
    with pytest.raises(MeasurementError, match="carrier cycles between 315.000 and 420.000 ns"):
        carrier_frequencies(grid, carrier, PULSES, settle=SETTLE)


def test_a_one_that_never_falls_fails():
    grid, carrier = keyed_carrier(PULSES, (416e6, 416e6))
    with pytest.raises(MeasurementError, match="never falls"):
        carrier_frequencies(grid, carrier, [Pulse(100e-9, np.inf)])


def test_no_ones_fail():
    grid, carrier = keyed_carrier(PULSES, (416e6, 416e6))
    with pytest.raises(MeasurementError, match="no data pulse"):
        carrier_frequencies(grid, carrier, [])


def bumped_envelope(peaks, steady=0.4):
    grid = np.arange(0.0, 600e-9, STEP)
    envelope = np.zeros_like(grid)
    for pulse, peak in zip(PULSES, peaks):
        inside = (grid >= pulse.rise) & (grid <= pulse.fall)
        age = grid[inside] - pulse.rise
        # settles to STEADY from a hump that tops out at PEAK times it, 10 ns after the rise
        hump = (peak - 1) * (age / 10e-9) * np.exp(1 - age / 10e-9)
        envelope[inside] = steady * (1 - np.exp(-age / 2e-9) + hump)
    return grid, envelope


@pytest.mark.parametrize("peaks", [(1.3, 1.8), (1.8, 1.3)])
def test_peak_ratio_of_each_one_in_both_orders(peaks):
    grid, envelope = bumped_envelope(peaks)
    ratios = [peak_ratio(grid, envelope, pulse, 0.4) for pulse in PULSES]
    assert ratios == pytest.approx(peaks, abs=0.02)


def test_peak_ratio_scales_with_the_steady_amplitude():
    grid, envelope = bumped_envelope((1.3, 1.3))
    assert peak_ratio(grid, envelope, PULSES[0], 0.2) == pytest.approx(2.6, abs=0.04)


def test_peak_ratio_needs_samples_and_an_amplitude():
    grid, envelope = bumped_envelope((1.3, 1.3))
    with pytest.raises(MeasurementError, match="no envelope samples"):
        peak_ratio(grid, envelope, Pulse(700e-9, 800e-9), 0.4)
    with pytest.raises(MeasurementError, match="not positive"):
        peak_ratio(grid, envelope, PULSES[0], 0.0)
