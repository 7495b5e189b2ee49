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


def worst_oxide(record, devices):
    """Peak of |v(gate) - v(x)| over drain, source and body of every device."""
    if not devices:
        raise MeasurementError("no transistor to judge")
    worst = None
    for device in devices:
        gate = node_voltage(record, device.gate)
        for terminal in ("drain", "source", "body"):
            other = node_voltage(record, getattr(device, terminal))
            volts = float(np.max(np.abs(gate - other)))
            if worst is None or volts > worst.volts:
                worst = OxideStress(volts, device.name, terminal)
    return worst
