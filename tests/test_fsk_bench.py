import math
import pathlib
import tomllib

import numpy as np
import pytest

from outrun_tank import decks, fsk, fsk_bench
from outrun_tank.converged import paired_reading
from outrun_tank.post import format_figure
from outrun_tank.prbs import prbs5
from tests.cases import fsk_records
from tests.cases.fsk_records import HIGH_TONE, LOW_TONE, Transmitter, fsk_record, tone_pattern

ROOT = pathlib.Path(__file__).resolve().parents[1]
SUPPLY = 1.2
DEVIATION = 0.8e6


def tank(top=452e6, band_step=5.2e6, swing=7.4e6, step_at=0.55, bias=1.0e6, bias_slope=0.0):
    """Middle of the tones, true and as a 40-point run reads it, falling with the band and across the varactor's step."""
    runs = []

    def middle(band, vtune):
        return top - band * band_step - swing * (1 + math.tanh((vtune - step_at) / 0.08)) / 2

    def measure(band, vtune):
        runs.append((band, vtune))
        read = middle(band, vtune) - bias - bias_slope * (vtune - 0.6)
        return read - DEVIATION, read + DEVIATION

    return middle, measure, runs


class Confirmed:
    def __init__(self, middle):
        self.middle = middle


@pytest.mark.parametrize("top, step_at", [(452e6, 0.55), (436e6, 0.45), (466e6, 0.7), (427e6, 0.5)])
def test_search_centres_the_40_point_middle_on_its_aim(top, step_at):
    _, measure, runs = tank(top=top, step_at=step_at)
    search = fsk_bench.Search(measure, SUPPLY, 415e6)
    band, vtune, value = search.run()
    assert abs(value - 415e6) <= fsk_bench.SEARCH_TOLERANCE
    assert 0.1 <= vtune <= SUPPLY - 0.1
    assert len(runs) == len(set(runs)) <= fsk_bench.MAX_RUNS


@pytest.mark.parametrize("bias, slope", [(1.7e6, 0.0), (1.0e6, 0.0), (2.1e6, 0.5e6), (0.4e6, -0.5e6)])
def test_tune_lands_the_converged_middle_in_its_window(bias, slope):
    middle, measure, runs = tank(bias=bias, bias_slope=slope)
    confirmations = []

    def confirm(band, vtune):
        confirmations.append((band, vtune))
        return Confirmed(middle(band, vtune))

    tuned, search, count = fsk_bench.tune(measure, confirm, SUPPLY)
    assert abs(tuned.tones.middle - fsk_bench.TARGET) <= fsk_bench.WINDOW
    assert count == len(confirmations) <= fsk_bench.MAX_CONFIRMATIONS
    # a 40-point run is never repeated at a setting already run
    assert len(runs) == len(set(runs)) == len(search.tried)
    if bias == fsk_bench.FIRST_BIAS and not slope:
        assert count == 1


def test_tune_out_of_range_keeps_the_nearest_confirmed():
    middle, measure, _ = tank(top=530e6)

    def confirm(band, vtune):
        return Confirmed(middle(band, vtune))

    tuned, search, count = fsk_bench.tune(measure, confirm, SUPPLY)
    assert tuned.tones.middle - fsk_bench.TARGET > fsk_bench.WINDOW
    assert tuned.band == 15
    assert len(search.tried) <= fsk_bench.MAX_RUNS


def test_retarget_reuses_the_runs_made():
    _, measure, runs = tank()
    search = fsk_bench.Search(measure, SUPPLY, 415e6)
    band, vtune, _ = search.run()
    before = len(runs)
    search.retarget(415e6, band, vtune)
    assert len(runs) == before


def test_band_edges_are_the_middle_plus_and_minus_half_the_width():
    assert fsk_bench.band_edges(416e6, 4.7e6) == pytest.approx((413.65e6, 418.35e6))


def tones_record(tmp_path, transmitter, name):
    highs, mode, stop = tone_pattern()
    return fsk_records.write(tmp_path / name, fsk_record(transmitter, highs, mode, stop))


def test_search_record_gives_both_tones(tmp_path):
    path = tones_record(tmp_path, Transmitter(), "fsk_search.raw")
    low, high = fsk_bench.tones_of_record(path)
    assert low == pytest.approx(LOW_TONE, abs=20e3)
    assert high == pytest.approx(HIGH_TONE, abs=20e3)


def test_converged_tones_from_two_steps(tmp_path):
    # the 80-point run reads 0.8 MHz low and the 160-point run 0.2 MHz low, as gear does
    fine_path = tones_record(tmp_path, Transmitter(low=LOW_TONE - 0.2e6, high=HIGH_TONE - 0.2e6), "fine.raw")
    coarse_path = tones_record(tmp_path, Transmitter(low=LOW_TONE - 0.8e6, high=HIGH_TONE - 0.8e6), "coarse.raw")
    fine = fsk_bench.tone_groups(fine_path)
    coarse = fsk_bench.tone_groups(coarse_path)
    reading = paired_reading(fine, coarse)
    assert len(reading.times) >= len(fine[0]) - 1
    tones = fsk_bench.converged_tones(reading, fsk_bench.tone_holds(fine_path), fine_path)
    assert tones.low[""] == pytest.approx(LOW_TONE, abs=20e3)
    assert tones.high[""] == pytest.approx(HIGH_TONE, abs=20e3)
    assert tones.high["_80"] == pytest.approx(HIGH_TONE - 0.8e6, abs=20e3)
    assert tones.deviation == pytest.approx((HIGH_TONE - LOW_TONE) / 2, abs=20e3)
    assert len(tones.settles) == len(tones.fine_settles) == 6


