import argparse
import resource
import sys
from dataclasses import dataclass

from . import fsk, post
from .converged import COARSE_POINTS, FINE_POINTS, converged_reading
from .decks import ROOT, PatternRun, run_template, setting_from_environment
from .errors import MeasurementError
from .post import format_figure
from .prbs import prbs5
from .rawfile import read_raw
from .spectrum import cpfsk_widths

SEARCH_DECK = ROOT / "benches" / "fsk_search.spice"
TONES_DECK = ROOT / "benches" / "fsk_tones.spice"
PRBS_DECK = ROOT / "benches" / "fsk_prbs.spice"
TARGET = 416e6
WINDOW = 0.4e6
# the 40-point search reads both tones low and early in their start, so it first aims this much
# below the target, as the first runs at tt and ss_cold measured, and then at the bias that the
# converged reading shows
FIRST_BIAS = 1.7e6
SEARCH_TOLERANCE = 0.2e6
START_BAND = 5
BANDS = range(16)
VTUNE_MARGIN = 0.1
BAND_STEP = 5.2e6
VTUNE_SLOPE = -25e6
MAX_RUNS = 14
MAX_CONFIRMATIONS = 3
# groups before this much after mode rises belong to the oscillator's start
START_GUARD = 100e-9
BIT_RATE = 4e6
START_NS = 1100.0
BIT_NS = 250.0


class Search:
    """Band and vtune that put the middle of the two tones, as MEASURE reads it, on the search's target."""

    def __init__(self, measure, supply, target, tolerance=SEARCH_TOLERANCE, max_runs=MAX_RUNS):
        self.measure = measure
        self.low_vtune = VTUNE_MARGIN
        self.high_vtune = supply - VTUNE_MARGIN
        self.target = target
        self.tolerance = tolerance
        self.max_runs = max_runs
        self.tried = {}

    @property
    def middle_vtune(self):
        return round((self.low_vtune + self.high_vtune) / 2, 3)

    def middle(self, band, vtune):
        if (band, vtune) not in self.tried:
            low, high = self.measure(band, vtune)
            self.tried[band, vtune] = (low + high) / 2
            print(f"search run {len(self.tried)}: band {band}, vtune {vtune:.3f} V, tones {low / 1e6:.3f} and "
                  f"{high / 1e6:.3f} MHz, middle {(low + high) / 2e6:.3f} MHz", file=sys.stderr)
        return self.tried[band, vtune]

    def out_of_runs(self):
        return len(self.tried) >= self.max_runs

    def done(self, value):
        return abs(value - self.target) <= self.tolerance or self.out_of_runs()

    def vtune_guess(self, band):
        points = [(vtune, value) for (tried_band, vtune), value in self.tried.items() if tried_band == band]
        above = [point for point in points if point[1] > self.target]
        below = [point for point in points if point[1] < self.target]
        if above and below:
            first = min(above, key=lambda point: point[1] - self.target)
            second = min(below, key=lambda point: self.target - point[1])
        elif len(points) >= 2:
            first, second = sorted(points, key=lambda point: abs(point[1] - self.target))[:2]
        else:
            vtune, value = points[0]
            return vtune + (self.target - value) / VTUNE_SLOPE
        if first[1] == second[1]:
            return None
        slope = (first[1] - second[1]) / (first[0] - second[0])
        return first[0] + (self.target - first[1]) / slope

    def run(self, band=START_BAND, vtune=None):
        vtune = self.middle_vtune if vtune is None else vtune
        value = self.middle(band, vtune)

        # band first, from where the search stands
        while not self.done(value):
            step = int(round((value - self.target) / BAND_STEP))
            following = min(max(band + step, BANDS[0]), BANDS[-1])
            if following == band or (following, self.middle_vtune) in self.tried:
                break
            band, vtune = following, self.middle_vtune
            value = self.middle(band, vtune)

        # then vtune by secant over every run of the band, moving one band where the target lies past an end;
        # a pass that only revisits earlier runs makes no new one, so the passes are counted too
        for _ in range(2 * self.max_runs):
            if self.done(value):
                break
            guess = self.vtune_guess(band)
            if guess is None:
                break
            guess = round(min(max(guess, self.low_vtune), self.high_vtune), 3)
            if any(tried_band == band and abs(guess - tried) < 1e-3 for tried_band, tried in self.tried):
                following = band + (1 if value > self.target else -1)
                if following not in BANDS:
                    break
                band, vtune = following, self.middle_vtune
            else:
                vtune = guess
            value = self.middle(band, vtune)
        return self.best()

    def best(self):
        (band, vtune), value = min(self.tried.items(), key=lambda item: abs(item[1] - self.target))
        return band, vtune, value

    def retarget(self, target, band, vtune):
        """Steps again from BAND and VTUNE toward a new TARGET, reusing every run made so far."""
        self.target = target
        return self.run(band, vtune)


