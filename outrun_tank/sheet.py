import argparse
import re
import tomllib
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError

CORNERS = ("ss_cold", "tt", "ff_hot")
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
TUNING_LINE = re.compile(r"f_band(\d+)_vt(\d)_mhz = (\S+)")
SIZE_INCHES = (6, 3.2)
DOTS_PER_INCH = 100


def figure():
    try:
        from matplotlib.figure import Figure
    except ImportError:
        raise MeasurementError("the datasheet plots need matplotlib, which is not installed") from None
    return Figure(figsize=SIZE_INCHES, dpi=DOTS_PER_INCH, layout="tight")


def save(plot, path):
    try:
        plot.savefig(path)
    except OSError as error:
        raise MeasurementError(f"{path}: cannot write the plot ({error.strerror})") from None
    print(f"wrote {path}")


def load_curves(run, corner):
    path = run / "spec" / "model" / corner / "model_curves.npz"
    try:
        with np.load(path) as curves:
            return {name: curves[name] for name in curves.files}
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None


def tuning_points(run, corner):
    path = run / "spec" / "tuning" / corner / "post.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    points = {}
    for line in lines:
        match = TUNING_LINE.fullmatch(line.strip())
        if match:
            points[int(match[1]), int(match[2])] = float(match[3])
    missing = [(band, point) for band in range(16) for point in range(3) if (band, point) not in points]
    if missing:
        raise MeasurementError(f"{path}: no frequency for {len(missing)} band and vtune settings, first {missing[0]}")
    return points


def edges_plot(run, output):
    plot = figure()
    axes = plot.subplots()
    for corner in CORNERS:
        curves = load_curves(run, corner)
        axes.plot(curves["transistor_time"] * 1e9, curves["transistor_envelope"], color=COLOURS[corner],
                  linewidth=1.0, label=f"{corner} extracted")
        axes.plot(curves["model_time"] * 1e9, curves["model_envelope"], color=COLOURS[corner], linewidth=0.8,
                  linestyle="--", label=f"{corner} model")
    fall = float(curves["fall_delay"][0]) * 1e9
    axes.set_xlim(-5, 60)
    axes.set_xlabel("time after the data edge (ns)")
    axes.set_ylabel("envelope / steady amplitude")
    axes.axhline(0.9, color="0.8", linewidth=0.6)
    axes.axhline(0.1, color="0.8", linewidth=0.6)
    axes.legend(fontsize=7, ncol=2)
    save(plot, output / "datasheet_rise.png")

    plot = figure()
    axes = plot.subplots()
    for corner in CORNERS:
        curves = load_curves(run, corner)
        axes.plot(curves["transistor_time"] * 1e9 - fall, curves["transistor_envelope"], color=COLOURS[corner],
                  linewidth=1.0, label=f"{corner} extracted")
        axes.plot(curves["model_time"] * 1e9 - fall, curves["model_envelope"], color=COLOURS[corner],
                  linewidth=0.8, linestyle="--", label=f"{corner} model")
    axes.set_xlim(-2, 10)
    axes.set_xlabel("time after the falling data edge (ns)")
    axes.set_ylabel("envelope / steady amplitude")
    axes.legend(fontsize=7, ncol=2)
    save(plot, output / "datasheet_fall.png")


def start_plot(run, output):
    plot = figure()
    axes = plot.subplots(1, len(CORNERS), sharey=True)
    for panel, corner in zip(axes, CORNERS):
        curves = load_curves(run, corner)
        panel.plot(curves["transistor_time"] * 1e9, curves["transistor_envelope"], color=COLOURS[corner],
                   linewidth=1.0, label="extracted")
        panel.plot(curves["model_time"] * 1e9, curves["model_envelope"], color="0.2", linewidth=0.8,
                   linestyle="--", label="model")
        panel.axhline(0.9, color="0.8", linewidth=0.6)
        panel.set_xlim(0, 40)
        panel.set_title(corner, fontsize=8)
        panel.set_xlabel("ns after the data edge", fontsize=7)
        panel.tick_params(labelsize=7)
    axes[0].set_ylabel("envelope / steady amplitude", fontsize=7)
    axes[0].legend(fontsize=7)
    save(plot, output / "datasheet_start.png")


