"""Merge the fingers of Magic's extraction back into the schematic's devices.

Magic extracts every finger of a multi-finger MOS as a device of its own, which
multiplies the simulation time of every bench. This writes the extracted cell
again with each schematic MOS as one device of its own number of fingers and
its own model parameters (rfmode among them), carrying the summed width and
junction areas of its drawn fingers. A schematic device with m copies keeps
them, each with its share. Resistors, MIM capacitors and wiring capacitors of
1 fF or more pass through unchanged. Smaller wiring capacitors are left out,
because on the nodes between resistor bars they set time constants of a few ps
that hold the time step down, and together they are about 2% of a cell's
wiring. A drawn finger that no schematic device accounts for is an error,
except a dummy whose drain, gate and source are one net.

usage: merge_fingers.py EXTRACTED SCHEMATIC OUTPUT
"""

import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SUMMED = ("w", "as", "ad", "ps", "pd")
SMALLEST_WIRE = 1e-15


class MergeError(Exception):
    pass


def number(text):
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[: -len(suffix)]) * SCALE[suffix]
    return float(lowered)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_cell(path):
    """Header, MOS devices and other lines of the one subcircuit in PATH."""
    header, devices, others = None, [], []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if header is not None:
                raise MergeError(f"{path}: more than one subcircuit")
            header = line
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x") and any(word.lower() in MOS_MODELS for word in words):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) != 5:
                raise MergeError(f"{path}: {words[0]} is not a four-terminal MOS")
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((words[0], [node.lower() for node in nodes[:4]], nodes[4].lower(), parameters))
        else:
            others.append(line)
    if header is None:
        raise MergeError(f"{path}: no subcircuit")
    return header, devices, others


def signature(nodes, model, parameters):
    drain, gate, source, body = nodes
    return model, gate, body, frozenset((drain, source)), round(number(parameters["l"]) * 1e9)


def merge(extracted, schematic):
    header, drawn, others = read_cell(extracted)
    _, wanted, _ = read_cell(schematic)

    fingers = defaultdict(list)
    for name, nodes, model, parameters in drawn:
        fingers[signature(nodes, model, parameters)].append((nodes, parameters))

    merged = []
    for name, nodes, model, parameters in wanted:
        key = signature(nodes, model, parameters)
        copies = int(number(parameters.get("m", "1")))
        count = copies * int(number(parameters.get("ng", "1")))
        pool = fingers.get(key, [])
        taken = []
        while count > 0 and pool:
            finger_nodes, finger = pool.pop()
            count -= int(number(finger.get("ng", "1")))
            if finger_nodes[0] != nodes[0]:
                finger = dict(finger, ad=finger.get("as", "0"), pd=finger.get("ps", "0"),
                              **{"as": finger.get("ad", "0"), "ps": finger.get("pd", "0")})
            taken.append(finger)
        if count != 0:
            raise MergeError(f"{name}: the layout has {len(taken)} fingers of it, not its ng")

        merged_parameters = {key: value for key, value in parameters.items() if key not in SUMMED + ("ng", "m")}
        for item in SUMMED:
            merged_parameters[item] = f"{sum(number(finger.get(item, '0')) for finger in taken) / copies:.6g}"
        merged_parameters["ng"] = str(sum(int(number(finger.get("ng", "1"))) for finger in taken) // copies)
        merged_parameters["m"] = str(copies)
        merged_parameters["pre_layout"] = "0"
        words = [name, *nodes, model] + [f"{key}={value}" for key, value in merged_parameters.items()]
        merged.append(" ".join(words))

    for key, pool in fingers.items():
        model, gate, body, ends, _ = key
        if pool and ends != {gate}:
            raise MergeError(f"{len(pool)} drawn fingers of {model} with gate {gate} between "
                             f"{' and '.join(sorted(ends))} have no schematic device")

    kept, left_out = [], []
    for line in others:
        words = line.split()
        if words[0].lower().startswith("c") and len(words) >= 4 and number(words[3]) < SMALLEST_WIRE:
            left_out.append(number(words[3]))
        else:
            kept.append(line)
    note = f"* {len(left_out)} wiring capacitors under 1 fF left out, {sum(left_out) * 1e15:.2f} fF in all"
    return "\n".join([note, header, *merged, *kept, ".ends", ""])


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    extracted, schematic, output = arguments
    try:
        text = merge(extracted, schematic)
    except (MergeError, KeyError, ValueError, OSError) as error:
        raise SystemExit(f"merge_fingers: {extracted}: {error}") from None
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* {Path(output).stem}, Magic's extraction with its fingers merged by layout/merge_fingers.py\n"
                            + text)


if __name__ == "__main__":
    main(sys.argv[1:])
