import argparse
import sys
from argparse import Namespace

import numpy as np

from . import post
from .carrier import carrier_frequencies
from .decks import ROOT, run_template, setting_from_environment
from .envelope import differential_carrier
from .errors import MeasurementError
from .post import format_figure
from .rawfile import read_raw
from .timing import data_pulses

SEARCH_DECK = ROOT / "benches" / "prbs_search.spice"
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
MAX_RUNS = 10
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
    def __init__(self, measure, supply, max_runs=MAX_RUNS):
        self.measure = measure
        self.low_vtune = VTUNE_MARGIN
        self.high_vtune = supply - VTUNE_MARGIN
        self.max_runs = max_runs
        self.tried = []

    def middle(self, band, vtune):
        low, high = self.measure(band, vtune)
        value = (low + high) / 2
        self.tried.append((band, vtune, value))
        print(f"search run {len(self.tried)}: band {band}, vtune {vtune:.3f} V, carrier {low / 1e6:.2f} to "
              f"{high / 1e6:.2f} MHz, middle {value / 1e6:.2f} MHz", file=sys.stderr)
        return value

    def done(self, value):
        return abs(value - TARGET) <= TOLERANCE or len(self.tried) >= self.max_runs

    def vtune_guess(self, points):
        above = [point for point in points if point[1] > TARGET]
        below = [point for point in points if point[1] < TARGET]
        if above and below:
            # bracketed: interpolate between the nearest runs on either side
            first = min(above, key=lambda point: point[1] - TARGET)
            second = min(below, key=lambda point: TARGET - point[1])
        elif len(points) >= 2:
            first, second = sorted(points, key=lambda point: abs(point[1] - TARGET))[:2]
        else:
            vtune, value = points[0]
            return vtune + (TARGET - value) / VTUNE_SLOPE
        if first[1] == second[1]:
            return None
        slope = (first[1] - second[1]) / (first[0] - second[0])
        return first[0] + (TARGET - first[1]) / slope

    def run(self):
        band = START_BAND
        vtune = round((self.low_vtune + self.high_vtune) / 2, 3)
        value = self.middle(band, vtune)

        # band first, with vtune in the middle of its range
        while not self.done(value):
            step = int(round((value - TARGET) / BAND_STEP))
            following = min(max(band + step, BANDS[0]), BANDS[-1])
            if following == band:
                break
            band = following
            value = self.middle(band, vtune)

        # then vtune by secant, moving one band where the target lies past an end of vtune
        points = [(vtune, value)]
        while not self.done(value):
            guess = self.vtune_guess(points)
            if guess is None:
                break
            guess = round(min(max(guess, self.low_vtune), self.high_vtune), 3)
            if any(abs(guess - vtune_tried) < 1e-3 for vtune_tried, _ in points):
                following = band + (1 if value > TARGET else -1)
                if following not in BANDS:
                    break
                band = following
                vtune = round((self.low_vtune + self.high_vtune) / 2, 3)
                value = self.middle(band, vtune)
                points = [(vtune, value)]
                continue
            vtune = guess
            value = self.middle(band, vtune)
            points.append((vtune, value))

        band, vtune, value = min(self.tried, key=lambda run: abs(run[2] - TARGET))
        return band, vtune, value


def arguments(argv):
    parser = argparse.ArgumentParser(description="Tune the carrier to 416 MHz, then run PRBS7 there.")
    parser.add_argument("--band", type=int, help="run PRBS7 at this band and skip the search (review runs only)")
    parser.add_argument("--vtune-fraction", type=float, default=0.5,
                        help="vtune as a fraction of the supply when --band is given")
    return parser.parse_args(argv)


def main(argv=None):
    args = arguments(argv)
    try:
        setting = setting_from_environment()
        if args.band is not None:
            band, vtune = args.band, args.vtune_fraction * setting.supply
            print(f"fixed at band {band}, vtune {vtune:.3f} V, no search", file=sys.stderr)
            figures = [("tuned_band", band), ("tuned_vtune_v", vtune)]
        else:
            def measure(band, vtune):
                run_template(setting, SEARCH_DECK, "prbs_search", {"band": band, "vtune_v": f"{vtune:.3f}"})
                return carrier_range(setting.folder / "prbs_search.raw")

            search = Search(measure, setting.supply)
            band, vtune, value = search.run()
            print(f"tuned to band {band}, vtune {vtune:.3f} V after {len(search.tried)} runs, "
                  f"middle of the carrier {value / 1e6:.2f} MHz", file=sys.stderr)
            figures = [("tuned_band", band), ("tuned_vtune_v", vtune), ("tuned_offset_mhz", (value - TARGET) / 1e6),
                       ("search_runs", len(search.tried))]

        run_template(setting, PRBS_DECK, "prbs", {"band": band, "vtune_v": f"{vtune:.3f}"})
        figures += post.prbs(setting.folder, Namespace(start_ns=START_NS, bit_ns=BIT_NS, plot=None))
        lines = [format_figure(name, value) for name, value in figures]
    except MeasurementError as error:
        print(f"prbs: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
