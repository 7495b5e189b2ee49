import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

from outrun_tank import fsk
from outrun_tank.errors import MeasurementError
from outrun_tank.prbs import prbs5
from tests.test_prbs import longest_run
from outrun_tank.rawfile import RawFileError, read_raw
from tests.cases import fsk_records
from tests.cases.fsk_records import BIT, HIGH_TONE, LOW_TONE, Transmitter, bits_to_holds, fsk_record, tone_pattern

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODE = 200e-9
START = 300e-9


def prbs_vectors(transmitter, bits=None, seed=3):
    bits = prbs5() if bits is None else bits
    highs = bits_to_holds(bits, START)
    return fsk_record(transmitter, highs, MODE, START + len(bits) * BIT, seed=seed)


@pytest.fixture(scope="module")
def prbs_path(tmp_path_factory):
    path = tmp_path_factory.mktemp("fsk") / "fsk_prbs.raw"
    return fsk_records.write(path, prbs_vectors(Transmitter(offset=0.02, noise=2e-3)))


def test_prbs5_period_and_runs():
    bits = prbs5(3 * 31)
    assert np.array_equal(bits[:31], bits[31:62])
    for shorter in range(1, 31):
        assert not np.array_equal(bits[:31], np.roll(bits[:31], shorter))
    assert np.count_nonzero(bits[:31]) == 16
    assert longest_run(bits[:31], 1) == 5
    assert longest_run(bits[:31], 0) == 4


def test_prbs5_recurrence():
    # x^5 + x^3 + 1: every bit is the XOR of the bits five and three before it
    bits = prbs5(100)
    assert np.array_equal(bits[5:], bits[:-5] ^ bits[2:-3])


