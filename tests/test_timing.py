import math

import numpy as np
import pytest

from outrun_tank.envelope import differential_envelope
from outrun_tank.errors import MeasurementError
from outrun_tank.timing import (
    Pulse,
    data_pulses,
    data_rate,
    edge_times,
    fall_time,
    falling_crossings,
    longest_pulse,
    rise_time,
    rising_crossings,
    steady_amplitude,
)
from tests.cases import records


def measure(keying, carrier=416e6):
    vectors, rises, falls = records.edges_record(keying, carrier)
    grid, envelope = differential_envelope(vectors["time"], vectors["v(antp)"], vectors["v(antn)"])
    pulses = data_pulses(vectors["time"], vectors["v(data)"], vectors["v(vdd)"])
    amplitude = steady_amplitude(grid, envelope, longest_pulse(pulses))
    return edge_times(grid, envelope, pulses, amplitude), (rises, falls), amplitude


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.0, 2.0, 0.0])

    assert np.allclose(rising_crossings(time, values, 0.5), [0.5, 2.25])
    assert np.allclose(falling_crossings(time, values, 0.5), [1.5, 3.75])


def test_data_pulses_follow_supply_fractions():
    time = records.simulator_time(1e-6)
    highs = [(100e-9, 300e-9), (500e-9, 562.5e-9)]
    pulses = data_pulses(time, records.data_waveform(time, highs), np.full_like(time, records.SUPPLY))

    assert len(pulses) == 2
    for pulse, (start, stop) in zip(pulses, highs):
        assert pulse.rise == pytest.approx(records.ramp_crossing(start, 0.1), abs=1e-12)
        assert pulse.fall == pytest.approx(records.ramp_crossing(stop, 0.1), abs=1e-12)


def test_data_held_high_never_falls():
    time = records.simulator_time(500e-9)
    data = records.data_waveform(time, [(100e-9, 1e-6)])
    pulses = data_pulses(time, data, np.full_like(time, records.SUPPLY))

    assert pulses[0].fall == math.inf
    with pytest.raises(MeasurementError, match="no data pulse falls again"):
        longest_pulse(pulses)


def test_runt_data_pulse_fails():
    time = records.simulator_time(600e-9)
    data = records.data_waveform(time, [(100e-9, 200e-9), (300e-9, 400e-9)])
    data[time < 250e-9] = np.minimum(data[time < 250e-9], 0.8)
    with pytest.raises(MeasurementError, match="never reaches 90 %"):
        data_pulses(time, data, np.full_like(time, records.SUPPLY))


@pytest.mark.parametrize("widths", [(400, 62.5, 62.5), (62.5, 62.5, 400)])
def test_longest_pulse_in_either_place(widths):
    pulses = [Pulse(1000.0 * number, 1000.0 * number + width) for number, width in enumerate(widths)]

    assert longest_pulse(pulses).width == 400


@pytest.mark.parametrize(
    "rise_tau, fall_tau",
    [(10e-9, 1.5e-9), (1.5e-9, 10e-9)],
    ids=["slow rise, fast fall", "fast rise, slow fall"],
)
def test_rise_and_fall_are_told_apart(rise_tau, fall_tau):
    keying = records.Keying(rise_taus=[rise_tau], fall_taus=[fall_tau])
    (rises, falls), (expected_rises, expected_falls), amplitude = measure(keying)

    assert amplitude == pytest.approx(keying.amplitude, rel=0.005)
    assert len(rises) == len(falls) == 4
    assert rises == pytest.approx(expected_rises, rel=0.03)
    assert falls == pytest.approx(expected_falls, rel=0.07)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_each_edge_is_reported(order):
    rise_taus = [16e-9, 4e-9, 4e-9, 4e-9]
    fall_taus = [1.5e-9, 1.5e-9, 1.5e-9, 4e-9]
    if order == "worst last":
        rise_taus.reverse()
        fall_taus.reverse()
    keying = records.Keying(rise_taus=rise_taus, fall_taus=fall_taus)
    (rises, falls), (expected_rises, expected_falls), _ = measure(keying, carrier=370e6)

    assert rises == pytest.approx(expected_rises, rel=0.03)
    assert falls == pytest.approx(expected_falls, rel=0.07)
    assert data_rate(rises, falls) == pytest.approx(0.75 / (max(expected_rises) + max(expected_falls)), rel=0.03)


