import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from outrun_tank.errors import MeasurementError
from outrun_tank.spectrum import cpfsk_phase, cpfsk_widths, level_width, occupied_width, power_spectrum

BIT_RATE = 4e6


def msk_density(frequency, bit_rate=BIT_RATE):
    """Density of MSK over random bits, to a constant."""
    scaled = frequency / bit_rate
    return (np.cos(2 * np.pi * scaled) / (1 - 16 * scaled**2)) ** 2


@pytest.fixture(scope="module")
def msk():
    return cpfsk_widths(BIT_RATE / 4, BIT_RATE)


def test_msk_occupies_about_1_18_bit_rates(msk):
    width99, _ = msk
    assert width99 / BIT_RATE == pytest.approx(1.18, abs=0.02)


def test_msk_widths_against_its_density(msk):
    width99, width20 = msk
    total = quad(msk_density, -50 * BIT_RATE, 50 * BIT_RATE, limit=2000)[0]
    analytic99 = brentq(lambda width: quad(msk_density, -width / 2, width / 2, limit=500)[0] / total - 0.99,
                        0.5 * BIT_RATE, 3 * BIT_RATE)
    analytic20 = 2 * brentq(lambda frequency: 10 * np.log10(msk_density(frequency)) + 20,
                            0.5 * BIT_RATE, 0.74 * BIT_RATE)
    assert width99 == pytest.approx(analytic99, rel=0.01)
    assert width20 == pytest.approx(analytic20, rel=0.01)


def test_constant_tone_has_almost_no_width():
    width99, width20 = cpfsk_widths(0.0, BIT_RATE)
    assert width99 < 0.02 * BIT_RATE
    assert width20 < 0.02 * BIT_RATE


def test_deviation_moves_the_width(msk):
    width99, _ = msk
    half, _ = cpfsk_widths(BIT_RATE / 8, BIT_RATE)
    double, _ = cpfsk_widths(BIT_RATE / 2, BIT_RATE)
    assert half < 0.85 * width99
    assert double > 1.5 * width99


def test_index_bounds_of_the_fsk_mode():
    # the deviation bound of 0.8 to 1.2 MHz at 4 Mb/s, with the widths of the architecture's FSK mode
    low, _ = cpfsk_widths(0.8e6, BIT_RATE)
    high, _ = cpfsk_widths(1.2e6, BIT_RATE)
    assert 3.9e6 < low < 4.7e6
    assert 5.1e6 < high < 5.5e6


def test_phase_steps_by_the_index_every_bit():
    bits = [1, 1, 0, 1, 0, 0, 0]
    samples = 8
    phase = cpfsk_phase(bits, 1e6, BIT_RATE, samples)
    at_bit_starts = phase[::samples]
    steps = np.diff(np.append(at_bit_starts, phase[-1] + (phase[-1] - phase[-2])))
    expected = np.pi * 0.5 * np.where(np.array(bits) > 0, 1, -1)
    assert steps == pytest.approx(expected)


def test_tone_offset_moves_no_width():
    rate = 64e6
    time = np.arange(2**16) / rate
    frequencies, density = power_spectrum(np.exp(2j * np.pi * 3e6 * time), rate)
    assert frequencies[np.argmax(density)] == pytest.approx(3e6, abs=rate / 4096)
    assert occupied_width(frequencies, density) < 0.1e6
    assert level_width(frequencies, density) < 0.1e6


def test_short_or_empty_inputs_fail():
    with pytest.raises(MeasurementError):
        power_spectrum(np.ones(100, dtype=complex), 64e6)
    with pytest.raises(MeasurementError):
        cpfsk_phase([], 1e6, BIT_RATE)
    with pytest.raises(MeasurementError):
        occupied_width(np.arange(8.0), np.zeros(8))
