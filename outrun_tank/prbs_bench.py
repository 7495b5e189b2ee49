import argparse
import sys
from argparse import Namespace

import numpy as np

from . import post
from .carrier import carrier_frequencies, carrier_groups
from .converged import CHECK_POINTS, check_against, converged_reading, run_at
from .decks import ROOT, PatternRun, run_template, setting_from_environment
from .envelope import differential_carrier
from .errors import MeasurementError
from .post import format_figure
from .rawfile import read_raw
from .timing import data_pulses

SEARCH_DECK = ROOT / "benches" / "prbs_search.spice"
EXTREMES_DECK = ROOT / "benches" / "prbs_extremes.spice"
PRBS_DECK = ROOT / "benches" / "prbs.spice"
TARGET = 416e6
TOLERANCE = 0.3e6
START_BAND = 7
BANDS = range(16)
VTUNE_MARGIN = 0.1
# a band step moves the carrier by about 5.2 MHz, and vtune by about 25 MHz/V across the
# varactor's inversion step, the carrier falling as either rises; the secant replaces the
# slope once two runs are in
BAND_STEP = 5.2e6
VTUNE_SLOPE = -25e6
MAX_RUNS = 12
# the 40-point search reads the carrier low, so it aims low by the bias that the CI run of commit
# c867591 measured on the drawn macro: the converged middle lay 1.225 (tt), 1.249 (ss_cold), 1.344
# and 1.443 MHz (ff_hot) above the search run, all within the search's tolerance of 1.3 MHz. The
# bias measured at the first confirmation replaces this one
SEARCH_BIAS = 1.3e6
SEARCH_TOLERANCE = 0.15e6
MAX_CONFIRMATIONS = 3
START_NS = 1000.0
BIT_NS = 62.5


def carrier_range(path):
    """Lowest and highest four-cycle carrier frequency over the ones of a record."""
    record = read_raw(path)
    with post.about(path):
        grid, carrier = differential_carrier(record.time, record.vector("v(antp)"), record.vector("v(antn)"))
        pulses = data_pulses(record.time, record.vector("v(data)"), record.vector("v(vdd)"))
        every = np.concatenate(carrier_frequencies(grid, carrier, pulses))
    return float(every.min()), float(every.max())


class Search:
    """Band and vtune for a carrier middle at a target, on the 40-point reading; every run stays usable for a new target."""

    def __init__(self, measure, supply, max_runs=MAX_RUNS):
        self.measure = measure
        self.low_vtune = VTUNE_MARGIN
        self.high_vtune = supply - VTUNE_MARGIN
        self.max_runs = max_runs
        self.tried = []

    def has_run(self, band, vtune):
        return any(tried_band == band and abs(tried_vtune - vtune) < 1e-3 for tried_band, tried_vtune, _ in self.tried)

    def middle(self, band, vtune):
        for tried_band, tried_vtune, value in self.tried:
            if tried_band == band and abs(tried_vtune - vtune) < 1e-3:
                return value
        low, high = self.measure(band, vtune)
        value = (low + high) / 2
        self.tried.append((band, vtune, value))
        print(f"search run {len(self.tried)}: band {band}, vtune {vtune:.3f} V, carrier {low / 1e6:.2f} to "
              f"{high / 1e6:.2f} MHz, middle {value / 1e6:.2f} MHz", file=sys.stderr)
        return value

    def done(self, value, target, tolerance):
        return abs(value - target) <= tolerance or len(self.tried) >= self.max_runs

    def vtune_guess(self, points, target):
        above = [point for point in points if point[1] > target]
        below = [point for point in points if point[1] < target]
        if above and below:
            # bracketed: interpolate between the nearest runs on either side
            first = min(above, key=lambda point: point[1] - target)
            second = min(below, key=lambda point: target - point[1])
        elif len(points) >= 2:
            first, second = sorted(points, key=lambda point: abs(point[1] - target))[:2]
        else:
            vtune, value = points[0]
            return vtune + (target - value) / VTUNE_SLOPE
        if first[1] == second[1]:
            return None
        slope = (first[1] - second[1]) / (first[0] - second[0])
        return first[0] + (target - first[1]) / slope

    def run(self, target=TARGET, tolerance=TOLERANCE):
        middle_vtune = round((self.low_vtune + self.high_vtune) / 2, 3)
        if self.tried:
            band, vtune, value = min(self.tried, key=lambda run: abs(run[2] - target))
        else:
            band, vtune = START_BAND, middle_vtune
            value = self.middle(band, vtune)

        # band first, with vtune in the middle of its range
        while not self.done(value, target, tolerance):
            step = int(round((value - target) / BAND_STEP))
            following = min(max(band + step, BANDS[0]), BANDS[-1])
            if following == band or self.has_run(following, middle_vtune):
                break
            band, vtune = following, middle_vtune
            value = self.middle(band, vtune)

        # then vtune by secant, moving one band where the target lies past an end of vtune; a pass that
        # only revisits earlier runs makes no new one, so the passes are counted too
        points = [(tried_vtune, tried_value) for tried_band, tried_vtune, tried_value in self.tried
                  if tried_band == band]
        for _ in range(2 * self.max_runs):
            if self.done(value, target, tolerance):
                break
            guess = self.vtune_guess(points, target)
            if guess is None:
                break
            guess = round(min(max(guess, self.low_vtune), self.high_vtune), 3)
            if any(abs(guess - vtune_tried) < 1e-3 for vtune_tried, _ in points):
                following = band + (1 if value > target else -1)
                if following not in BANDS:
                    break
                band = following
                vtune = middle_vtune
                value = self.middle(band, vtune)
                points = [(tried_vtune, tried_value) for tried_band, tried_vtune, tried_value in self.tried
                          if tried_band == band]
                continue
            vtune = guess
            value = self.middle(band, vtune)
            points.append((vtune, value))

        return min(self.tried, key=lambda run: abs(run[2] - target))


