import math

import numpy as np
import pytest

from outrun_tank import decks, prbs_bench
from outrun_tank.converged import Reading
from outrun_tank.errors import MeasurementError
from tests.cases import records

SUPPLY = 1.2


def tank(top=456e6, band_step=5.25e6, swing=7.4e6, step_at=0.55, spread=2.9e6):
    """A carrier that falls with the band and across the varactor's inversion step in vtune."""
    runs = []

    def measure(band, vtune):
        runs.append((band, vtune))
        middle = top - band * band_step - swing * (1 + math.tanh((vtune - step_at) / 0.08)) / 2
        return middle - spread / 2, middle + spread / 2

    return measure, runs


@pytest.mark.parametrize("top, step_at", [(456e6, 0.55), (440e6, 0.45), (470e6, 0.7), (431e6, 0.5)])
def test_search_centres_the_carrier(top, step_at):
    measure, runs = tank(top=top, step_at=step_at)
    search = prbs_bench.Search(measure, SUPPLY)
    band, vtune, middle = search.run()
    assert abs(middle - 416e6) <= 0.3e6
    assert 0.1 <= vtune <= SUPPLY - 0.1
    assert len(runs) <= prbs_bench.MAX_RUNS
    low, high = measure(band, vtune)
    assert (low + high) / 2 == pytest.approx(middle)


def test_search_moves_band_when_vtune_runs_out():
    # band 7 reaches only 417.6 MHz at the top of vtune, so the search must take band 8
    measure, runs = tank(top=417.6e6 + 7 * 5.25e6 + 7.4e6 * (1 + math.tanh((1.1 - 0.55) / 0.08)) / 2)
    band, vtune, middle = prbs_bench.Search(measure, SUPPLY).run()
    assert band == 8
    assert abs(middle - 416e6) <= 0.3e6


def test_search_out_of_range_keeps_the_nearest():
    # even band 15 at the top of vtune stays above 416 MHz
    measure, runs = tank(top=520e6)
    band, vtune, middle = prbs_bench.Search(measure, SUPPLY).run()
    assert middle - 416e6 > 0.3e6
    assert len(runs) <= prbs_bench.MAX_RUNS
    middles = [sum(measure(*run)) / 2 for run in list(runs)]
    nearest = min(middles, key=lambda value: abs(value - 416e6))
    assert middle == pytest.approx(nearest)


def test_carrier_range_of_a_record(tmp_path):
    keying = records.Keying(amplitude=0.4, rise_taus=[8e-9], fall_taus=[1e-9])
    vectors, _, _ = records.edges_record(keying, 415.3e6)
    path = records.write_raw(tmp_path / "prbs_search.raw", vectors)
    low, high = prbs_bench.carrier_range(path)
    assert low == pytest.approx(415.3e6, abs=0.2e6)
    assert high == pytest.approx(415.3e6, abs=0.2e6)


def test_carrier_range_missing_vector(tmp_path):
    keying = records.Keying()
    vectors, _, _ = records.edges_record(keying, 416e6)
    del vectors["v(antn)"]
    path = records.write_raw(tmp_path / "prbs_search.raw", vectors)
    with pytest.raises(MeasurementError):
        prbs_bench.carrier_range(path)


class Confirmations:
    """A converged reading that lies BIAS above the 40-point middle of the same setting."""

    def __init__(self, measure, bias):
        self.measure = measure
        self.bias = bias
        self.runs = []

    def __call__(self, band, vtune):
        self.runs.append((band, vtune))
        low, high = self.measure(band, vtune)
        times = np.arange(2) * 2.4e-9
        shifted = np.array([low, high]) + self.bias
        return Reading(times, shifted - 0.8e6, shifted - 0.2e6)


@pytest.mark.parametrize("bias", [0.7e6, 1.0e6, 1.4e6])
def test_tuning_lands_the_converged_middle_in_its_window(bias):
    measure, runs = tank()
    confirm = Confirmations(measure, bias)
    (band, vtune, middle, reading), confirmations = prbs_bench.tuned_setting(prbs_bench.Search(measure, SUPPLY),
                                                                             confirm)
    assert abs(middle - 416e6) <= prbs_bench.TOLERANCE
    assert confirmations == len(confirm.runs) <= prbs_bench.MAX_CONFIRMATIONS
    low, high = measure(band, vtune)
    assert middle == pytest.approx((low + high) / 2 + bias)
    assert reading.summary(reading.converged)["middle"] == pytest.approx(middle)


@pytest.mark.parametrize("bias", [1.225e6, 1.249e6, 1.344e6, 1.443e6])
def test_one_converged_pair_serves_the_biases_of_the_drawn_macro(bias):
    measure, runs = tank()
    confirm = Confirmations(measure, bias)
    (band, vtune, middle, reading), confirmations = prbs_bench.tuned_setting(prbs_bench.Search(measure, SUPPLY),
                                                                             confirm)
    assert confirmations == 1
    assert abs(middle - 416e6) <= prbs_bench.TOLERANCE