def spectrum_plot(run, output, corner="tt"):
    curves = load_curves(run, corner)
    plot = figure()
    axes = plot.subplots(1, 2)
    for panel, name, title, span in ((axes[0], "ook", "OOK, 16 Mb/s", 100), (axes[1], "fsk", "FSK, 4 Mb/s", 10)):
        frequency = curves[f"spectrum_{name}_frequency"] / 1e6
        inside = np.abs(frequency) <= span
        panel.plot(frequency[inside], curves[f"spectrum_{name}_db"][inside], color=COLOURS[corner], linewidth=0.8)
        panel.axvspan(-3, 3, color="0.9", zorder=0)
        panel.set_ylim(-60, 2)
        panel.set_title(f"{title}, model, {corner}", fontsize=8)
        panel.set_xlabel("MHz from the middle of the carrier", fontsize=7)
        panel.tick_params(labelsize=7)
    axes[0].set_ylabel("density, dB against its peak", fontsize=7)
    save(plot, output / "datasheet_spectrum.png")


def corner_supplies(path=Path("signoff/outrun_tank.corners.toml")):
    try:
        corners = tomllib.loads(path.read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: cannot read the corners ({error})") from None
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def tuning_plot(run, output):
    supplies = corner_supplies()
    plot = figure()
    axes = plot.subplots()
    for corner in CORNERS:
        points = tuning_points(run, corner)
        supply = supplies[corner]
        vtune = [0.1 + point * (supply - 0.2) / 2 for point in range(3)]
        for band in range(16):
            axes.plot(vtune, [points[band, point] for point in range(3)], color=COLOURS[corner], linewidth=0.7,
                      marker=".", markersize=3, label=corner if band == 0 else None)
    axes.axhspan(404, 428, color="0.9")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("carrier (MHz)")
    axes.legend(fontsize=7)
    save(plot, output / "datasheet_tuning.png")


def sampling_phase(run, name):
    path = run / "spec" / "model" / "tt" / "command.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    match = re.search(rf"^{name}_phase_ns = (\S+)$", text, re.MULTILINE)
    if not match:
        raise MeasurementError(f"{path}: no {name}_phase_ns line")
    return float(match[1])


def eye_plot(run, output, name, period):
    from matplotlib.collections import LineCollection

    curves = load_curves(run, "tt")
    phase = curves[f"{name}_phase"] * 1e9
    envelope = curves[f"{name}_envelope"]
    sampling = sampling_phase(run, name)

    # one trace for every two-bit window, split where the folded time wraps
    starts = np.flatnonzero(np.diff(phase) < 0) + 1
    traces = [np.column_stack(piece) for piece in zip(np.split(phase, starts), np.split(envelope, starts))
              if len(piece[0]) > 1]

    plot = figure()
    axes = plot.subplots()
    axes.add_collection(LineCollection(traces, colors="tab:green", linewidths=0.4, alpha=0.15))
    for offset in (0, period * 1e9):
        axes.axvline(sampling + offset, color="0.5", linewidth=0.6, linestyle=":")
    axes.axhline(0.5, color="0.8", linewidth=0.6)
    axes.set_xlim(0, 2 * period * 1e9)
    axes.set_ylim(-0.05, 1.6)
    axes.set_xlabel("time in two bit periods (ns)")
    axes.set_ylabel("envelope / steady amplitude")
    save(plot, output / f"datasheet_{name}.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m outrun_tank.sheet")
    parser.add_argument("run", type=Path, help="signoff's folder of the models configuration")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    options = parser.parse_args(arguments)
    try:
        edges_plot(options.run, options.output)
        start_plot(options.run, options.output)
        tuning_plot(options.run, options.output)
        eye_plot(options.run, options.output, "eye16", 62.5e-9)
        eye_plot(options.run, options.output, "eye20", 50e-9)
        spectrum_plot(options.run, options.output)
    except MeasurementError as error:
        print(f"sheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
