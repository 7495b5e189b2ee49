import math

import numpy as np
import pytest

from outrun_tank import prbs_bench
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