def tone_groups(path):
    """Sampled four-cycle frequencies of a tones record from START_GUARD after mode rises."""
    record = read_raw(path)
    with post.about(path):
        differential = record.vector("v(antp)") - record.vector("v(antn)")
        return fsk.sampled_groups(record.time, differential, fsk.mode_rise(record) + START_GUARD, record.time[-1])


def tone_holds(path):
    record = read_raw(path)
    with post.about(path):
        return fsk.record_holds(record, fsk.mode_rise(record))


def tones_of_record(path):
    """Low and high tone of a search record."""
    times, frequencies = tone_groups(path)
    with post.about(path):
        return fsk.tone_values(times, frequencies, tone_holds(path))


@dataclass
class Tones:
    low: dict
    high: dict
    settles: list
    fine_settles: list

    @property
    def middle(self):
        return (self.low[""] + self.high[""]) / 2

    @property
    def deviation(self):
        return (self.high[""] - self.low[""]) / 2

    def figures(self):
        figures = []
        for name, values in (("tone_low", self.low), ("tone_high", self.high)):
            for suffix in (f"_{FINE_POINTS}", f"_{COARSE_POINTS}", ""):
                figures.append((f"{name}{suffix}_mhz", values[suffix] / 1e6))
        return figures


def converged_tones(reading, holds, path):
    """Both tones of the 160-point, the 80-point and the extrapolated reading, and the settle after every edge."""
    low, high = {}, {}
    with post.about(path):
        for suffix, values in ((f"_{FINE_POINTS}", reading.fine), (f"_{COARSE_POINTS}", reading.coarse),
                               ("", reading.converged)):
            low[suffix], high[suffix] = fsk.tone_values(reading.times, values, holds)
        # the settle is read on the extrapolated groups, since a 40-point run's bias is not one offset
        # while the step control reacts to an edge, and 10% of the spacing is only 0.2 MHz
        settles = fsk.tone_settle(reading.times, reading.converged, holds, high[""] - low[""])
        fine_settles = fsk.tone_settle(reading.times, reading.fine, holds, high[""] - low[""])
    return Tones(low, high, settles, fine_settles)


def band_edges(middle, width):
    return middle - width / 2, middle + width / 2


class Clock:
    """CPU time of the simulations started since the last reading."""

    def __init__(self):
        self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self):
        now = self.now()
        seconds, self.last = now - self.last, now
        return seconds


def arguments(argv):
    parser = argparse.ArgumentParser(description="Tune the middle of the FSK tones to 416 MHz, read them on a "
                                                 "converged step, then run PRBS5 there.")
    return parser.parse_args(argv)


@dataclass
class Tuned:
    band: int
    vtune: float
    searched: float
    tones: object


def tune(measure, confirm, supply, clock=None):
    """Searches at 40 points with MEASURE, then confirms on CONFIRM's converged tones, stepping again on the bias it shows.

    Returns the confirmed setting whose middle lies nearest the target, the search and the count of confirmations.
    """
    clock = clock or Clock()
    search = Search(measure, supply, TARGET - FIRST_BIAS)
    band, vtune, searched = search.run()
    search_seconds = clock.lap()
    confirm_seconds = 0.0
    confirmed = []
    while True:
        tones = confirm(band, vtune)
        confirm_seconds += clock.lap()
        confirmed.append(Tuned(band, vtune, searched, tones))
        bias = tones.middle - searched
        print(f"converged run {len(confirmed)}: band {band}, vtune {vtune:.3f} V, middle {tones.middle / 1e6:.3f} MHz "
              f"against {searched / 1e6:.3f} MHz at 40 points", file=sys.stderr)
        if abs(tones.middle - TARGET) <= WINDOW or len(confirmed) == MAX_CONFIRMATIONS or search.out_of_runs():
            break
        band, vtune, searched = search.retarget(TARGET - bias, band, vtune)
        search_seconds += clock.lap()
        if any((band, vtune) == (tuned.band, tuned.vtune) for tuned in confirmed):
            break
    print(f"search: {len(search.tried)} runs, {search_seconds:.1f} s of CPU; converged: {len(confirmed)} pairs of runs, "
          f"{confirm_seconds:.1f} s of CPU", file=sys.stderr)
    best = min(confirmed, key=lambda tuned: abs(tuned.tones.middle - TARGET))
    return best, search, len(confirmed)


