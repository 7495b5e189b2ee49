import argparse
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .carrier import carrier_frequencies, carrier_spread, peak_ratio
from .common_mode import SETTLE_BAND, common_mode, common_mode_step, running_value
from .envelope import analytic_magnitude, differential_carrier, differential_envelope
from .netlist import transistors
from .oxide import gate_peaks, worst_oxide
from .errors import MeasurementError
from .plot import write_plot
from .prbs import prbs7
from .rawfile import RawFileError, read_raw
from .slicer import slice_pattern
from .supply import delivered_power, energy
from .timing import STEADY_WINDOW, data_pulses, data_rate, edge_times, longest_pulse, steady_amplitude
from .tuning import band_interval, continuous_range, oscillation_frequency, tail_amplitude

EDGES_BANDS = (0, 15)
TUNING_BANDS = range(16)
TUNING_POINTS = range(3)
TUNING_NAME = re.compile(r"tuning_band(\d+)_vt(\d+)\.raw")


@contextmanager
def about(path):
    try:
        yield
    except RawFileError:
        raise
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def antenna_envelope(record):
    return differential_envelope(record.time, record.vector("v(antp)"), record.vector("v(antn)"))


def edges(folder, options):
    figures = []
    for band in EDGES_BANDS:
        path = folder / f"edges_band{band}.raw"
        record = read_raw(path)
        positive = record.vector("v(antp)")
        negative = record.vector("v(antn)")
        data = record.vector("v(data)")
        supply = record.vector("v(vdd)")

        def note(text):
            print(f"band {band}, {text}", file=sys.stderr)

        with about(path):
            grid, envelope = antenna_envelope(record)
            pulses = data_pulses(record.time, data, supply)
            longest = longest_pulse(pulses)
            amplitude = steady_amplitude(grid, envelope, longest)
            rises, falls = edge_times(grid, envelope, pulses, amplitude, note=note)
            rate = data_rate(rises, falls)
            peaks = [peak_ratio(grid, envelope, pulse, amplitude) for pulse in pulses]

            # first one after the idle, timed from data at 10% as the rise is
            first = pulses[0]
            times, middle = common_mode(record.time, positive, negative)
            step = common_mode_step(times, middle, first, running_value(times, middle, longest, STEADY_WINDOW))
        if not step.settled:
            note(f"one at {first.rise * 1e9:.1f} ns: common mode still more than {SETTLE_BAND * 1e3:.0f} mV "
                 f"from its running value when data fell, settling taken as {step.settle * 1e9:.1f} ns")

        figures += [("rise_ns", rise * 1e9) for rise in rises]
        figures += [("fall_ns", fall * 1e9) for fall in falls]
        figures.append(("rate_mbps", rate / 1e6))
        figures += [("peak_ratio", peak) for peak in peaks]
        figures.append((f"steady_mv_band{band}", amplitude * 1e3))
        figures.append(("cm_overshoot_mv", step.overshoot * 1e3))
        figures.append(("cm_settle_ns", step.settle * 1e9))
    return figures


def amplitude(folder, options):
    path = folder / "amplitude.raw"
    record = read_raw(path)
    with about(path):
        steady = tail_amplitude(*antenna_envelope(record))
    return [("amplitude_mv", steady * 1e3)]


def prbs(folder, options):
    path = folder / "prbs.raw"
    record = read_raw(path)
    data = record.vector("v(data)")
    supply = record.vector("v(vdd)")
    current = record.vector("i(vsupply)")
    if not options.bit_ns > 0:
        raise MeasurementError(f"bit period {options.bit_ns} ns is not positive")
    reference = prbs7()
    start = options.start_ns * 1e-9
    bit_period = options.bit_ns * 1e-9
    stop = start + len(reference) * bit_period

    with about(path):
        grid, carrier = differential_carrier(record.time, record.vector("v(antp)"), record.vector("v(antn)"))
        envelope = analytic_magnitude(carrier)
        pulses = data_pulses(record.time, data, supply)
        amplitude = steady_amplitude(grid, envelope, longest_pulse(pulses))
        sliced = slice_pattern(grid, envelope, start, bit_period, reference, amplitude)
        bit_energy = energy(record.time, delivered_power(supply, current), start, stop) / len(reference)
        frequencies = carrier_frequencies(grid, carrier, [pulse for pulse in pulses if pulse.rise >= start])
    if options.plot:
        write_plot(options.plot, grid, envelope, record.time, data, start, stop)

    print(f"decoded:  {sliced.text()}", file=sys.stderr)
    print(f"expected: {''.join(map(str, reference))}", file=sys.stderr)
    print(f"sampling {sliced.offset * 1e9:.1f} ns after each bit start", file=sys.stderr)
    every = np.concatenate(frequencies)
    print(f"carrier from {every.min() / 1e6:.2f} to {every.max() / 1e6:.2f} MHz over {len(frequencies)} ones",
          file=sys.stderr)
    return [
        ("bit_errors", sliced.errors),
        ("eye_height_pct", 100 * sliced.opening / amplitude),
        ("energy_pj_per_bit", bit_energy * 1e12),
        ("prbs7_spread_40_mhz", carrier_spread(frequencies) / 1e6),
        ("prbs7_low_40_mhz", every.min() / 1e6),
        ("prbs7_high_40_mhz", every.max() / 1e6),
    ]


