import math

import numpy as np
import pytest

from outrun_tank import decks, model, model_bench
from outrun_tank.errors import MeasurementError

CAPACITANCE = 8e-12
RESISTANCE = 1000.0
FREQUENCY = 1 / (2 * math.pi * math.sqrt(model.LANTENNA * CAPACITANCE))
STEP = 10e-12


def tank(gain=0.0, limit=1.0, resistance=RESISTANCE, boost_gain=None):
    """A tank whose pair has a flat gain and a flat limited drive, unless a boost raises its gain."""
    boosts = np.array([0.0, 1e-3])
    gain_by_boost = [gain, gain if boost_gain is None else boost_gain]
    return model.Tank(
        capacitance=CAPACITANCE,
        resistance=resistance,
        negative_conductance=gain,
        frequency=FREQUENCY,
        gain_tail=np.array([0.0, 1e-3]),
        gain_boost=boosts,
        gain=np.array([gain_by_boost, gain_by_boost]),
        pair_amplitude=np.array([1e-3, 2.0]),
        pair_boost=boosts,
        pair_current=np.array([[limit, limit], [limit, limit]]),
        pair_tail=1e-3,
    )


def run(tank_model, count, tail=1e-3, boost=0.0, switch=0.0, floor=0.0):
    return model.integrate(tank_model, np.full(count, tail), np.full(count, boost), np.full(count, switch),
                           STEP, floor)


def test_growth_rate_follows_net_conductance():
    gain = 3e-3
    amplitude = run(tank(gain=gain), 2000, floor=1e-6)

    expected = (gain - 1 / RESISTANCE) / (2 * CAPACITANCE)
    measured = math.log(amplitude[-1] / amplitude[1000]) / (1000 * STEP)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_limited_pair_settles_at_drive_times_resistance():
    limit = 300e-6
    amplitude = run(tank(gain=10e-3, limit=limit), 40000, floor=1e-3)

    assert amplitude[-1] == pytest.approx(limit * RESISTANCE, rel=2e-3)


def test_boost_share_raises_the_limit_only_while_it_flows():
    amplitude = run(tank(gain=10e-3, limit=300e-6), 40000, boost=0.5e-3, floor=1e-3)

    # the flat table gives the boost no share of its own, so the level is the tail's
    assert amplitude[-1] == pytest.approx(0.3, rel=2e-3)


def test_switch_decay_underdamped_and_overdamped():
    light = 1e-3
    rate = model.decay_conductance(light, CAPACITANCE) / (2 * CAPACITANCE)
    assert rate == pytest.approx(light / (2 * CAPACITANCE))

    heavy = 0.2
    alpha = heavy / (2 * CAPACITANCE)
    omega = 1 / math.sqrt(model.LANTENNA * CAPACITANCE)
    slow = alpha - math.sqrt(alpha ** 2 - omega ** 2)
    assert model.decay_conductance(heavy, CAPACITANCE) / (2 * CAPACITANCE) == pytest.approx(slow)

    # a harder short rings down more slowly once past critical damping
    assert model.decay_conductance(0.4, CAPACITANCE) < model.decay_conductance(0.2, CAPACITANCE)


def test_decay_through_the_switch():
    switch = 5e-3
    amplitude = model.integrate(tank(gain=0.0, limit=0.0), np.zeros(600), np.zeros(600), np.full(600, switch),
                                STEP, 0.0, start=0.3)

    expected = (1 / RESISTANCE + switch) / (2 * CAPACITANCE)
    measured = math.log(amplitude[100] / amplitude[500]) / (400 * STEP)
    assert measured == pytest.approx(expected, rel=1e-3)


def test_boost_edge_kicks_half_the_step_into_the_tank():
    count = 3000
    boost = np.zeros(count)
    boost[100:] = 1e-3
    amplitude = model.integrate(tank(gain=0.0, limit=0.0, resistance=1e9), np.zeros(count), boost,
                                np.zeros(count), STEP, 0.0)

    characteristic = math.sqrt(model.LANTENNA / CAPACITANCE)
    assert amplitude[-1] == pytest.approx(0.5e-3 * characteristic, rel=0.03)


