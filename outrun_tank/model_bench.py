import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import model, spectrum
from .envelope import differential_envelope
from .decks import ROOT, Setting, run_template, setting_from_environment
from .errors import MeasurementError
from .post import format_figure
from .prbs import prbs7, prbs15
from .rawfile import read_raw
from .slicer import slice_pattern
from .timing import Pulse, data_pulses, edge_times, longest_pulse, rise_time, steady_amplitude

DECKS = ROOT / "benches" / "model"
BANDS = (0, 7, 15)
TANK_FIGURES = ("tail_a", "common_mode_v", "f0_hz", "slope_s_per_hz", "g_tank_s", "g_core_s")
NOISE_FIGURES = ("noise_released_uv", "noise_shorted_uv", "noise_released_density_nv")
TANK_LINE = re.compile(r"figure (\d+) (\S+) (\S+) (\w+) (\S+)")
PAIR_LINE = re.compile(r"figure (\S+) (\S+) (\w+) (\S+)")
PRINTED = re.compile(r"(\w+) = (\S+)")
SWITCH_OFFSET = 0.01
IDLE = 1e-6
EYE_PERIODS = 16
PRBS15_STRETCH = 4095
NOISE_SEED = 7
# zeros ahead of the three rising edges of the start deck: 2 us of idle, one zero, six zeros
START_ZEROS = (2000e-9, 62.5e-9, 375e-9)
START_STEP = 20e-12
START_AVERAGE = 120
START_LEAST_CURRENT = 1e-6
CURVES = "model_curves.npz"
FSK_LINE = re.compile(r"figure (\S+) (\w+) (\S+)")
FSK_RATE = 4e6
OOK_RATE = 16e6
# the spectra are taken at 1 ns (OOK envelope) and 2 ns (FSK phase), with Welch segments of
# 8192 and 16384 samples, about 120 and 30 kHz of resolution
OOK_SPECTRUM_STEP = 1e-9
FSK_SPECTRUM_STEP = 2e-9
OOK_SEGMENT = 8192
FSK_SEGMENT = 16384
SETTLE_SHARE = 0.1
# longest first, by their CPU time at tt, so that the pool's last decks are short
DECK_ORDER = ("start", "macro", "pair", "fsk_drive", "tank", "drive", "fsk_tank", "noise", "switch")
WORKERS = 4


@dataclass
class Ran(Setting):
    logs: dict


def run_decks(setting, names=DECK_ORDER, workers=WORKERS):
    """Runs the decks of NAMES side by side, WORKERS at a time, and returns the corner's setting with their logs."""
    pool = ThreadPoolExecutor(workers)
    runs = {name: pool.submit(run_template, setting, DECKS / f"{name}.spice", name) for name in names}
    try:
        logs = {name: run.result() for name, run in runs.items()}
    finally:
        pool.shutdown(cancel_futures=True)
    return Ran(**vars(setting), logs=logs)


def run_deck(setting, name):
    """The log of benches/model/NAME.spice at the corner, run in the run folder unless SETTING holds it."""
    if isinstance(setting, Ran):
        if name not in setting.logs:
            raise MeasurementError(f"{name} deck is not among the decks run")
        return setting.logs[name]
    return run_template(setting, DECKS / f"{name}.spice", name)


def printed_figures(text, pattern, deck):
    """Every 'figure POINT... NAME VALUE' line of a deck's log, with the point and the value as numbers."""
    figures = []
    for line in text.splitlines():
        match = pattern.fullmatch(line.strip())
        if match:
            *point, name, value = match.groups()
            try:
                figures.append(((*map(float, point), name), float(value)))
            except ValueError:
                raise MeasurementError(f"{deck} deck printed {line.strip()!r}, not numbers") from None
    return figures


