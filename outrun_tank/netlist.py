"""Flat list of the MOS devices under one instance of a SPICE deck."""
from dataclasses import dataclass

from .errors import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("cap_cmim", "rppd", "rhigh", "rsil", "cparasitic")


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {words[1]} opens inside {current[0]}")
            current = (words[1].lower(), [port.lower() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends with no open subcircuit")
            # ngspice keeps the first definition and ignores a later one
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None and keyword.startswith("x"):
            current[2].append(words)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} is never closed")
    return found


def instance_parts(words):
    nodes = [word for word in words[1:] if "=" not in word]
    return words[0].lower(), [node.lower() for node in nodes[:-1]], nodes[-1].lower()


def flatten(definitions, cell, nets, path):
    """Transistors of CELL whose ports are wired to NETS, named below PATH."""
    if cell not in definitions:
        raise MeasurementError(f"no definition of subcircuit {cell}")
    ports, instances = definitions[cell]
    if len(ports) != len(nets):
        raise MeasurementError(f"{path}: {cell} has {len(ports)} ports, {len(nets)} given")
    wiring = dict(zip(ports, nets))

    def net(name):
        return wiring.get(name, f"{path}.{name}")

    devices = []
    for words in instances:
        name, nodes, target = instance_parts(words)
        mapped = [net(node) for node in nodes]
        if target in MOS_MODELS:
            if len(mapped) != 4:
                raise MeasurementError(f"{path}.{name}: a MOS needs four nodes")
            devices.append(Transistor(f"{path}.{name}", *mapped))
        elif target in definitions:
            devices += flatten(definitions, target, mapped, f"{path}.{name}")
        elif target not in PASSIVE_MODELS:
            raise MeasurementError(f"{path}.{name}: no definition of subcircuit {target}")
    return devices


def transistors(text, instance):
    """Every MOS below the top-level instance INSTANCE of the deck TEXT."""
    definitions = subcircuits(text)
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == instance.lower():
            name, nodes, target = instance_parts(words)
            return flatten(definitions, target, nodes, name)
    raise MeasurementError(f"no instance {instance} at the top of the deck")