@pytest.mark.parametrize("name", ["prbs5", "prbs7"])
def test_stimulus_is_current(tmp_path, name):
    copy = tmp_path / "prbs_stimulus.py"
    shutil.copy(ROOT / "benches" / "prbs_stimulus.py", copy)
    subprocess.run([sys.executable, str(copy), name], check=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert (tmp_path / f"{name}_data.spice").read_text() == (ROOT / "benches" / f"{name}_data.spice").read_text()


def test_prbs_decodes_exactly_with_both_tones(prbs_path):
    decoded = fsk.decode(prbs_path, START, BIT, prbs5())
    assert decoded.text() == "".join(map(str, prbs5()))
    assert decoded.errors(prbs5()) == 0
    # a period fit off by two, or tones swapped, lands far outside these
    assert decoded.tone(1) == pytest.approx(HIGH_TONE, abs=5e3)
    assert decoded.tone(0) == pytest.approx(LOW_TONE, abs=5e3)
    assert decoded.middle == pytest.approx((HIGH_TONE + LOW_TONE) / 2, abs=5e3)


def test_every_bit_reads_its_tone(prbs_path):
    decoded = fsk.decode(prbs_path, START, BIT, prbs5())
    expected = np.where(prbs5() > 0, HIGH_TONE, LOW_TONE)
    assert np.abs(decoded.frequencies - expected).max() < 10e3


def test_tones_read_low_are_sliced_by_their_own_middle(tmp_path):
    # both tones 1.5 MHz low, more than the deviation, as a 40-point run reads them
    transmitter = Transmitter(low=LOW_TONE - 1.5e6, high=HIGH_TONE - 1.5e6)
    path = fsk_records.write(tmp_path / "low.raw", prbs_vectors(transmitter))
    decoded = fsk.decode(path, START, BIT, prbs5())
    assert decoded.errors(prbs5()) == 0
    assert decoded.middle == pytest.approx((HIGH_TONE + LOW_TONE) / 2 - 1.5e6, abs=20e3)


def test_swapped_tones_decode_inverted(tmp_path):
    transmitter = Transmitter(low=HIGH_TONE, high=LOW_TONE)
    path = fsk_records.write(tmp_path / "swapped.raw", prbs_vectors(transmitter))
    assert fsk.decode(path, START, BIT, prbs5()).errors(prbs5()) == 31


def test_slow_tone_change_still_decodes(tmp_path):
    # tones settling with 8 ns only cost the first 25 ns of each bit, which the fit skips
    transmitter = Transmitter(rising_tau=8e-9, falling_tau=8e-9)
    path = fsk_records.write(tmp_path / "slow.raw", prbs_vectors(transmitter))
    decoded = fsk.decode(path, START, BIT, prbs5())
    assert decoded.errors(prbs5()) == 0
    assert decoded.tone(1) == pytest.approx(HIGH_TONE, abs=30e3)


def test_half_period_of_alternating_crossings_with_an_offset():
    half = 1 / (2 * 416e6)
    # an offset moves rising crossings later and falling ones earlier by the same time
    crossings = np.arange(200) * half + np.where(np.arange(200) % 2, -0.1e-9, 0.1e-9)
    assert fsk.half_period(crossings) == pytest.approx(half, rel=1e-9)


def test_middle_ignores_one_outlying_bit():
    frequencies = np.array([414.9e6] * 15 + [416.5e6] * 15 + [405e6])
    assert fsk.tone_middle(frequencies) == pytest.approx(415.7e6, abs=0.4e6)
    assert fsk.Decoded(frequencies, fsk.tone_middle(frequencies)).text().startswith("0" * 15 + "1" * 15)


def test_bit_without_oscillation_is_an_error():
    frequencies = np.array([414.9e6, 416.5e6, np.nan, 416.5e6])
    decoded = fsk.Decoded(frequencies, fsk.tone_middle(frequencies))
    assert decoded.text() == "01x1"
    assert decoded.errors([0, 1, 0, 1]) == 1


def tones_run(tmp_path, transmitter, name="tones.raw"):
    highs, mode, stop = tone_pattern()
    path = fsk_records.write(tmp_path / name, fsk_record(transmitter, highs, mode, stop))
    record = read_raw(path)
    differential = record.vector("v(antp)") - record.vector("v(antn)")
    times, frequencies = fsk.sampled_groups(record.time, differential, mode + 100e-9, stop)
    holds = fsk.record_holds(record)
    return times, frequencies, holds


@pytest.mark.parametrize("rising_tau, falling_tau", [(4e-9, 8e-9), (8e-9, 4e-9)])
def test_tone_settle_picks_the_worst_edge(tmp_path, rising_tau, falling_tau):
    transmitter = Transmitter(rising_tau=rising_tau, falling_tau=falling_tau)
    times, frequencies, holds = tones_run(tmp_path, transmitter)
    low, high = fsk.tone_values(times, frequencies, holds)
    assert low == pytest.approx(LOW_TONE, abs=20e3)
    assert high == pytest.approx(HIGH_TONE, abs=20e3)

    settles = fsk.tone_settle(times, frequencies, holds, high - low)
    assert len(settles) == 6
    assert all(settle.reached for settle in settles)
    assert {settle.level for settle in settles} == {0, 1}
    # a four-cycle group centred t after the edge averages the exponential over 9.6 ns,
    # which puts 8 ns at 18.9 ns and 4 ns at 10.1 ns
    worst = max(settles, key=lambda settle: settle.time)
    assert worst.time == pytest.approx(18.9e-9, abs=1e-9)
    assert worst.level == (1 if rising_tau > falling_tau else 0)
    best = min(settle.time for settle in settles)
    assert best == pytest.approx(10.1e-9, abs=1e-9)


def test_tone_that_never_settles_reads_its_hold(tmp_path):
    times, frequencies, holds = tones_run(tmp_path, Transmitter(rising_tau=60e-9))
    low, high = fsk.tone_values(times, frequencies, holds)
    settles = fsk.tone_settle(times, frequencies, holds, 1.6e6)
    worst = max(settles, key=lambda settle: settle.time)
    assert worst.time > 50e-9


def test_sampled_groups_land_on_whole_nanoseconds(tmp_path):
    times, frequencies, _ = tones_run(tmp_path, Transmitter())
    assert np.allclose(times / 1e-9, np.round(times / 1e-9))
    assert np.all(np.diff(times) == pytest.approx(1e-9))


@pytest.mark.parametrize("low, high", [(0.40, 0.42), (0.42, 0.40)])
def test_amplitude_step_in_either_order(tmp_path, low, high):
    transmitter = Transmitter(amplitude_low=low, amplitude_high=high)
    path = fsk_records.write(tmp_path / "prbs.raw", prbs_vectors(transmitter))
    figures = fsk.pattern_figures(path, START, BIT, prbs5())
    assert figures.amplitude_low == pytest.approx(low, rel=0.01)
    assert figures.amplitude_high == pytest.approx(high, rel=0.01)
    assert figures.amplitude_step == pytest.approx(0.02 / 0.41, rel=0.05)


def test_pattern_start_and_power(tmp_path):
    transmitter = Transmitter(start_delay=3e-9, start_tau=6e-9)
    path = fsk_records.write(tmp_path / "prbs.raw", prbs_vectors(transmitter))
    figures = fsk.pattern_figures(path, START, BIT, prbs5())
    assert figures.decoded.errors(prbs5()) == 0
    # 3 ns of delay, then 0.9 of the amplitude after 6 ns times ln 10; mode's 10% is 20 ps into its ramp
    assert figures.start.time == pytest.approx(3e-9 + 6e-9 * np.log(10), abs=0.5e-9)
    assert figures.start.reached
    assert figures.power == pytest.approx(0.4e-3, abs=1e-6)


def test_oscillator_that_never_starts_still_gives_a_start(tmp_path):
    transmitter = Transmitter(start_tau=2e-6)
    path = fsk_records.write(tmp_path / "prbs.raw", prbs_vectors(transmitter))
    figures = fsk.pattern_figures(path, START, BIT, prbs5())
    assert not figures.start.reached
    assert figures.start.time == pytest.approx(START + 3 * BIT - MODE, abs=1e-9)


def test_missing_vector_names_the_file(tmp_path):
    vectors = prbs_vectors(Transmitter())
    del vectors["v(antn)"]
    path = fsk_records.write(tmp_path / "missing.raw", vectors)
    with pytest.raises(MeasurementError, match="missing.raw"):
        fsk.decode(path, START, BIT, prbs5())
    del vectors["v(mode)"]
    vectors["v(antn)"] = vectors["v(antp)"]
    path = fsk_records.write(tmp_path / "no_mode.raw", vectors)
    with pytest.raises(MeasurementError, match="no_mode.raw"):
        fsk.pattern_figures(path, START, BIT, prbs5())


def test_truncated_record_names_the_file(tmp_path, prbs_path):
    path = tmp_path / "truncated.raw"
    path.write_bytes(prbs_path.read_bytes()[:-4096])
    with pytest.raises(RawFileError, match="truncated.raw"):
        fsk.decode(path, START, BIT, prbs5())


def test_garbled_record_names_the_file(tmp_path, prbs_path):
    path = tmp_path / "garbled.raw"
    content = prbs_path.read_bytes()
    path.write_bytes(content.replace(b"No. Points:", b"No Points", 1))
    with pytest.raises(RawFileError, match="garbled.raw"):
        fsk.decode(path, START, BIT, prbs5())


def test_record_that_ends_early_names_the_file(tmp_path):
    vectors = prbs_vectors(Transmitter())
    keep = vectors["time"] < START + 20 * BIT
    path = fsk_records.write(tmp_path / "short.raw", {name: values[keep] for name, values in vectors.items()})
    with pytest.raises(MeasurementError, match="short.raw"):
        fsk.decode(path, START, BIT, prbs5())


def test_record_that_stops_at_the_last_bit_decodes(tmp_path):
    # the bench gives the start and bit in nanoseconds, so the last bit ends a rounding error after the record
    start, bit = 1100 * 1e-9, 250 * 1e-9
    highs = bits_to_holds(prbs5(), start)
    vectors = fsk_record(Transmitter(), highs, 1000e-9, 1.1e-6 + 31 * 0.25e-6)
    assert start + 31 * bit > vectors["time"][-1]
    path = fsk_records.write(tmp_path / "fsk_prbs.raw", vectors)
    assert fsk.pattern_figures(path, start, bit, prbs5()).decoded.errors(prbs5()) == 0


def test_other_data_than_the_reference_fails(tmp_path, prbs_path):
    with pytest.raises(MeasurementError, match="fsk_prbs.raw"):
        fsk.decode(prbs_path, START, BIT, 1 - prbs5())


def test_low_tone_after_mode_rises_against_its_settled_value(tmp_path):
    # both tones 0.35 MHz low for the first two bits and 0.1 MHz low for the third, then settled
    transmitter = Transmitter(offset=0.02, noise=2e-3, drift=((START - MODE + 2 * BIT, -0.35e6),
                                                            (START - MODE + 3 * BIT, -0.1e6)))
    path = fsk_records.write(tmp_path / "drift.raw", prbs_vectors(transmitter))
    figures = fsk.pattern_figures(path, START, BIT, prbs5())
    assert figures.decoded.errors(prbs5()) == 0
    settle = figures.mode_settle
    assert settle.settled == pytest.approx(LOW_TONE, abs=10e3)
    assert settle.first_offset == pytest.approx(-0.35e6, abs=20e3)
    # 10% of the spacing passes the third bit's 0.1 MHz, 0.05 MHz waits for the next zero, the sixth bit
    # mode's 10% is 20 ps into its ramp
    assert settle.time == pytest.approx(START - MODE + 2 * BIT, abs=0.1e-9)
    assert settle.fine_time == pytest.approx(START - MODE + 5 * BIT, abs=0.1e-9)


def test_settled_tone_from_the_first_zero_reads_the_pattern_start(tmp_path):
    path = fsk_records.write(tmp_path / "steady.raw", prbs_vectors(Transmitter()))
    settle = fsk.pattern_figures(path, START, BIT, prbs5()).mode_settle
    assert abs(settle.first_offset) < 10e3
    assert settle.time == settle.fine_time == pytest.approx(START - MODE, abs=0.1e-9)


def decoded_zeros(zeros):
    """PRBS5 bit frequencies with the ones on the high tone and the zeros as given, in order."""
    frequencies = np.where(prbs5() > 0, HIGH_TONE, LOW_TONE)
    frequencies[prbs5() == 0] = zeros
    return fsk.Decoded(frequencies, (HIGH_TONE + LOW_TONE) / 2)


def test_a_last_zero_off_its_tone_reads_the_whole_pattern():
    zeros = np.full(15, LOW_TONE)
    zeros[-1] += 0.3e6
    settle = fsk.mode_settle(decoded_zeros(zeros), prbs5(), START, BIT, MODE)
    assert settle.time == settle.fine_time == pytest.approx(START + 31 * BIT - MODE)


def test_a_zero_without_a_tone_counts_as_unsettled():
    zeros = np.full(15, LOW_TONE)
    zeros[3] = np.nan
    settle = fsk.mode_settle(decoded_zeros(zeros), prbs5(), START, BIT, MODE)
    # the fourth zero is the sixth bit, and the zero after it the tenth
    assert settle.time == pytest.approx(START + 9 * BIT - MODE)


@pytest.mark.parametrize("change", ["first_unread", "second_half_unread", "short_reference", "all_ones"])
def test_mode_settle_refuses_what_it_cannot_read(change):
    zeros = np.full(15, LOW_TONE)
    reference = prbs5()
    if change == "first_unread":
        zeros[0] = np.nan
    elif change == "second_half_unread":
        zeros[8:] = np.nan
    decoded = decoded_zeros(zeros)
    if change == "short_reference":
        reference = reference[:-1]
    elif change == "all_ones":
        reference = np.ones(31, dtype=int)
    with pytest.raises(MeasurementError):
        fsk.mode_settle(decoded, reference, START, BIT, MODE)