def tank_parameters(setting):
    found = {(int(band), scale, boost, name): value
             for (band, scale, boost, name), value in printed_figures(run_deck(setting, "tank"), TANK_LINE, "tank")}
    scales = sorted({point[1] for point in found})
    boosts = sorted({point[2] for point in found})
    if len(scales) < 2 or len(boosts) < 2 or 1.0 not in scales or 0.0 not in boosts:
        raise MeasurementError(f"tank deck swept tail scales {scales} and boost currents {boosts}")
    missing = [f"{name} at band {band}, tail scale {scale}, boost {boost} A"
               for band in BANDS for scale in scales for boost in boosts for name in TANK_FIGURES
               if (band, scale, boost, name) not in found]
    if missing:
        raise MeasurementError(f"tank deck printed no {'; '.join(missing[:4])} ({len(missing)} missing)")

    tanks = {}
    for band in BANDS:
        nominal = {name: found[band, 1.0, 0.0, name] for name in TANK_FIGURES}
        tails = np.array([found[band, scale, 0.0, "tail_a"] for scale in scales])
        if np.any(np.diff(tails) <= 0):
            raise MeasurementError(f"tail current does not rise with the bias at band {band}: {tails}")
        gain = np.array([[-found[band, scale, boost, "g_core_s"] for boost in boosts] for scale in scales])
        tanks[band] = model.Tank(
            capacitance=nominal["slope_s_per_hz"] / (2 * math.pi) / 2,
            resistance=1 / nominal["g_tank_s"],
            negative_conductance=-nominal["g_core_s"],
            frequency=nominal["f0_hz"],
            gain_tail=tails,
            gain_boost=np.array(boosts),
            gain=gain,
            pair_amplitude=None,
            pair_boost=None,
            pair_current=None,
            pair_tail=None,
        )
    pair = pair_curve(setting)
    for tank in tanks.values():
        tank.pair_amplitude, tank.pair_boost, tank.pair_current, tank.pair_tail = pair
    tail = found[15, 1.0, 0.0, "tail_a"]
    return tanks, tail


def pair_curve(setting):
    found = dict(printed_figures(run_deck(setting, "pair"), PAIR_LINE, "pair"))
    boosts = sorted({point[0] for point in found})
    amplitudes = sorted({point[1] for point in found})
    missing = [f"{name} at {amplitude} V and {boost} A" for boost in boosts for amplitude in amplitudes
               for name in ("current_a", "tail_a") if (boost, amplitude, name) not in found]
    if len(amplitudes) < 4 or len(boosts) < 2 or boosts[0] != 0 or missing:
        raise MeasurementError(f"pair deck gave {len(amplitudes)} amplitudes and boost currents {boosts}, "
                               f"missing {', '.join(missing[:4])}")
    current = np.array([[found[boost, amplitude, "current_a"] for amplitude in amplitudes] for boost in boosts])
    if not current[0, 0] > 0:
        raise MeasurementError(f"the pair draws {current[0, 0]:.3g} A in phase at {amplitudes[0]} V, it has no gain")
    tail = float(np.mean([found[0.0, amplitude, "tail_a"] for amplitude in amplitudes]))
    return np.array(amplitudes), np.array(boosts), current, tail


