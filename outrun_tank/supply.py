import numpy as np

from .errors import MeasurementError


def delivered_power(voltage, source_current):
    # ngspice counts a source current as flowing into its + node, so delivery is negative
    return voltage * -source_current


def energy(time, power, start, stop):
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(
            f"energy window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is not inside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)"
        )
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, power)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.trapezoid(window_power, window_time))
