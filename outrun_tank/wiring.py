"""Wiring capacitance from each tank net to ground in the macro's extracted netlist.

usage: python3 -m outrun_tank.wiring [NETLIST]   (default $SIGNOFF_NETLIST)
"""
import os
import sys

from .errors import MeasurementError
from .netlist import logical_lines

CELL = "ook_tx"
NETS = ("antp", "antn")
GROUND = ("vss", "0", "gnd")
SCALE = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    lowered = text.lower().removeprefix("c=")
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * SCALE[suffix]
    return float(lowered)


def wiring_to_ground(text, cell=CELL, nets=NETS):
    totals = dict.fromkeys(nets, 0.0)
    inside = found = False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"capacitor without a value: {line}")
        ends = {words[1].lower(), words[2].lower()}
        try:
            value = number(words[3])
        except ValueError:
            raise MeasurementError(f"unreadable capacitance: {line}") from None
        for net in nets:
            if net in ends and ends - {net} and (ends - {net}) <= set(GROUND):
                totals[net] += value
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    for net, total in totals.items():
        if total <= 0:
            raise MeasurementError(f"no wiring capacitance from {net} to ground")
    return totals


def main(arguments):
    path = arguments[0] if arguments else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        raise SystemExit("wiring: no netlist named and SIGNOFF_NETLIST is not set")
    try:
        with open(path) as handle:
            totals = wiring_to_ground(handle.read())
    except (OSError, MeasurementError) as error:
        raise SystemExit(f"wiring: {error}")
    femto = {net: value * 1e15 for net, value in totals.items()}
    print(f"antp_wiring_ff = {femto['antp']:.2f}")
    print(f"antn_wiring_ff = {femto['antn']:.2f}")
    print(f"difference_ff = {femto['antp'] - femto['antn']:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
