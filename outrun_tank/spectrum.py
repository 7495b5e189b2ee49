import numpy as np
from scipy import signal

from .errors import MeasurementError
from .prbs import prbs15

SAMPLES_PER_BIT = 16
SEGMENT = 4096


def cpfsk_phase(bits, deviation, bit_rate, samples_per_bit=SAMPLES_PER_BIT):
    """Phase of binary continuous-phase FSK, a one at +DEVIATION and a zero at -DEVIATION, sampled SAMPLES_PER_BIT times a bit.

    The phase is continuous and grows linearly inside each bit, by pi times the modulation index
    (2 DEVIATION / BIT_RATE) over a bit.
    """
    bits = np.asarray(bits)
    if not len(bits):
        raise MeasurementError("no bits to modulate")
    if not (bit_rate > 0 and samples_per_bit >= 2):
        raise MeasurementError(f"bit rate {bit_rate} with {samples_per_bit} samples a bit cannot be sampled")
    symbols = np.repeat(np.where(bits > 0, 1.0, -1.0), samples_per_bit)
    step = 2 * np.pi * deviation / (bit_rate * samples_per_bit)
    return step * np.concatenate(([0.0], np.cumsum(symbols)[:-1]))


def power_spectrum(baseband, sample_rate, segment=SEGMENT):
    """Two-sided Welch density of a complex baseband record, Hann segments overlapped by half, in frequency order."""
    baseband = np.asarray(baseband)
    if len(baseband) < segment:
        raise MeasurementError(f"{len(baseband)} samples, fewer than one segment of {segment}")
    frequencies, density = signal.welch(baseband, fs=sample_rate, window="hann", nperseg=segment,
                                        return_onesided=False, detrend=False, scaling="density")
    order = np.argsort(frequencies)
    return frequencies[order], density[order]


def occupied_width(frequencies, density, fraction=0.99):
    """Width that leaves (1 - FRACTION) / 2 of the power below it and as much above it.

    Each bin's power is spread evenly over the bin, so the edges fall between bin centres.
    """
    total = density.sum()
    if not total > 0:
        raise MeasurementError("spectrum holds no power")
    spacing = frequencies[1] - frequencies[0]
    cumulative = np.cumsum(density) / total
    tail = (1 - fraction) / 2

    def edge(share):
        index = int(np.searchsorted(cumulative, share))
        below = cumulative[index - 1] if index else 0.0
        part = (share - below) / (cumulative[index] - below)
        return frequencies[index] - spacing / 2 + part * spacing

    return float(edge(1 - tail) - edge(tail))


def level_width(frequencies, density, decibels=20.0):
    """Span from the lowest to the highest frequency where the density is within DECIBELS of its peak.

    Side lobes that reach above the level count, so the span is taken to the outermost crossings,
    interpolated in decibels between bins.
    """
    peak = density.max()
    if not peak > 0:
        raise MeasurementError("spectrum holds no power")
    relative = 10 * np.log10(np.maximum(density / peak, 1e-300)) + decibels
    above = np.flatnonzero(relative >= 0)
    first, last = above[0], above[-1]

    def between(inner, outer):
        if outer < 0 or outer >= len(frequencies):
            raise MeasurementError(f"the density stays within {decibels:g} dB of its peak at the edge of the spectrum")
        share = relative[inner] / (relative[inner] - relative[outer])
        return frequencies[inner] + share * (frequencies[outer] - frequencies[inner])

    return float(between(last, last + 1) - between(first, first - 1))


def cpfsk_widths(deviation, bit_rate, bits=None, samples_per_bit=SAMPLES_PER_BIT, segment=SEGMENT):
    """99% and -20 dB width of ideal continuous-phase FSK at DEVIATION and BIT_RATE, over PRBS15 unless BITS are given."""
    if bits is None:
        bits = prbs15()
    phase = cpfsk_phase(bits, deviation, bit_rate, samples_per_bit)
    frequencies, density = power_spectrum(np.exp(1j * phase), bit_rate * samples_per_bit, segment)
    return occupied_width(frequencies, density), level_width(frequencies, density)
