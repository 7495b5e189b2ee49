import numpy as np

from .errors import MeasurementError

SIZE_INCHES = (8, 3)
DOTS_PER_INCH = 100
MAXIMUM_POINTS = 4000
MARGIN = 100e-9


def _thinned(time, values, start, stop):
    inside = np.flatnonzero((time >= start) & (time <= stop))
    stride = max(1, len(inside) // MAXIMUM_POINTS)
    chosen = inside[::stride]
    return time[chosen], values[chosen]


def write_plot(path, grid, envelope, time, data, start, stop):
    try:
        from matplotlib.figure import Figure
    except ImportError:
        raise MeasurementError("--plot needs matplotlib, which is not installed") from None

    first, last = start - MARGIN, stop + MARGIN
    figure = Figure(figsize=SIZE_INCHES, dpi=DOTS_PER_INCH, layout="tight")
    envelope_axes = figure.subplots()
    data_axes = envelope_axes.twinx()

    envelope_time, envelope_thinned = _thinned(grid, envelope, first, last)
    data_time, data_thinned = _thinned(time, data, first, last)
    data_axes.plot(data_time * 1e9, data_thinned, color="0.7", linewidth=0.8)
    envelope_axes.plot(envelope_time * 1e9, envelope_thinned * 1e3, color="tab:blue", linewidth=0.8)

    envelope_axes.set_zorder(data_axes.get_zorder() + 1)
    envelope_axes.patch.set_visible(False)
    envelope_axes.set_xlim(first * 1e9, last * 1e9)
    envelope_axes.set_xlabel("time (ns)")
    envelope_axes.set_ylabel("envelope (mV)")
    data_axes.set_ylabel("data (V)")
    try:
        figure.savefig(path)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot write the plot ({error.strerror})") from None
