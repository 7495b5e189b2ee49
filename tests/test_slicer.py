import numpy as np
import pytest

from outrun_tank.envelope import differential_envelope
from outrun_tank.prbs import prbs7
from outrun_tank.slicer import UNSAMPLED, eye_opening, slice_pattern, widest_eye
from tests.cases import records

START = 1e-6
KEYING = records.Keying(amplitude=0.3, delay=2e-9, rise_taus=[6e-9], fall_taus=[2e-9])


def envelope_of(bits, tail=400e-9):
    vectors, _, _ = records.prbs_record(bits, KEYING, 416e6, start=START, tail=tail)
    return differential_envelope(vectors["time"], vectors["v(antp)"], vectors["v(antn)"])


@pytest.fixture(scope="module")
def clean():
    return envelope_of(prbs7())


def test_clean_pattern_decodes(clean):
    sliced = slice_pattern(*clean, START, records.BIT, prbs7(), KEYING.amplitude)

    assert sliced.errors == 0
    assert np.array_equal(sliced.decided, prbs7())
    assert sliced.opening > 0.9 * KEYING.amplitude


def test_flipped_bit_counts_once():
    sent = prbs7()
    sent[40] ^= 1
    sliced = slice_pattern(*envelope_of(sent), START, records.BIT, prbs7(), KEYING.amplitude)

    assert sliced.errors == 1
    assert np.flatnonzero(sliced.decided != prbs7()).tolist() == [40]


def test_bits_past_record_end_are_errors(clean):
    grid, envelope = clean
    end = START + 120 * records.BIT
    kept = grid <= end
    sliced = slice_pattern(grid[kept], envelope[kept], START, records.BIT, prbs7(), KEYING.amplitude)

    unsampled = START + np.arange(127) * records.BIT + sliced.offset > grid[kept][-1]
    assert 0 < np.count_nonzero(unsampled) <= 7
    assert np.all(sliced.decided[unsampled] == UNSAMPLED)
    assert sliced.errors == np.count_nonzero(unsampled)


def test_eye_opening():
    reference = np.array([1, 0, 1, 1, 0])
    samples = np.array([0.9, 0.2, 0.8, 1.0, 0.1])

    assert eye_opening(samples, reference) == pytest.approx(0.6)
    samples[1] = np.nan
    assert eye_opening(samples, reference) == pytest.approx(0.7)


@pytest.mark.parametrize("delay", [5e-9, 40e-9])
def test_widest_eye_follows_delay(delay):
    reference = prbs7()
    grid = np.arange(0, START + 130 * records.BIT, 10e-12)
    index = np.floor((grid - START - delay) / records.BIT).astype(int)
    valid = (index >= 0) & (index < 127)
    # bit value held over its period, with a 10 ns linear transition at each bit start
    level = np.zeros_like(grid)
    level[valid] = reference[index[valid]]
    kernel = np.ones(1000) / 1000
    envelope = np.convolve(level, kernel)[: len(grid)]

    offset, opening = widest_eye(grid, envelope, START, records.BIT, reference)
    assert delay + 10e-9 <= offset <= delay + records.BIT
    assert opening == pytest.approx(1.0)
