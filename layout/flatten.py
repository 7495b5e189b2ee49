"""Flatten a SPICE cell into one subcircuit of the kit's devices, named as Magic names them.

Magic's flat extraction of a cell names the nets inside an instance by their
path, x1/n becoming x1_n, and layout/merge_fingers.py matches the extracted
fingers to schematic devices by their nodes, so the schematic it reads must
carry the same names. Device names are joined the same way (xboost_XMDIODE).

usage: flatten.py CELL OUTPUT NETLIST...
"""

import sys
from pathlib import Path

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
               "rppd", "rhigh", "rsil", "cap_cmim", "cap_rfcmim")
GROUND = "0"


class FlattenError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise FlattenError("continuation line with nothing to continue")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return [line for line in lines if line.strip() and not line.lstrip().startswith("*")]


def read_definitions(texts):
    definitions = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise FlattenError(f"subcircuit {words[1]} opens inside {current[0]}")
                current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                if current is None:
                    raise FlattenError(".ends with no open subcircuit")
                if current[0] in definitions:
                    raise FlattenError(f"subcircuit {current[0]} is defined twice")
                definitions[current[0]] = current[1:]
                current = None
            elif current is not None:
                if not keyword.startswith("x"):
                    raise FlattenError(f"{current[0]}: {words[0]} is not a subcircuit instance")
                current[2].append(words)
            elif not keyword.startswith("."):
                raise FlattenError(f"{words[0]} stands outside any subcircuit")
        if current is not None:
            raise FlattenError(f"subcircuit {current[0]} is never closed")
    return definitions


def expand(definitions, cell, nets, path):
    ports, instances = definitions[cell]
    if len(ports) != len(nets):
        raise FlattenError(f"{path or cell}: {cell} has {len(ports)} ports, {len(nets)} given")
    wiring = dict(zip((port.lower() for port in ports), nets))

    def net(name):
        if name == GROUND:
            return GROUND
        return wiring.get(name.lower(), f"{path}_{name}" if path else name)

    lines = []
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = [word for word in words[1:] if "=" in word]
        target = nodes[-1].lower()
        mapped = [net(node) for node in nodes[:-1]]
        name = f"{path}_{words[0]}" if path else words[0]
        if target in definitions:
            if any(word.split("=", 1)[0].lower() != "m" or word.split("=", 1)[1] != "1" for word in parameters):
                raise FlattenError(f"{name}: an instance of {target} with parameters {' '.join(parameters)}")
            lines += expand(definitions, target, mapped, name)
        elif target in KIT_DEVICES:
            lines.append(" ".join([name, *mapped, nodes[-1], *parameters]))
        else:
            raise FlattenError(f"{name}: no definition of subcircuit {target}")
    return lines


def flatten(cell, texts):
    definitions = read_definitions(texts)
    cell = cell.lower()
    if cell not in definitions:
        raise FlattenError(f"no subcircuit {cell}")
    ports = definitions[cell][0]
    devices = expand(definitions, cell, list(ports), "")
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *devices, ".ends", ""])


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    cell, output, *netlists = arguments
    try:
        text = flatten(cell, [Path(netlist).read_text() for netlist in netlists])
    except (FlattenError, OSError) as error:
        raise SystemExit(f"flatten: {cell}: {error}") from None
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* {cell} flattened by layout/flatten.py from {' '.join(netlists)}\n" + text)


if __name__ == "__main__":
    main(sys.argv[1:])