def response(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    delay = np.concatenate([[0.0], time[inside] - start])
    level = np.concatenate([[np.interp(start, time, values)], values[inside]])
    return model.Response(delay, level)


def one_pulse_record(setting, name):
    """Runs the deck NAME, whose record must hold exactly one data pulse that ends."""
    run_deck(setting, name)
    record = read_raw(setting.folder / f"{name}.raw")
    time = record.time
    pulses = data_pulses(time, record.vector("v(data)"), np.full(len(time), setting.supply))
    if len(pulses) != 1 or not math.isfinite(pulses[0].fall):
        raise MeasurementError(f"{name} record holds {len(pulses)} data pulses, expected one that ends")
    return record, pulses[0]


def drive_waveforms(setting):
    record, pulse = one_pulse_record(setting, "drive")
    time = record.time
    tail = record.vector("i(vtail_sense)")
    boost = record.vector("i(vboost_sense)")
    gate = record.vector("v(swb)")

    run_deck(setting, "switch")
    switch = read_raw(setting.folder / "switch.raw")
    conductance = (switch.vector("i(vantn)") - switch.vector("i(vantp)")) / (2 * SWITCH_OFFSET)
    sweep = switch.vector("v(swb)")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError("switch gate sweep does not rise monotonically")

    end = time[-1]
    return model.Drive(
        tail_on=response(time, tail, pulse.rise, pulse.fall),
        tail_off=response(time, tail, pulse.fall, end),
        boost_on=response(time, boost, pulse.rise, pulse.fall),
        boost_off=response(time, boost, pulse.fall, end),
        gate_on=response(time, gate, pulse.rise, pulse.fall),
        gate_off=response(time, gate, pulse.fall, end),
        switch_gate=sweep,
        switch_conductance=np.maximum(conductance, 0.0),
    )


def start_shares(setting):
    """The NMOS pair's share of the tail and boost current after each rising edge of the start deck."""
    run_deck(setting, "start")
    record = read_raw(setting.folder / "start.raw")
    time = record.time
    pulses = data_pulses(time, record.vector("v(data)"), np.full(len(time), setting.supply))
    if len(pulses) != len(START_ZEROS) or not all(math.isfinite(pulse.fall) for pulse in pulses):
        raise MeasurementError(f"start record holds {len(pulses)} data pulses, expected {len(START_ZEROS)} that end")
    delivered = record.vector("i(vtail_sense)") + record.vector("i(vboost_sense)")
    carried = record.vector("i(vpair_sense)")

    # the pair's current swings at twice the carrier, so both sides are averaged over a carrier period
    grid = np.arange(time[0], time[-1], START_STEP)
    window = np.ones(START_AVERAGE) / START_AVERAGE
    delivered = np.convolve(np.interp(grid, time, delivered), window, mode="same")
    carried = np.convolve(np.interp(grid, time, carried), window, mode="same")

    starts = []
    for pulse, zero in zip(pulses, START_ZEROS):
        inside = (grid >= pulse.rise) & (grid <= pulse.fall)
        share = np.clip(carried[inside] / np.maximum(delivered[inside], START_LEAST_CURRENT), 0.0, 1.0)
        starts.append(model.Start(zero, model.Response(grid[inside] - pulse.rise, share)))
    return tuple(starts)


def fsk_tones(setting):
    """Tank frequency against the fsk_unit's gate, and the gate that data_driver gives it after each data edge."""
    found = printed_figures(run_deck(setting, "fsk_tank"), FSK_LINE, "fsk_tank")
    table = sorted((gate, value) for (gate, name), value in found if name == "f0_hz" and gate <= setting.supply + 1e-6)
    if len(table) < 4:
        raise MeasurementError(f"fsk_tank deck gave the tank frequency at {len(table)} gate voltages up to the supply")
    gates = np.array([gate for gate, _ in table])
    frequencies = np.array([value for _, value in table])
    if not frequencies[-1] < frequencies[0]:
        raise MeasurementError(f"tank frequency does not fall as the unit switches in: {frequencies[0] / 1e6:.3f} MHz "
                               f"with the gate low, {frequencies[-1] / 1e6:.3f} MHz with it high")

    record, pulse = one_pulse_record(setting, "fsk_drive")
    time = record.time
    gate = record.vector("v(fsk)")
    before = float(np.interp(pulse.rise - 5e-9, time, gate))
    if not before > 0.9 * setting.supply:
        raise MeasurementError(f"fsk gate at {before:.3f} V before data rises in FSK mode, expected high")
    return model.Tones(gates, frequencies, response(time, gate, pulse.rise, pulse.fall),
                       response(time, gate, pulse.fall, time[-1]))


def tone_settle(tones, after, spacing):
    """Time after a data edge until the tone stays within SETTLE_SHARE of the spacing of its settled value."""
    frequency = tones.frequency_at(after.values)
    away = np.flatnonzero(np.abs(frequency - frequency[-1]) > SETTLE_SHARE * spacing)
    return float(after.delay[away[-1] + 1]) if len(away) else 0.0


def widths(baseband, step, segment):
    frequencies, density = spectrum.power_spectrum(baseband, 1 / step, segment)
    return (spectrum.occupied_width(frequencies, density), spectrum.level_width(frequencies, density),
            frequencies, density)


def noise_floor(setting):
    text = run_deck(setting, "noise")
    found = {}
    for line in text.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match and match[1] in NOISE_FIGURES:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"noise deck printed {line.strip()!r}, not a number") from None
    missing = [name for name in NOISE_FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"noise deck printed no {', '.join(missing)}")
    return found


def transistor_edges(setting):
    run_deck(setting, "macro")
    record = read_raw(setting.folder / "macro.raw")
    grid, envelope = differential_envelope(record.time, record.vector("v(antp)"), record.vector("v(antn)"))
    pulses = data_pulses(record.time, record.vector("v(data)"), record.vector("v(vdd)"))
    amplitude = steady_amplitude(grid, envelope, longest_pulse(pulses))
    rises, falls = edge_times(grid, envelope, pulses, amplitude)
    if len(rises) < 2:
        raise MeasurementError(f"macro record gives {len(rises)} rises, expected the first after the idle "
                               "and one after a single zero")
    return pulses, grid, envelope, amplitude, rises, falls[0]


