import numpy as np
import pytest

from outrun_tank import decks
from outrun_tank.converged import Reading, check_against, extrapolate, pair_groups, paired_reading, step_seconds
from outrun_tank.errors import MeasurementError

TRUE = 416e6


def biased(points, constant=12.8):
    """A reading low by CONSTANT / POINTS squared of the true frequency, as gear reads a tank."""
    return TRUE * (1 - constant / points**2)


def test_extrapolation_removes_a_step_squared_error():
    fine, coarse = biased(160), biased(80)
    assert TRUE - fine == pytest.approx(0.2e6, rel=0.1)
    assert extrapolate(fine, coarse) == pytest.approx(TRUE, abs=1.0)


def test_extrapolation_sign_follows_the_coarse_run():
    # a coarse run that reads high puts the answer below the fine run
    assert extrapolate(416.0e6, 416.3e6) == pytest.approx(415.9e6)
    assert extrapolate(416.0e6, 415.7e6) == pytest.approx(416.1e6)


def test_step_at_160_points_is_15_ps():
    assert step_seconds(160) == pytest.approx(15.02e-12, rel=1e-3)
    assert step_seconds(80) == pytest.approx(2 * step_seconds(160))


def test_groups_pair_by_start_time_in_either_order():
    fine = np.array([1.0e-9, 3.4e-9, 5.8e-9, 8.2e-9])
    coarse = np.array([8.25e-9, 1.05e-9, 5.75e-9, 3.3e-9, 20e-9])
    fine_index, coarse_index = pair_groups(fine, coarse)
    assert list(fine_index) == [0, 1, 2, 3]
    assert list(coarse_index) == [1, 3, 2, 0]


def test_unpaired_groups_are_left_out():
    fine_index, coarse_index = pair_groups(np.array([1e-9, 2e-6]), np.array([1.1e-9]))
    assert list(fine_index) == [0] and list(coarse_index) == [0]


def test_reading_from_two_runs_and_its_figures():
    times = np.arange(40) * 2.4e-9
    spread = np.linspace(-1.5e6, 1.5e6, 40)
    fine = (times, biased(160) + spread)
    coarse = (times[::-1] + 0.1e-9, (biased(80) + spread)[::-1])
    reading = paired_reading(fine, coarse)
    figures = dict(reading.figures("carrier"))
    assert figures["carrier_middle_mhz"] == pytest.approx(TRUE / 1e6, abs=1e-3)
    assert figures["carrier_spread_mhz"] == pytest.approx(3.0, abs=1e-3)
    assert figures["carrier_low_160_mhz"] < figures["carrier_low_mhz"]
    assert figures["carrier_high_80_mhz"] < figures["carrier_high_160_mhz"]


def test_too_few_paired_groups_fail():
    times = np.arange(20) * 2.4e-9
    with pytest.raises(MeasurementError):
        paired_reading((times, np.full(20, 416e6)), (times + 1.2e-9, np.full(20, 416e6)))
    with pytest.raises(MeasurementError):
        pair_groups(np.array([]), times)


def test_check_against_a_finer_run():
    times = np.arange(10) * 2.4e-9
    reading = Reading(times, np.full(10, biased(80)), np.full(10, biased(160)))
    largest, count = check_against(reading, (times, np.full(10, biased(320))))
    assert count == 10
    assert largest == pytest.approx(TRUE - biased(320), rel=0.05)


def test_a_side_by_side_run_writes_its_own_record(tmp_path):
    template = tmp_path / "tones.spice"
    template.write_text("* tones\n.tran {step} 10n\n.control\nrun\nwrite tones.raw v(antp) v(antn)\n.endc\n.end\n")
    setting = decks.Setting(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.2, 0)
    deck = decks.write_template(setting, template, "tones_160", {"step": "1.5e-11"}, raw=("tones.raw", "tones_160.raw"))
    text = deck.read_text()
    assert "write tones_160.raw v(antp) v(antn)" in text
    assert "tones.raw" not in text.replace("tones_160.raw", "")
    with pytest.raises(MeasurementError, match="writes no other.raw"):
        decks.write_template(setting, template, "tones_80", raw=("other.raw", "tones_80.raw"))
