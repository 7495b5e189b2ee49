import numpy as np
import pytest

from outrun_tank.common_mode import common_mode, common_mode_step, running_value
from outrun_tank.errors import MeasurementError
from outrun_tank.timing import Pulse
from tests.cases import records

START = 100e-9
PULSE = Pulse(START, START + records.LONG_ONE)


def measure(common, carrier=416e6, ripple=0.03, seed=0):
    time = records.simulator_time(START + records.LONG_ONE + 100e-9, seed)
    middle = records.COMMON_MODE + common(time - START)
    middle = middle + ripple * np.cos(4 * np.pi * carrier * time) * (time > START)
    grid, filtered = common_mode(time, middle, middle)
    return common_mode_step(grid, filtered, PULSE, running_value(grid, filtered, PULSE, 100e-9))


@pytest.mark.parametrize("carrier", [370e6, 460e6])
@pytest.mark.parametrize(
    "bump",
    [records.CommonBump(peak=0.15, fall_tau=8e-9), records.CommonBump(peak=0.06, fall_tau=30e-9)],
    ids=["tall and short", "low and long"],
)
def test_overshoot_and_settle_of_known_bump(bump, carrier):
    step = measure(bump.shape, carrier)

    assert step.overshoot == pytest.approx(bump.peak, rel=0.03)
    assert step.settle == pytest.approx(bump.settle(), abs=0.5e-9)
    assert step.settled


def test_ripple_alone_is_filtered_out():
    step = measure(lambda time: np.zeros_like(time), ripple=0.05)

    assert abs(step.overshoot) < 2e-3
    assert step.settle == 0.0


@pytest.mark.parametrize("order", ["tall first", "tall last"])
def test_peak_is_the_higher_of_two_bumps(order):
    tall = records.CommonBump(peak=0.12, fall_tau=8e-9)
    low = records.CommonBump(peak=0.05, fall_tau=8e-9)
    first, second = (tall, low) if order == "tall first" else (low, tall)

    step = measure(lambda time: first.shape(time) + second.shape(time - 100e-9))
    assert step.overshoot == pytest.approx(0.12, rel=0.03)
    assert step.settle == pytest.approx(100e-9 + second.settle(), abs=0.5e-9)


def test_dip_is_no_overshoot_but_delays_settling():
    bump = records.CommonBump(peak=0.04, fall_tau=8e-9)
    dip = records.CommonBump(peak=0.1, fall_tau=10e-9)

    step = measure(lambda time: bump.shape(time) - dip.shape(time - 50e-9))
    assert step.overshoot == pytest.approx(0.04, rel=0.03)
    assert step.settle == pytest.approx(50e-9 + dip.settle(), abs=0.5e-9)


def test_common_mode_that_never_settles():
    step = measure(lambda time: 0.1 * np.sin(2 * np.pi * time / 150e-9))

    assert not step.settled
    assert step.settle == pytest.approx(records.LONG_ONE)


def test_running_value_needs_its_window():
    grid = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(MeasurementError, match="no common-mode samples"):
        running_value(grid, np.zeros_like(grid), Pulse(100e-9, 150e-9), 100e-9)