def test_noise_floor_holds_the_envelope_up():
    amplitude = run(tank(gain=0.0, limit=0.0), 1000, tail=0.0, switch=0.05, floor=20e-6)
    assert amplitude.min() == pytest.approx(20e-6)


def test_bit_edges_in_both_orders():
    rises, falls = model.bit_edges([0, 1, 1, 0, 1, 0], 1e-6, 50e-9)
    assert list(rises) == pytest.approx([1.05e-6, 1.2e-6])
    assert list(falls) == pytest.approx([1.15e-6, 1.25e-6])

    rises, falls = model.bit_edges([1, 0, 0, 1], 0.0, 10e-9)
    assert list(rises) == pytest.approx([0.0, 30e-9])
    assert list(falls) == pytest.approx([10e-9, 40e-9])


def test_drive_waveforms_pick_the_edge_that_came_last():
    ramp = model.Response(np.array([0.0, 10e-9]), np.array([0.0, 1.0]))
    flat = model.Response(np.array([0.0, 10e-9]), np.array([2.0, 2.0]))
    drive = model.Drive(ramp, flat, ramp, flat, ramp, flat, np.array([0.0, 1.0]), np.array([0.0, 1.0]))

    time = np.array([0.0, 5e-9, 25e-9, 35e-9])
    tail, boost, switch = model.drive_waveforms(drive, time, [0.0, 30e-9], [20e-9])
    assert list(tail) == pytest.approx([0.0, 0.5, 2.0, 0.5])


def test_noise_is_seeded():
    quiet = np.zeros(20000)
    first = model.with_noise(quiet, 1e-3, 3)
    second = model.with_noise(quiet, 1e-3, 3)
    other = model.with_noise(quiet, 1e-3, 4)

    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)
    assert math.sqrt(np.mean(first ** 2)) == pytest.approx(math.sqrt(2) * 1e-3, rel=0.03)


def test_tank_with_no_capacitance_fails():
    broken = tank()
    broken.capacitance = 0.0
    with pytest.raises(MeasurementError):
        run(broken, 10)


TANK_TEXT = """
figure {band} {scale} {boost} tail_a {tail}
figure {band} {scale} {boost} common_mode_v 0.32
figure {band} {scale} {boost} f0_hz 4.0e+08
figure {band} {scale} {boost} slope_s_per_hz 1.0e-10
figure {band} {scale} {boost} g_tank_s 0.001
figure {band} {scale} {boost} g_core_s -0.0025
"""


def tank_output(skip=None, garble=None):
    lines = []
    for band in model_bench.BANDS:
        for scale, tail in ((0, 1e-8), (1, 2.6e-4)):
            for boost in (0, 1e-3):
                text = TANK_TEXT.format(band=band, scale=scale, boost=boost, tail=tail)
                lines += [line for line in text.splitlines() if line and line.split()[4] != skip]
    if garble:
        lines[3] = lines[3].rsplit(" ", 1)[0] + " " + garble
    return "\n".join(lines)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    pair = (np.array([0.1, 0.2, 0.3, 0.4]), np.array([0.0, 1e-3]), np.ones((2, 4)) * 3e-4, 2.6e-4)
    monkeypatch.setattr(model_bench, "pair_curve", lambda setting: pair)
    return decks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 0)


def test_tank_parameters_from_the_deck(monkeypatch, bench):
    monkeypatch.setattr(model_bench, "run_deck", lambda setting, name: tank_output())
    tanks, tail = model_bench.tank_parameters(bench)

    assert tail == pytest.approx(2.6e-4)
    assert tanks[15].capacitance == pytest.approx(1e-10 / (4 * math.pi))
    assert tanks[15].resistance == pytest.approx(1000.0)
    assert tanks[15].negative_conductance == pytest.approx(2.5e-3)


@pytest.mark.parametrize("skip", ["g_tank_s", "slope_s_per_hz"])
def test_tank_parameters_missing_figure_fails(monkeypatch, bench, skip):
    monkeypatch.setattr(model_bench, "run_deck", lambda setting, name: tank_output(skip=skip))
    with pytest.raises(MeasurementError, match=skip):
        model_bench.tank_parameters(bench)


