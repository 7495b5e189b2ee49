import math
from dataclasses import dataclass

import numpy as np

from tests.cases.records import SUPPLY, bits_to_highs, data_waveform, simulator_time, write_raw

LOW_TONE = 414.9e6
HIGH_TONE = 416.5e6
BIT = 250e-9
TONE_DELAY = 0.5e-9


@dataclass
class Transmitter:
    """A tank in FSK mode: tones that settle exponentially after each data edge, and an envelope that starts on mode."""

    low: float = LOW_TONE
    high: float = HIGH_TONE
    rising_tau: float = 2e-9
    falling_tau: float = 2e-9
    amplitude_low: float = 0.45
    amplitude_high: float = 0.45
    amplitude_tau: float = 5e-9
    start_delay: float = 3e-9
    start_tau: float = 6e-9
    offset: float = 0.0
    noise: float = 0.0
    # steps of both tones after mode rises, as (end after mode, frequency offset) in order
    drift: tuple = ()

    def frequency_edges(self, highs):
        edges = []
        for rise, fall in highs:
            edges.append((rise + TONE_DELAY, 1))
            edges.append((fall + TONE_DELAY, 0))
        return sorted(edges)

    def phase(self, time, highs):
        """Phase of the tone, integrated segment by segment, with the frequency of each segment settling toward its tone."""
        tones = (self.low, self.high)
        edges = self.frequency_edges(highs)
        phase = np.zeros_like(time)
        moment, level, value, accumulated = time[0], 0, self.low, 0.0
        bounds = [edge for edge, _ in edges] + [math.inf]
        targets = [target for _, target in edges]
        for index, stop in enumerate(bounds):
            target = tones[level]
            tau = self.rising_tau if target >= value else self.falling_tau
            inside = (time >= moment) & (time < stop)
            elapsed = time[inside] - moment
            phase[inside] = accumulated + 2 * np.pi * (target * elapsed + (value - target) * tau * (1 - np.exp(-elapsed / tau)))
            if stop == math.inf:
                break
            elapsed = stop - moment
            accumulated += 2 * np.pi * (target * elapsed + (value - target) * tau * (1 - math.exp(-elapsed / tau)))
            value = target + (value - target) * math.exp(-elapsed / tau)
            moment, level = stop, targets[index]
        return phase

    def drift_phase(self, time, mode):
        """Phase of the drift steps, each offset held from the previous step's end to its own."""
        phase = np.zeros_like(time)
        begin = mode
        for end, offset in self.drift:
            phase += 2 * np.pi * offset * (np.clip(time, begin, mode + end) - begin)
            begin = mode + end
        return phase

    def envelope(self, time, highs, mode):
        amplitudes = (self.amplitude_low, self.amplitude_high)
        begin = mode + self.start_delay
        growth = np.where(time > begin, 1 - np.exp(-np.maximum(time - begin, 0) / self.start_tau), 0.0)
        level = np.full_like(time, self.amplitude_low)
        for rise, fall in highs:
            for edge, before, after in ((rise, 0, 1), (fall, 1, 0)):
                moment = edge + TONE_DELAY
                late = time >= moment
                step = amplitudes[after] - amplitudes[before]
                level[late] += step * (1 - np.exp(-(time[late] - moment) / self.amplitude_tau))
        return growth * level


def bits_to_holds(bits, start, bit=BIT):
    return bits_to_highs(bits, start, bit)


def fsk_record(transmitter, highs, mode, stop, seed=3, end_high=False):
    """Vectors of a run in FSK mode, with mode rising at MODE and data high over HIGHS."""
    time = simulator_time(stop, seed)
    envelope = transmitter.envelope(time, highs, mode)
    phase = transmitter.phase(time, highs) + transmitter.drift_phase(time, mode)
    differential = envelope * np.sin(phase + 0.7) + transmitter.offset
    if transmitter.noise:
        differential = differential + np.random.default_rng(seed).normal(0, transmitter.noise, len(time))
    mode_level = SUPPLY * np.clip((time - mode) / 0.2e-9, 0, 1)
    # the last high of a pattern may run to the end of the record
    data = data_waveform(time, [(rise, min(fall, stop + 1e-9)) for rise, fall in highs])
    power = 0.4e-3 + 0.02e-3 * np.sin(2 * np.pi * 1e6 * time)
    return {
        "time": time,
        "v(antp)": 0.3 + differential / 2,
        "v(antn)": 0.3 - differential / 2,
        "v(data)": data,
        "v(mode)": mode_level,
        "v(vdd)": np.full_like(time, SUPPLY),
        "i(vsupply)": -power / SUPPLY,
    }


def tone_pattern(mode=50e-9, first=250e-9, hold=100e-9, edges=6):
    """Data low while the oscillator starts, then holds of HOLD alternating high and low."""
    highs = [(first + index * hold, first + (index + 1) * hold) for index in range(0, edges, 2)]
    return highs, mode, first + edges * hold


def write(path, vectors):
    return write_raw(path, vectors)