def model_edges(tank, drive, pulses, stop, floor):
    rises = [pulse.rise for pulse in pulses]
    falls = [pulse.fall for pulse in pulses]
    result = model.simulate(tank, drive, rises, falls, stop, floor)
    amplitude = steady_amplitude(result.time, result.amplitude, longest_pulse(pulses))
    rise_values, fall_values = edge_times(result.time, result.amplitude, pulses, amplitude)
    return result, amplitude, rise_values, fall_values[0]


@dataclass
class Eye:
    height_pct: float
    phase_ns: float
    errors: int
    amplitude: float
    time: np.ndarray
    envelope: np.ndarray


def pattern_eye(tank, drive, bits, bit_period, floor, seed):
    start = IDLE
    rises, falls = model.bit_edges(bits, start, bit_period)
    stop = start + (len(bits) + 2) * bit_period
    result = model.simulate(tank, drive, rises, falls, stop, floor)
    envelope = model.with_noise(result.amplitude, floor, seed)

    pulses = [Pulse(float(rise), float(fall)) for rise, fall in zip(rises, falls)]
    amplitude = steady_amplitude(result.time, envelope, longest_pulse(pulses))
    sliced = slice_pattern(result.time, envelope, start, bit_period, np.asarray(bits), amplitude)
    return Eye(100 * sliced.opening / amplitude, sliced.offset * 1e9, sliced.errors, amplitude, result.time,
               envelope)