def test_tank_parameters_garbled_number_fails(monkeypatch, bench):
    monkeypatch.setattr(model_bench, "run_deck", lambda setting, name: tank_output(garble="1.0e-1O"))
    with pytest.raises(MeasurementError, match="not numbers"):
        model_bench.tank_parameters(bench)


def test_noise_floor_needs_every_figure(monkeypatch, bench):
    text = "noise_released_uv = 21.3\nnoise_shorted_uv = \nnoise_released_density_nv = 0.81\n"
    monkeypatch.setattr(model_bench, "run_deck", lambda setting, name: text)
    with pytest.raises(MeasurementError, match="noise_shorted_uv"):
        model_bench.noise_floor(bench)


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        model_bench.setting_from_environment()


def test_idle_nmos_pair_halves_the_growth_rate():
    gain = 3e-3
    count = 2000
    amplitude = model.integrate(tank(gain=gain), np.full(count, 1e-3), np.zeros(count), np.zeros(count), STEP,
                                1e-6, nmos_share=np.zeros(count))

    expected = ((1 - model.NMOS_HALF) * gain - 1 / RESISTANCE) / (2 * CAPACITANCE)
    measured = math.log(amplitude[-1] / amplitude[1000]) / (1000 * STEP)
    assert measured == pytest.approx(expected, rel=2e-3)


def share_drive(zeros_and_levels):
    flat = model.Response(np.array([0.0]), np.array([0.0]))
    starts = tuple(model.Start(zero, model.Response(np.array([0.0, 5e-9, 10e-9]), np.array([0.0, level, 1.0])))
                   for zero, level in zeros_and_levels)
    return model.Drive(flat, flat, flat, flat, flat, flat, np.array([0.0, 1.0]), np.array([0.0, 0.0]), starts)


@pytest.mark.parametrize("order", [1, -1])
def test_start_share_by_the_zero_before_the_edge(order):
    drive = share_drive([(62.5e-9, 0.8), (375e-9, 0.4), (2e-6, 0.2)][::order])
    time = np.arange(0.0, 3e-6, 0.5e-9)
    rises = [2.0e-6, 2.1e-6, 2.3e-6]
    falls = [2.05e-6, 2.2e-6, 2.35e-6]
    share = model.pair_share(drive, time, rises, falls)

    def at(moment):
        return share[np.argmin(abs(time - moment))]

    assert at(1.0e-6) == 1.0
    # first edge after no fall counts as the longest idle, then a zero of 50 ns and one of 100 ns
    assert at(2.0e-6 + 5e-9) == pytest.approx(0.2)
    assert at(2.1e-6 + 5e-9) == pytest.approx(0.8)
    between = 0.8 + (100e-9 - 62.5e-9) / (375e-9 - 62.5e-9) * (0.4 - 0.8)
    assert at(2.3e-6 + 5e-9) == pytest.approx(between)
    assert at(2.3e-6 + 20e-9) == 1.0


def test_no_start_leaves_the_pair_conducting():
    drive = share_drive([])
    time = np.arange(0.0, 1e-6, 1e-9)
    assert np.all(model.pair_share(drive, time, [0.2e-6], [0.5e-6]) == 1.0)


def fsk_tones(rise_delay=2e-9, fall_delay=3e-9):
    """Tones at 416.9 and 415.1 MHz with the gate stepping a little after each data edge."""
    gate = np.array([0.0, 0.4, 0.8, 1.2])
    frequency = np.array([416.9e6, 416.8e6, 415.3e6, 415.1e6])
    after_rise = model.Response(np.array([0.0, rise_delay, rise_delay + 0.1e-9, 50e-9]), np.array([1.2, 1.2, 0.0, 0.0]))
    after_fall = model.Response(np.array([0.0, fall_delay, fall_delay + 0.1e-9, 50e-9]), np.array([0.0, 0.0, 1.2, 1.2]))
    return model.Tones(gate, frequency, after_rise, after_fall)


def test_fsk_tones_follow_data():
    tones = fsk_tones()
    assert tones.deviation == pytest.approx(0.9e6)
    bits = [1, 1, 0, 1, 0, 0, 1]
    time, frequency = model.fsk_frequency(tones, bits, 100e-9, 250e-9, step=1e-9)
    for number, bit in enumerate(bits):
        middle = 100e-9 + (number + 0.5) * 250e-9
        expected = 416.9e6 if bit else 415.1e6
        assert frequency[np.searchsorted(time, middle)] == pytest.approx(expected)
    # the unit's gate is high, the low tone, before the first one
    assert frequency[10] == pytest.approx(415.1e6)