def report(tuned, search_runs, confirmations, pattern, reference, width99):
    """Every figure of the bench, in order."""
    tones = tuned.tones
    low_edge, high_edge = band_edges(tones.middle, width99)
    figures = [("tuned_band", tuned.band), ("tuned_vtune_v", tuned.vtune),
               ("tuned_offset_mhz", (tones.middle - TARGET) / 1e6), ("search_runs", search_runs),
               ("converged_runs", confirmations)]
    figures += tones.figures()
    figures += [
        ("deviation_mhz", tones.deviation / 1e6),
        ("width99_mhz", width99 / 1e6),
        ("band_low_mhz", low_edge / 1e6),
        ("band_high_mhz", high_edge / 1e6),
        ("bit_errors", pattern.decoded.errors(reference)),
        ("tone_settle_ns", max(settle.time for settle in tones.settles) * 1e9),
        ("amplitude_step_pct", 100 * pattern.amplitude_step),
        ("start_ns", pattern.start.time * 1e9),
        ("average_uw", pattern.power * 1e6),
        ("first_zero_offset_mhz", pattern.mode_settle.first_offset / 1e6),
        ("mode_settle_ns", pattern.mode_settle.time * 1e9),
        ("mode_settle_50khz_ns", pattern.mode_settle.fine_time * 1e9),
    ]
    return figures


def describe(tones, pattern, reference):
    decoded = pattern.decoded
    print(f"decoded:  {decoded.text()}", file=sys.stderr)
    print(f"expected: {''.join(map(str, reference))}", file=sys.stderr)
    print(f"bit frequencies at 40 points: tones {decoded.tone(0) / 1e6:.3f} and {decoded.tone(1) / 1e6:.3f} MHz, "
          f"sliced at {decoded.middle / 1e6:.3f} MHz", file=sys.stderr)
    for settle in tones.settles:
        print(f"edge at {settle.edge * 1e9:.1f} ns to the {'high' if settle.level else 'low'} tone: settled to "
              f"{settle.settled_value / 1e6:.3f} MHz in {settle.time * 1e9:.2f} ns"
              f"{'' if settle.reached else ', not within the band before the next edge'}", file=sys.stderr)
    worst = max(settle.time for settle in tones.fine_settles)
    print(f"tone settle read on the extrapolated groups of the tones runs; the 160-point run alone gives "
          f"{worst * 1e9:.2f} ns", file=sys.stderr)
    print(f"tone amplitudes {pattern.amplitude_low * 1e3:.1f} and {pattern.amplitude_high * 1e3:.1f} mV", file=sys.stderr)
    settled = pattern.mode_settle.settled
    zeros = [f"{(frequency - settled) / 1e6:+.3f}" for frequency, bit in zip(decoded.frequencies, reference) if bit == 0]
    print(f"zeros of the prbs5 run against the settled low tone of {settled / 1e6:.3f} MHz at 40 points, in order "
          f"(MHz): {' '.join(zeros)}", file=sys.stderr)


def main(argv=None):
    arguments(argv)
    pattern_run = None
    try:
        setting = setting_from_environment()
        clock = Clock()
        pattern_run = PatternRun(setting, PRBS_DECK, "fsk_prbs", "fsk_prbs.raw", "prbs5")

        def measure(band, vtune):
            run_template(setting, SEARCH_DECK, "fsk_search", {"band": band, "vtune_v": f"{vtune:.3f}"})
            return tones_of_record(setting.folder / "fsk_search.raw")

        # PRBS5 needs only the searched setting, so it runs beside the two tones runs
        def confirm(band, vtune):
            pattern_run.start(band, vtune)
            params = {"band": band, "vtune_v": f"{vtune:.3f}"}
            reading = converged_reading(setting, TONES_DECK, "fsk_tones", "fsk_tones.raw", params, tone_groups,
                                        side_by_side=True)
            path = setting.folder / f"fsk_tones_{FINE_POINTS}.raw"
            return converged_tones(reading, tone_holds(path), path)

        tuned, search, confirmations = tune(measure, confirm, setting.supply, clock)
        print(f"tuned to band {tuned.band}, vtune {tuned.vtune:.3f} V, middle of the tones "
              f"{tuned.tones.middle / 1e6:.3f} MHz converged", file=sys.stderr)

        path = pattern_run.finish(tuned.band, tuned.vtune)
        reference = prbs5()
        pattern = fsk.pattern_figures(path, START_NS * 1e-9, BIT_NS * 1e-9, reference)
        print(f"prbs5 run: {pattern_run.run.seconds:.1f} s of CPU, {pattern_run.reruns} reruns", file=sys.stderr)
        describe(tuned.tones, pattern, reference)

        width99, width20 = cpfsk_widths(tuned.tones.deviation, BIT_RATE)
        print(f"ideal CPFSK at {tuned.tones.deviation / 1e6:.3f} MHz and 4 Mb/s over PRBS15: 99% width "
              f"{width99 / 1e6:.3f} MHz, -20 dB width {width20 / 1e6:.3f} MHz", file=sys.stderr)
        lines = [format_figure(name, value)
                 for name, value in report(tuned, len(search.tried), confirmations, pattern, reference, width99)]
    except MeasurementError as error:
        print(f"fsk: error: {error}", file=sys.stderr)
        return 1
    finally:
        if pattern_run is not None:
            pattern_run.stop()

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
