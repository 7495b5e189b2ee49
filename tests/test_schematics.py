import importlib.util
import sys
from pathlib import Path

import pytest

XSCHEM = Path(__file__).parents[1] / "xschem"
CELLS = sorted(path.stem for path in (XSCHEM / "cells").glob("*.py"))


@pytest.fixture(scope="module")
def draw():
    sys.path.insert(0, str(XSCHEM))
    spec = importlib.util.spec_from_file_location("draw", XSCHEM / "draw.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    yield module
    sys.path.remove(str(XSCHEM))


def test_every_leaf_cell_is_listed():
    assert CELLS == sorted(["boost", "cap_bank", "data_driver", "osc_core", "tail_mirror", "tank_switch", "varactor"])


@pytest.mark.parametrize("cell", CELLS)
def test_committed_schematic_is_what_the_generator_writes(draw, cell):
    module = draw.load(XSCHEM / "cells" / f"{cell}.py")
    assert (XSCHEM / f"{cell}.sch").read_text() == draw.draw(cell, module.PORTS, module.DEVICES)


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_carries_a_sizing_note(draw, cell):
    module = draw.load(XSCHEM / "cells" / f"{cell}.py")
    assert [device.name for device in module.DEVICES if not device.note] == []


def test_names_that_differ_only_in_case_are_refused(draw):
    devices = [draw.nmos("MPa", "y", "a", "vss", "vss", "1u", "0.13u", note="n"),
               draw.pmos("MPA", "y", "a", "vdd", "vdd", "2u", "0.13u", note="p")]
    with pytest.raises(ValueError, match="only in case"):
        draw.draw("clash", ["a:in", "y:out"], devices)