def test_figures_name_every_row_of_the_bench():
    tones = fsk_bench.Tones({"_160": 414.7e6, "_80": 414.1e6, "": 414.9e6},
                            {"_160": 416.3e6, "_80": 415.7e6, "": 416.5e6},
                            [fsk.Settle(300e-9, 1, 9e-9, 416.5e6, True), fsk.Settle(400e-9, 0, 12e-9, 414.9e6, True)], [])
    frequencies = np.where(prbs5() > 0, 415.0e6, 413.4e6)
    settle = fsk.ModeSettle(413.4e6, -0.35e6, 350e-9, 1350e-9)
    pattern = fsk.PatternFigures(fsk.Decoded(frequencies, 414.2e6), 0.40, 0.41, fsk.Start(20e-9, True), 470e-6, settle)
    tuned = fsk_bench.Tuned(5, 0.6, 414.7e6, tones)
    figures = dict(fsk_bench.report(tuned, 6, 1, pattern, prbs5(), 4.75e6))

    configuration = tomllib.loads((ROOT / "signoff" / "outrun_tank.toml").read_text())
    rows = [row["figure"].split(".", 1)[1] for row in configuration["spec"] if row["figure"].startswith("fsk.")]
    assert len(rows) == 8
    assert set(rows) <= set(figures)
    assert figures["bit_errors"] == 0
    assert figures["deviation_mhz"] == pytest.approx(0.8)
    assert figures["tuned_offset_mhz"] == pytest.approx(-0.3)
    assert figures["band_low_mhz"] == pytest.approx(415.7 - 2.375)
    assert figures["tone_settle_ns"] == pytest.approx(12)
    assert figures["amplitude_step_pct"] == pytest.approx(100 * 0.01 / 0.405)
    assert figures["average_uw"] == pytest.approx(470)
    assert figures["first_zero_offset_mhz"] == pytest.approx(-0.35)
    assert figures["mode_settle_ns"] == pytest.approx(350)
    assert figures["mode_settle_50khz_ns"] == pytest.approx(1350)
    assert [name for name in figures if name.startswith("tone_low")] == ["tone_low_160_mhz", "tone_low_80_mhz",
                                                                         "tone_low_mhz"]
    assert all(" = " in format_figure(name, value) for name, value in figures.items())


def test_bench_outside_signoff_fails_without_figures(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert fsk_bench.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fsk: error" in captured.err


class FakeRun:
    """A deck run that finishes as soon as it is waited for, writing its record."""

    started = []

    def __init__(self, setting, template, name, params=None, raw=None):
        self.setting, self.name, self.params = setting, name, params
        self.stopped = False
        self.finished = False
        self.seconds = 1.0
        FakeRun.started.append(params)

    def stop(self):
        if not self.finished:
            self.stopped = True

    def wait(self):
        assert not self.stopped
        self.finished = True
        (self.setting.folder / f"{self.name}.raw").write_text(f"{self.params}")


@pytest.fixture
def pattern_run(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "DeckRun", FakeRun)
    FakeRun.started = []
    setting = decks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 0)
    return decks.PatternRun(setting, fsk_bench.PRBS_DECK, "fsk_prbs", "fsk_prbs.raw", "prbs5")


def test_pattern_run_of_a_confirmed_setting_is_not_repeated(pattern_run):
    pattern_run.start(5, 0.628)
    pattern_run.start(5, 0.628)
    path = pattern_run.finish(5, 0.628)
    assert len(FakeRun.started) == 1
    assert "0.628" in path.read_text()
    assert pattern_run.reruns == 0


def test_pattern_run_left_by_the_search_is_stopped_and_rerun_if_it_wins(pattern_run):
    pattern_run.start(5, 0.628)
    first = pattern_run.run
    pattern_run.start(6, 0.400)
    assert first.stopped
    path = pattern_run.finish(5, 0.628)
    assert pattern_run.reruns == 1
    assert [params["vtune_v"] for params in FakeRun.started] == ["0.628", "0.400", "0.628"]
    assert "0.628" in path.read_text()


def test_search_ends_when_the_band_step_would_swing_between_two_run_bands():
    # read at the ss crossing: band 2 lay 2.7 MHz above the aim and band 3 2.8 MHz below, so
    # stepping by bands alone would swing between them on cached runs and never end
    readings = {2: 416.909e6, 3: 411.439e6}

    def measure(band, vtune):
        runs.append((band, vtune))
        middle = readings.get(band, 400.766e6 + (5 - band) * 5.4e6) - (vtune - 0.54) * 25e6
        return middle - DEVIATION, middle + DEVIATION

    runs = []
    search = fsk_bench.Search(measure, 1.08, 414.2e6)
    band, vtune, value = search.run(band=5, vtune=0.54)
    assert abs(value - 414.2e6) <= fsk_bench.SEARCH_TOLERANCE
    assert band in (2, 3)
    assert len(runs) == len(set(runs)) <= fsk_bench.MAX_RUNS