@pytest.mark.parametrize(
    "rises, falls",
    [
        ([30e-9, 10e-9, 10e-9], [2e-9, 2e-9, 8e-9]),
        ([10e-9, 10e-9, 30e-9], [8e-9, 2e-9, 2e-9]),
        ([10e-9, 30e-9, 10e-9], [2e-9, 8e-9, 2e-9]),
    ],
)
def test_data_rate_takes_worst_of_each(rises, falls):
    assert data_rate(rises, falls) == pytest.approx(0.75 / 38e-9)


def test_rise_that_never_comes_fails():
    keying = records.Keying(rise_taus=[10e-9, 10e-9, 40e-9, 10e-9])
    with pytest.raises(MeasurementError, match="never reaches 0.9 A after the data rise"):
        measure(keying)


def test_fall_that_never_comes_fails():
    keying = records.Keying(rise_taus=[5e-9], fall_taus=[1.5e-9, 40e-9, 1.5e-9, 1.5e-9])
    with pytest.raises(MeasurementError, match="never falls to 0.1 A"):
        measure(keying)


def test_envelope_stuck_high_fails():
    grid = np.arange(0, 200e-9, 10e-12)
    envelope = np.where(grid > 50e-9, 1.0, 0.0)
    with pytest.raises(MeasurementError, match="never falls"):
        fall_time(grid, envelope, 40e-9, math.inf, 1.0)


def test_rise_counts_from_data_edge():
    grid = np.arange(0, 200e-9, 10e-12)
    envelope = np.clip((grid - 50e-9) / 20e-9, 0, 1)

    assert rise_time(grid, envelope, Pulse(40e-9, 150e-9), 1.0) == pytest.approx(28e-9, abs=1e-12)


def test_rise_that_never_completes_is_noted():
    keying = records.Keying(rise_taus=[10e-9, 10e-9, 40e-9, 10e-9])
    vectors, expected_rises, expected_falls = records.edges_record(keying, 416e6)
    grid, envelope = differential_envelope(vectors["time"], vectors["v(antp)"], vectors["v(antn)"])
    pulses = data_pulses(vectors["time"], vectors["v(data)"], vectors["v(vdd)"])
    amplitude = steady_amplitude(grid, envelope, longest_pulse(pulses))
    notes = []

    rises, falls = edge_times(grid, envelope, pulses, amplitude, note=notes.append)
    assert rises[2] == pytest.approx(pulses[2].width) == pytest.approx(62.5e-9, abs=1e-12)
    assert rises == pytest.approx([expected_rises[0], expected_rises[1], 62.5e-9, expected_rises[3]], rel=0.03)
    assert falls == pytest.approx([expected_falls[0], expected_falls[1], expected_falls[3]], rel=0.07)
    assert notes == [
        "one at 887.5 ns: envelope never reached 90% before data fell, rise taken as 62.5 ns to the data fall",
        "one at 887.5 ns: no fall time, the envelope never reached 90% before the next data rise",
    ]


def test_rise_reaching_high_only_after_data_fell():
    grid = np.arange(0, 300e-9, 10e-12)
    envelope = np.clip((grid - 30e-9) / 100e-9, 0, 1) * (grid < 150e-9)
    pulses = [Pulse(0.0, 100e-9)]
    notes = []

    rises, falls = edge_times(grid, envelope, pulses, 1.0, note=notes.append)
    assert rises == [pytest.approx(100e-9)]
    assert falls == [pytest.approx(0.0, abs=20e-12)]
    assert len(notes) == 1


def test_no_steady_amplitude_fails():
    grid = np.arange(0, 600e-9, 10e-12)
    with pytest.raises(MeasurementError, match="no steady amplitude"):
        steady_amplitude(grid, np.full_like(grid, 1e-5), Pulse(100e-9, 500e-9))


def test_no_rate_without_falls():
    with pytest.raises(MeasurementError, match="no data rate"):
        data_rate([62.5e-9], [])