def tuning_records(folder):
    found = {}
    for path in folder.glob("tuning_band*_vt*.raw"):
        match = TUNING_NAME.fullmatch(path.name)
        if match:
            found[int(match[1]), int(match[2])] = path

    expected = {(band, point) for band in TUNING_BANDS for point in TUNING_POINTS}
    missing = sorted(expected - found.keys())
    unexpected = sorted(found.keys() - expected)
    if missing:
        names = ", ".join(f"tuning_band{band}_vt{point}.raw" for band, point in missing)
        raise MeasurementError(f"{folder}: {len(missing)} of {len(expected)} tuning records missing: {names}")
    if unexpected:
        names = ", ".join(found[setting].name for setting in unexpected)
        raise MeasurementError(f"{folder}: tuning records for settings that do not exist: {names}")
    return {setting: found[setting] for setting in sorted(expected)}


def tuning(folder, options):
    figures = []
    frequencies = {}
    for (band, point), path in tuning_records(folder).items():
        record = read_raw(path)
        positive = record.vector("v(antp)")
        negative = record.vector("v(antn)")
        with about(path):
            frequency = oscillation_frequency(record.time, positive - negative)
            amplitude = tail_amplitude(*antenna_envelope(record))
        frequencies.setdefault(band, []).append(frequency)
        figures.append(("amplitude_mv", amplitude * 1e3))
        figures.append((f"f_band{band}_vt{point}_mhz", frequency / 1e6))

    low, high = continuous_range([band_interval(values) for values in frequencies.values()])
    figures.append(("f_low_mhz", low / 1e6))
    figures.append(("f_high_mhz", high / 1e6))
    return figures


INCLUDE = re.compile(r'\.include\s+"?([^"\s]+)"?', re.IGNORECASE)


def netlist_text(folder, names):
    """The simulated netlist, with each include of a relative file read in its place, as ngspice reads it."""
    texts = []
    for name in names:
        path = folder / name
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"{path}: {error.strerror}") from None
        for line in text.splitlines():
            match = INCLUDE.match(line.strip())
            if match and not Path(match[1]).is_absolute():
                texts.append(netlist_text(path.parent, [match[1]]))
            else:
                texts.append(line)
    return "\n".join(texts)


def under(device, instance):
    """Whether DEVICE lies in INSTANCE, named by hierarchy (x1.xm1) or flattened as Magic names it (x1_xm1)."""
    return device.name == instance or device.name.startswith((instance + ".", instance + "_"))


def stress(folder, options):
    devices = transistors(netlist_text(folder, options.netlist), options.instance)
    prefix = options.boost.lower()
    boost = [device for device in devices if under(device, prefix)]
    if options.boost and not boost:
        raise MeasurementError(f"no transistor at or below {options.boost} in the netlist")
    figures = []
    for band in EDGES_BANDS:
        path = folder / f"stress_band{band}.raw"
        record = read_raw(path)
        with about(path):
            worst = worst_oxide(record, devices)
            peaks = [gate_peaks(record, device) for device in boost]
        print(f"band {band}: {worst.volts:.3f} V, gate to {worst.terminal} of {worst.device}", file=sys.stderr)
        figures.append(("oxide_v", worst.volts))
        if peaks:
            figures += [("boost_vgd_v", max(peak["drain"] for peak in peaks)),
                        ("boost_vgs_v", max(peak["source"] for peak in peaks))]
    return figures


BENCHES = {"edges": edges, "prbs": prbs, "tuning": tuning, "amplitude": amplitude, "stress": stress}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="record folder when SIGNOFF_DIR is not set")

    main_parser = argparse.ArgumentParser(prog="python3 -m outrun_tank.post")
    benches = main_parser.add_subparsers(dest="bench", required=True)
    benches.add_parser("edges", parents=[common], help="envelope rise and fall times")
    pattern = benches.add_parser("prbs", parents=[common], help="PRBS7 slicer, eye and energy per bit")
    pattern.add_argument("--start-ns", type=float, required=True, help="start of the first PRBS bit")
    pattern.add_argument("--bit-ns", type=float, required=True, help="bit period")
    pattern.add_argument("--plot", type=Path, help="write the envelope and data to this PNG")
    benches.add_parser("tuning", parents=[common], help="tuning range and amplitude")
    benches.add_parser("amplitude", parents=[common], help="steady amplitude at one setting")
    oxide = benches.add_parser("stress", parents=[common], help="worst gate-oxide voltage")
    oxide.add_argument("--netlist", type=Path, nargs="+", default=[Path("run.sp")],
                       help="the simulated deck, in the record folder unless absolute; its includes of "
                            "relative files are read in their place")
    oxide.add_argument("--instance", default="xdut", help="top-level instance of the macro")
    oxide.add_argument("--boost", default="",
                       help="instance whose transistors' largest gate-drain and gate-source peaks are printed")
    return main_parser


def record_folder(options):
    folder = os.environ.get("SIGNOFF_DIR") or options.dir
    if not folder:
        raise MeasurementError("no record folder, set SIGNOFF_DIR or pass --dir")
    return Path(folder)


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    if not np.isfinite(value):
        raise MeasurementError(f"{name} came out as {value}")
    return f"{name} = {value:.6g}"


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        figures = BENCHES[options.bench](record_folder(options), options)
        lines = [format_figure(name, value) for name, value in figures]
    except MeasurementError as error:
        print(f"post {options.bench}: error: {error}", file=sys.stderr)
        return 1

    # figures are printed only once every one of them is known
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