def test_fsk_tone_changes_after_the_gate_delay_in_both_directions():
    tones = fsk_tones(rise_delay=2e-9, fall_delay=6e-9)
    time, frequency = model.fsk_frequency(tones, [1, 0], 100e-9, 250e-9, step=0.5e-9)
    rise, fall = 100e-9, 350e-9
    assert frequency[np.searchsorted(time, rise + 1.5e-9)] == pytest.approx(415.1e6)
    assert frequency[np.searchsorted(time, rise + 2.5e-9)] == pytest.approx(416.9e6)
    assert frequency[np.searchsorted(time, fall + 5.5e-9)] == pytest.approx(416.9e6)
    assert frequency[np.searchsorted(time, fall + 6.5e-9)] == pytest.approx(415.1e6)


def test_fsk_baseband_turns_at_the_deviation():
    step = 1e-9
    frequency = np.concatenate([np.full(1000, 416.9e6), np.full(1000, 415.1e6)])
    baseband = model.fsk_baseband(frequency, step)
    assert np.abs(baseband) == pytest.approx(np.ones(2000))
    turns = np.diff(np.unwrap(np.angle(baseband))) / (2 * np.pi * step)
    assert turns[10] == pytest.approx(0.9e6, rel=1e-6)
    assert turns[1500] == pytest.approx(-0.9e6, rel=1e-6)


def test_tone_settle_reads_the_slower_edge():
    tones = fsk_tones(rise_delay=2e-9, fall_delay=6e-9)
    spacing = 2 * tones.deviation
    assert model_bench.tone_settle(tones, tones.after_rise, spacing) == pytest.approx(2.1e-9, abs=0.05e-9)
    assert model_bench.tone_settle(tones, tones.after_fall, spacing) == pytest.approx(6.1e-9, abs=0.05e-9)


FSK_TANK_TEXT = "\n".join(f"figure {gate} f0_hz {frequency}" for gate, frequency in
                          ((0, 416.9e6), (0.4, 416.8e6), (0.8, 415.3e6), (1.2, 415.1e6), (1.32, 415.05e6)))


def test_fsk_tones_need_the_tank_to_fall_as_the_unit_switches_in(monkeypatch, bench):
    swapped = FSK_TANK_TEXT.replace("416900000.0", "414000000.0")
    monkeypatch.setattr(model_bench, "run_deck", lambda setting, name: swapped)
    with pytest.raises(MeasurementError, match="does not fall"):
        model_bench.fsk_tones(bench)


def test_fsk_tones_need_enough_gate_points(monkeypatch, bench):
    monkeypatch.setattr(model_bench, "run_deck", lambda setting, name: "\n".join(FSK_TANK_TEXT.splitlines()[:2]))
    with pytest.raises(MeasurementError, match="2 gate voltages"):
        model_bench.fsk_tones(bench)


def test_decks_run_side_by_side_keep_each_log(monkeypatch, tmp_path):
    started = []

    def run_template(setting, template, name):
        started.append(name)
        return f"log of {name}"

    monkeypatch.setattr(model_bench, "run_template", run_template)
    setting = decks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 0)
    ran = model_bench.run_decks(setting, names=("tank", "pair", "noise"), workers=2)
    assert sorted(started) == ["noise", "pair", "tank"]
    assert model_bench.run_deck(ran, "pair") == "log of pair"
    assert ran.folder == tmp_path and ran.supply == 1.2
    with pytest.raises(MeasurementError, match="macro deck"):
        model_bench.run_deck(ran, "macro")


def test_a_failed_deck_of_the_pool_fails_the_bench(monkeypatch, tmp_path):
    def run_template(setting, template, name):
        if name == "pair":
            raise MeasurementError("pair deck failed")
        return ""

    monkeypatch.setattr(model_bench, "run_template", run_template)
    setting = decks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 0)
    with pytest.raises(MeasurementError, match="pair deck failed"):
        model_bench.run_decks(setting, names=("tank", "pair", "noise"), workers=2)