def save_curves(path, pulse, grid, envelope, amplitude, edges, model_amplitude, eyes, spectra):
    """Envelopes around the compared edge and the folded eyes, normalised, for the datasheet's plots."""
    window = (pulse.rise - 10e-9, pulse.fall + 40e-9)
    inside = (grid >= window[0]) & (grid <= window[1])
    modelled = (edges.time >= window[0]) & (edges.time <= window[1])
    curves = {
        "transistor_time": grid[inside][::10] - pulse.rise,
        "transistor_envelope": envelope[inside][::10] / amplitude,
        "model_time": edges.time[modelled] - pulse.rise,
        "model_envelope": edges.amplitude[modelled] / model_amplitude,
        "fall_delay": np.array([pulse.fall - pulse.rise]),
    }
    for name, (eye, period) in eyes.items():
        later = eye.time >= IDLE
        curves[f"{name}_phase"] = np.mod(eye.time[later][::10] - IDLE, 2 * period)
        curves[f"{name}_envelope"] = eye.envelope[later][::10] / eye.amplitude
    for name, (frequencies, density) in spectra.items():
        stride = max(len(frequencies) // 4000, 1)
        curves[f"spectrum_{name}_frequency"] = frequencies[::stride]
        curves[f"spectrum_{name}_db"] = 10 * np.log10(np.maximum(density[::stride] / density.max(), 1e-30))
    np.savez_compressed(path, **curves)


def main():
    try:
        setting = run_decks(setting_from_environment())
        tanks, tail = tank_parameters(setting)
        drive = drive_waveforms(setting)
        drive.starts = start_shares(setting)
        noise = noise_floor(setting)
        floor = noise["noise_released_uv"] * 1e-6

        pulses, grid, envelope, amplitude, transistor_rises, transistor_fall = transistor_edges(setting)
        edges, model_amplitude, model_rises, model_fall = model_edges(tanks[15], drive, pulses, grid[-1], floor)
        transistor_rise, transistor_single = transistor_rises[0], transistor_rises[1]
        model_rise, model_single = model_rises[0], model_rises[1]
        for name, value in (("first", transistor_rise), ("single-zero", transistor_single)):
            if not value > 0:
                raise MeasurementError(f"transistor {name} rise of {value * 1e9:.3f} ns leaves nothing to compare")

        seed = NOISE_SEED + setting.seed
        long_prbs7 = np.tile(prbs7(), EYE_PERIODS)
        eye20 = pattern_eye(tanks[15], drive, long_prbs7, 50e-9, floor, seed)
        eye16 = pattern_eye(tanks[15], drive, long_prbs7, 62.5e-9, floor, seed + 1)
        eye16_band7 = pattern_eye(tanks[7], drive, prbs7(), 62.5e-9, floor, seed + 2)
        stretch20 = pattern_eye(tanks[15], drive, prbs15(PRBS15_STRETCH), 50e-9, floor, seed + 3)
        stretch16 = pattern_eye(tanks[15], drive, prbs15(PRBS15_STRETCH), 62.5e-9, floor, seed + 4)
        # spectra of both modes over 4095 bits of PRBS15, the OOK one from the envelope alone
        later = stretch16.time >= IDLE
        stride = int(round(OOK_SPECTRUM_STEP / model.STEP))
        ook = widths(stretch16.envelope[later][::stride], OOK_SPECTRUM_STEP, OOK_SEGMENT)
        tones = fsk_tones(setting)
        fsk_time, fsk_frequency = model.fsk_frequency(tones, prbs15(PRBS15_STRETCH), IDLE, 1 / FSK_RATE,
                                                      FSK_SPECTRUM_STEP)
        fsk = widths(model.fsk_baseband(fsk_frequency[fsk_time >= IDLE], FSK_SPECTRUM_STEP), FSK_SPECTRUM_STEP,
                     FSK_SEGMENT)
        spacing = 2 * tones.deviation
        settle = max(tone_settle(tones, tones.after_rise, spacing), tone_settle(tones, tones.after_fall, spacing))

        save_curves(setting.folder / CURVES, pulses[0], grid, envelope, amplitude, edges, model_amplitude,
                    {"eye20": (eye20, 50e-9), "eye16": (eye16, 62.5e-9)}, {"ook": ook[2:], "fsk": fsk[2:]})
    except MeasurementError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    figures = [
        ("rise_error_pct", 100 * abs(model_rise - transistor_rise) / transistor_rise),
        ("rise_difference_pct", 100 * (model_rise - transistor_rise) / transistor_rise),
        ("model_rise_ns", model_rise * 1e9),
        ("transistor_rise_ns", transistor_rise * 1e9),
        ("rise_error_single_zero_pct", 100 * abs(model_single - transistor_single) / transistor_single),
        ("model_rise_single_zero_ns", model_single * 1e9),
        ("transistor_rise_single_zero_ns", transistor_single * 1e9),
        ("model_fall_ns", model_fall * 1e9),
        ("transistor_fall_ns", transistor_fall * 1e9),
        ("model_steady_mv", model_amplitude * 1e3),
        ("transistor_steady_mv", amplitude * 1e3),
        ("eye20_height_pct", eye20.height_pct),
        ("eye20_phase_ns", eye20.phase_ns),
        ("eye20_bit_errors", eye20.errors),
        ("eye20_prbs15_height_pct", stretch20.height_pct),
        ("eye20_prbs15_bit_errors", stretch20.errors),
        ("eye16_height_pct", eye16.height_pct),
        ("eye16_phase_ns", eye16.phase_ns),
        ("eye16_bit_errors", eye16.errors),
        ("eye16_prbs15_height_pct", stretch16.height_pct),
        ("eye16_prbs15_bit_errors", stretch16.errors),
        ("eye16_band7_height_pct", eye16_band7.height_pct),
        ("eye16_band7_bit_errors", eye16_band7.errors),
        ("ook_width99_mhz", ook[0] / 1e6),
        ("ook_width20db_mhz", ook[1] / 1e6),
        ("fsk_width99_mhz", fsk[0] / 1e6),
        ("fsk_width20db_mhz", fsk[1] / 1e6),
        ("fsk_deviation_mhz", tones.deviation / 1e6),
        ("fsk_tone_settle_ns", settle * 1e9),
        ("noise_floor_uv", noise["noise_released_uv"]),
        ("noise_shorted_uv", noise["noise_shorted_uv"]),
        ("tail_ua", tail * 1e6),
        ("boost_charge_pc", np.trapezoid(drive.boost_on.values, drive.boost_on.delay) * 1e12),
        ("boost_peak_ma", drive.boost_on.values.max() * 1e3),
        ("switch_ron_ohm", 1 / drive.switch(setting.supply)),
    ]
    for band in BANDS:
        tank = tanks[band]
        figures += [
            (f"c_tank_pf_band{band}", tank.capacitance * 1e12),
            (f"f_tank_mhz_band{band}", tank.frequency / 1e6),
            (f"gneg_ms_band{band}", tank.negative_conductance * 1e3),
            (f"r_tank_ohm_band{band}", tank.resistance),
        ]
    figures += [("r_tank_ohm", tanks[band].resistance) for band in BANDS]

    try:
        lines = [format_figure(name, value) for name, value in figures]
    except MeasurementError as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
