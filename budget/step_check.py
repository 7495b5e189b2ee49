"""Largest time step of each record where the tank runs or collapses, from 1 ns before each rise of data to 12 ns after its fall."""
import argparse

import numpy as np

from outrun_tank.rawfile import read_raw
from outrun_tank.timing import data_pulses

BEFORE = 1e-9
AFTER = 12e-9


def largest_step(path, supply):
    record = read_raw(path)
    time = record.time
    rail = record.vector("v(vdd)") if supply is None else np.full(len(time), supply)
    pulses = data_pulses(time, record.vector("v(data)"), rail)
    step = np.diff(time)
    largest = 0.0
    for pulse in pulses:
        stop = pulse.fall + AFTER if np.isfinite(pulse.fall) else time[-1]
        inside = (time[:-1] >= pulse.rise - BEFORE) & (time[1:] <= stop)
        largest = max(largest, float(step[inside].max()))
    return len(time), len(pulses), largest


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", nargs="+")
    parser.add_argument("--supply", type=float, help="supply voltage for records without v(vdd)")
    options = parser.parse_args()
    for path in options.records:
        points, pulses, largest = largest_step(path, options.supply)
        print(f"{path}: {points} points, {pulses} pulses, largest step {largest * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
