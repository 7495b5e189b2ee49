import math
from dataclasses import dataclass, field

import numpy as np

SUPPLY = 1.2
COMMON_MODE = 0.6
RAMP = 0.5e-9
BIT = 62.5e-9
LONG_ONE = 400e-9
MAXIMUM_STEP = 60e-12
KINDS = {"time": "time", "v": "voltage", "i": "current"}


def write_raw(path, vectors, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = [
        "Title: synthetic outrun-tank record",
        "Date: none",
        "Command: tests/cases/records.py",
        "Plotname: Transient Analysis",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\t{KINDS[name.split('(')[0]]}" for index, name in enumerate(names)]
    lines.append("Binary:")
    values = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(lines) + "\n").encode() + values.tobytes())
    return path


def simulator_time(stop, seed=0):
    # uneven steps up to the bench's maximum, as the ngspice step control gives
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.25 * MAXIMUM_STEP, MAXIMUM_STEP, int(stop / (0.5 * MAXIMUM_STEP)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def ramp_crossing(start, fraction):
    return start + fraction * RAMP


def data_waveform(time, highs):
    data = np.zeros_like(time)
    for start, stop in highs:
        rising = np.clip((time - start) / RAMP, 0, 1)
        falling = np.clip((time - stop) / RAMP, 0, 1)
        data += SUPPLY * (rising - falling)
    return data


@dataclass
class Keying:
    amplitude: float = 0.5
    delay: float = 1e-9
    rise_taus: list = field(default_factory=lambda: [10e-9])
    fall_taus: list = field(default_factory=lambda: [1.5e-9])

    def rise_tau(self, number):
        return self.rise_taus[min(number, len(self.rise_taus) - 1)]

    def fall_tau(self, number):
        return self.fall_taus[min(number, len(self.fall_taus) - 1)]


def keyed_envelope(time, highs, keying):
    """First-order envelope that switches on and off one delay after each data edge.

    Returns the envelope with the rise (data at 10 % to envelope at 0.9 A) and
    fall (0.9 A to 0.1 A) times that the model gives for every pulse.
    """
    events = []
    for number, (start, stop) in enumerate(highs):
        events.append((ramp_crossing(start, 0.1) + keying.delay, keying.amplitude, keying.rise_tau(number)))
        events.append((ramp_crossing(stop, 0.5) + keying.delay, 0.0, keying.fall_tau(number)))

    envelope = np.zeros_like(time)
    level = 0.0
    rises, falls = [], []
    for number, (switch, target, tau) in enumerate(events):
        following = events[number + 1][0] if number + 1 < len(events) else math.inf
        inside = (time >= switch) & (time < following)
        envelope[inside] = target + (level - target) * np.exp(-(time[inside] - switch) / tau)

        high = 0.9 * keying.amplitude
        low = 0.1 * keying.amplitude
        if target > 0:
            rises.append(keying.delay + tau * math.log((target - level) / (target - high)))
        else:
            falls.append(tau * math.log(high / low) if level >= high else math.nan)
        end = min(following, time[-1]) - switch
        level = target + (level - target) * math.exp(-end / tau)
    return envelope, rises, falls


def antenna(time, envelope, carrier, baseband=None, phase=0.3):
    differential = envelope * np.sin(2 * np.pi * carrier * time + phase)
    if baseband is not None:
        differential = differential + baseband
    return COMMON_MODE + differential / 2, COMMON_MODE - differential / 2


@dataclass
class CommonBump:
    """Common mode lifted on the first rising data edge and decaying back, with ripple at twice the carrier."""

    peak: float = 0.1
    rise_tau: float = 2e-9
    fall_tau: float = 15e-9
    ripple: float = 0.03

    def shape(self, time):
        # difference of exponentials, scaled to PEAK
        top = math.log(self.fall_tau / self.rise_tau) * self.rise_tau * self.fall_tau / (self.fall_tau - self.rise_tau)
        height = math.exp(-top / self.fall_tau) - math.exp(-top / self.rise_tau)
        late = np.maximum(time, 0.0)
        return np.where(time > 0, self.peak * (np.exp(-late / self.fall_tau) - np.exp(-late / self.rise_tau)) / height, 0.0)

    def settle(self, band=20e-3):
        time = np.arange(0, 20 * self.fall_tau, 1e-12)
        return float(time[np.flatnonzero(np.abs(self.shape(time)) > band)[-1]])


def record(time, highs, keying, carrier, idle_current=1e-3, data_current=3e-3, baseband=None, bump=None):
    envelope, rises, falls = keyed_envelope(time, highs, keying)
    positive, negative = antenna(time, envelope, carrier, baseband)
    if bump is not None:
        start = ramp_crossing(highs[0][0], 0.1)
        common = bump.shape(time - start) + bump.ripple * envelope / keying.amplitude * np.cos(4 * np.pi * carrier * time)
        positive = positive + common
        negative = negative + common
    data = data_waveform(time, highs)
    vectors = {
        "time": time,
        "v(antp)": positive,
        "v(antn)": negative,
        "v(data)": data,
        "v(vdd)": np.full_like(time, SUPPLY),
        "i(vsupply)": -(idle_current + data_current * data / SUPPLY),
    }
    return vectors, rises, falls


def bits_to_highs(bits, start, bit=BIT):
    highs = []
    for index, value in enumerate(bits):
        begin = start + index * bit
        if value and highs and math.isclose(highs[-1][1], begin):
            highs[-1] = (highs[-1][0], begin + bit)
        elif value:
            highs.append((begin, begin + bit))
    return highs


def edges_highs(lead=300e-9):
    return [(lead, lead + LONG_ONE)] + bits_to_highs([0, 1, 0, 1, 0, 1, 0], lead + LONG_ONE)


def edges_record(keying, carrier, lead=300e-9, tail=300e-9, seed=0, bump=None):
    highs = edges_highs(lead)
    time = simulator_time(lead + LONG_ONE + 7 * BIT + tail, seed)
    return record(time, highs, keying, carrier, bump=bump)


def prbs_record(bits, keying, carrier, start=1e-6, tail=400e-9, seed=1):
    highs = bits_to_highs(bits, start)
    time = simulator_time(start + len(bits) * BIT + tail, seed)
    return record(time, highs, keying, carrier)


def tone_record(frequency, amplitude, length=300e-9, seed=2):
    time = simulator_time(length, seed)
    envelope = np.full_like(time, amplitude)
    positive, negative = antenna(time, envelope, frequency)
    return {
        "time": time,
        "v(antp)": positive,
        "v(antn)": negative,
        "v(data)": np.full_like(time, SUPPLY),
        "v(vdd)": np.full_like(time, SUPPLY),
        "i(vsupply)": np.full_like(time, -3e-3),
    }
