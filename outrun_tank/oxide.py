"""Largest voltage across any gate oxide of a flattened netlist."""
from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError


@dataclass(frozen=True)
class OxideStress:
    volts: float
    device: str
    terminal: str


def node_voltage(record, node):
    if node in ("0", "gnd"):
        return np.zeros_like(record.time)
    try:
        return record.vector(f"v({node})")
    except MeasurementError:
        raise MeasurementError(f"node {node} was not saved") from None


TERMINALS = ("drain", "source", "body")


def gate_peaks(record, device):
    """Peak of |v(gate) - v(x)| for each of drain, source and body."""
    gate = node_voltage(record, device.gate)
    return {terminal: float(np.max(np.abs(gate - node_voltage(record, getattr(device, terminal)))))
            for terminal in TERMINALS}


def worst_oxide(record, devices):
    if not devices:
        raise MeasurementError("no transistor to judge")
    worst = None
    for device in devices:
        for terminal, volts in gate_peaks(record, device).items():
            if worst is None or volts > worst.volts:
                worst = OxideStress(volts, device.name, terminal)
    return worst
