import numpy as np
from scipy import fft, signal

SAMPLE_STEP = 10e-12
CARRIER_BAND = (150e6, 1e9)
# third order keeps the third harmonic of the low band (from 1.1 GHz) off the envelope.
# A wider band does not shorten the fast fall, which the analytic envelope alone reads a few percent long.
FILTER_ORDER = 3


def resample(time, values, step=SAMPLE_STEP):
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, values)


def carrier_band(values, step=SAMPLE_STEP, band=CARRIER_BAND, order=FILTER_ORDER):
    sections = signal.butter(order, band, btype="bandpass", output="sos", fs=1 / step)
    return signal.sosfiltfilt(sections, values)


def analytic_magnitude(values):
    length = fft.next_fast_len(len(values))
    return np.abs(signal.hilbert(values, N=length)[: len(values)])


def differential_carrier(time, positive, negative, step=SAMPLE_STEP):
    grid, differential = resample(time, positive - negative, step)
    return grid, carrier_band(differential, step)


def differential_envelope(time, positive, negative, step=SAMPLE_STEP):
    grid, carrier = differential_carrier(time, positive, negative, step)
    return grid, analytic_magnitude(carrier)