def extremes_groups(path):
    """Start time and frequency of every four-cycle group over the ones of the extremes pattern."""
    record = read_raw(path)
    with post.about(path):
        grid, carrier = differential_carrier(record.time, record.vector("v(antp)"), record.vector("v(antn)"))
        pulses = data_pulses(record.time, record.vector("v(data)"), record.vector("v(vdd)"))
        groups = carrier_groups(grid, carrier, pulses)
    return np.concatenate([times for times, _ in groups]), np.concatenate([values for _, values in groups])


def tuned_setting(search, confirm):
    """Searches on the 40-point reading, aimed low by the bias of that reading, until the converged middle is in its window."""
    target = TARGET - SEARCH_BIAS
    confirmed = []
    while len(confirmed) < MAX_CONFIRMATIONS:
        band, vtune, value = search.run(target, SEARCH_TOLERANCE)
        if any(band == tried[0] and abs(vtune - tried[1]) < 1e-3 for tried in confirmed):
            break
        reading = confirm(band, vtune)
        middle = reading.summary(reading.converged)["middle"]
        confirmed.append((band, vtune, middle, reading))
        print(f"converged run {len(confirmed)}: band {band}, vtune {vtune:.3f} V, middle {middle / 1e6:.3f} MHz, "
              f"{(middle - value) / 1e6:.3f} MHz above the 40-point search run", file=sys.stderr)
        if abs(middle - TARGET) <= TOLERANCE:
            break
        target = TARGET - (middle - value)
    return min(confirmed, key=lambda run: abs(run[2] - TARGET)), len(confirmed)


def arguments(argv):
    parser = argparse.ArgumentParser(description="Tune the carrier to 416 MHz on the converged reading, then run PRBS7 there.")
    parser.add_argument("--band", type=int, help="read the carrier at this band and skip the search (review runs only)")
    parser.add_argument("--vtune-fraction", type=float, default=0.5,
                        help="vtune as a fraction of the supply when --band is given")
    parser.add_argument("--check", action="store_true",
                        help=f"compare the converged reading with a run at {CHECK_POINTS} points a cycle, "
                             "in place of PRBS7")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    pattern_run = None
    try:
        setting = setting_from_environment()
        if not args.check:
            pattern_run = PatternRun(setting, PRBS_DECK, "prbs", "prbs.raw", "prbs7")

        # PRBS7 needs only the searched setting, so it runs beside the two extremes runs
        def confirm(band, vtune):
            if pattern_run is not None:
                pattern_run.start(band, vtune)
            return converged_reading(setting, EXTREMES_DECK, "prbs_extremes", "prbs_extremes.raw",
                                     {"band": band, "vtune_v": f"{vtune:.3f}"}, extremes_groups, side_by_side=True)

        if args.band is not None:
            band, vtune = args.band, round(args.vtune_fraction * setting.supply, 3)
            print(f"fixed at band {band}, vtune {vtune:.3f} V, no search", file=sys.stderr)
            reading = confirm(band, vtune)
            middle = reading.summary(reading.converged)["middle"]
            figures = [("tuned_band", band), ("tuned_vtune_v", vtune), ("tuned_offset_mhz", (middle - TARGET) / 1e6)]
        else:
            def measure(band, vtune):
                run_template(setting, SEARCH_DECK, "prbs_search", {"band": band, "vtune_v": f"{vtune:.3f}"})
                return carrier_range(setting.folder / "prbs_search.raw")

            search = Search(measure, setting.supply)
            (band, vtune, middle, reading), confirmations = tuned_setting(search, confirm)
            print(f"tuned to band {band}, vtune {vtune:.3f} V after {len(search.tried)} search runs and "
                  f"{confirmations} converged runs, middle of the carrier {middle / 1e6:.3f} MHz", file=sys.stderr)
            figures = [("tuned_band", band), ("tuned_vtune_v", vtune), ("tuned_offset_mhz", (middle - TARGET) / 1e6),
                       ("search_runs", len(search.tried)), ("converged_runs", confirmations)]
        figures += reading.figures("carrier")

        if args.check:
            check = run_at(setting, EXTREMES_DECK, "prbs_extremes", "prbs_extremes.raw",
                           {"band": band, "vtune_v": f"{vtune:.3f}"}, CHECK_POINTS, extremes_groups)
            largest, count = check_against(reading, check)
            converged = reading.summary(reading.converged)
            finest = reading.summary(check[1])
            figures += [(f"carrier_{name}_{CHECK_POINTS}_mhz", finest[name] / 1e6) for name in ("low", "high", "middle")]
            figures += [("check_figures_mhz", max(abs(finest[name] - converged[name]) for name in ("low", "high", "middle")) / 1e6),
                        ("check_largest_group_mhz", largest / 1e6), ("check_groups", count)]
        else:
            pattern_run.finish(band, vtune)
            print(f"prbs7 run: {pattern_run.run.seconds:.1f} s of CPU, {pattern_run.reruns} reruns", file=sys.stderr)
            figures += post.prbs(setting.folder, Namespace(start_ns=START_NS, bit_ns=BIT_NS, plot=None))
        lines = [format_figure(name, value) for name, value in figures]
    except MeasurementError as error:
        print(f"prbs: error: {error}", file=sys.stderr)
        return 1
    finally:
        if pattern_run is not None:
            pattern_run.stop()

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