def test_tuning_retargets_with_the_measured_bias():
    # a 2.5 MHz bias is far from the search's first guess, so a second converged run is needed
    measure, runs = tank()
    confirm = Confirmations(measure, 2.5e6)
    (band, vtune, middle, reading), confirmations = prbs_bench.tuned_setting(prbs_bench.Search(measure, SUPPLY),
                                                                             confirm)
    assert confirmations == 2
    assert abs(middle - 416e6) <= prbs_bench.TOLERANCE


def test_extremes_groups_of_a_record(tmp_path):
    keying = records.Keying(amplitude=0.4, rise_taus=[8e-9], fall_taus=[1e-9])
    vectors, _, _ = records.edges_record(keying, 417.2e6)
    path = records.write_raw(tmp_path / "prbs_extremes_160.raw", vectors)
    times, frequencies = prbs_bench.extremes_groups(path)
    assert len(times) == len(frequencies) > 10
    assert np.all(np.diff(times) > 0)
    assert frequencies == pytest.approx(np.full(len(frequencies), 417.2e6), abs=0.2e6)


class Bench:
    """Fakes for every simulation of the bench, logging the decks started, stopped and read in order."""

    def __init__(self, monkeypatch, tmp_path, bias):
        self.events = []
        self.searched = None
        measure, _ = tank()
        confirm = Confirmations(measure, bias)
        bench = self

        class FakeRun:
            def __init__(self, setting, template, name, params=None, raw=None):
                self.folder, self.name, self.place = setting.folder, name, (params["band"], params["vtune_v"])
                self.stopped = False
                self.finished = False
                self.seconds = 1.0
                bench.events.append(("start", name, self.place))

            def stop(self):
                if not self.finished and not self.stopped:
                    self.stopped = True
                    bench.events.append(("stop", self.name, self.place))

            def wait(self):
                assert not self.stopped
                self.finished = True
                (self.folder / f"{self.name}.raw").write_text("")

        def search_run(setting, template, name, params):
            self.searched = (params["band"], float(params["vtune_v"]))

        def converged(setting, template, name, raw, params, groups, side_by_side=False):
            assert side_by_side
            self.events.append(("converged", name, (params["band"], params["vtune_v"])))
            return confirm(params["band"], float(params["vtune_v"]))

        setting = decks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", SUPPLY, 0)
        monkeypatch.setattr(prbs_bench, "setting_from_environment", lambda: setting)
        monkeypatch.setattr(decks, "DeckRun", FakeRun)
        monkeypatch.setattr(prbs_bench, "run_template", search_run)
        monkeypatch.setattr(prbs_bench, "carrier_range", lambda path: measure(*self.searched))
        monkeypatch.setattr(prbs_bench, "converged_reading", converged)
        monkeypatch.setattr(prbs_bench.post, "prbs", lambda folder, options: [("bit_errors", 0)])
        monkeypatch.setattr(prbs_bench, "run_at", lambda *args: (np.arange(2) * 2.4e-9, np.array([415e6, 417e6])))
        monkeypatch.setattr(prbs_bench, "check_against", lambda reading, check: (0.01e6, 2))


def test_prbs7_runs_beside_each_converged_pair_and_stops_when_the_search_moves(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch, tmp_path, 2.5e6)
    assert prbs_bench.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    first, second = [place for kind, name, place in bench.events if kind == "converged"]
    assert first != second
    assert bench.events == [("start", "prbs", first), ("converged", "prbs_extremes", first), ("stop", "prbs", first),
                            ("start", "prbs", second), ("converged", "prbs_extremes", second)]
    assert (int(figures["tuned_band"]), f"{float(figures['tuned_vtune_v']):.3f}") == second
    assert figures["bit_errors"] == "0"


def test_check_runs_no_prbs7(monkeypatch, tmp_path, capsys):
    bench = Bench(monkeypatch, tmp_path, 1.3e6)
    assert prbs_bench.main(["--band", "5", "--check"]) == 0
    assert [kind for kind, _, _ in bench.events] == ["converged"]
    assert "check_groups = 2" in capsys.readouterr().out


def test_search_ends_when_the_band_step_would_swing_between_two_run_bands():
    # two bands straddle the aim by more than half a band step's rounding, each a cached run
    # when the search comes back to it
    readings = {2: 417.7e6, 3: 412.2e6}

    def measure(band, vtune):
        runs.append((band, vtune))
        middle = readings.get(band, 401.0e6 + (5 - band) * 5.4e6) - (vtune - 0.6) * 25e6
        return middle - 1e6, middle + 1e6

    runs = []
    band, vtune, middle = prbs_bench.Search(measure, SUPPLY).run(target=415.0e6, tolerance=0.15e6)
    assert abs(middle - 415.0e6) <= 0.15e6
    assert band in (2, 3)
    assert len(runs) == len(set(runs)) <= prbs_bench.MAX_RUNS
