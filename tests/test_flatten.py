import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "flatten.py"
SPEC = importlib.util.spec_from_file_location("flatten", SCRIPT)
flatten = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flatten)

TOP = """* level above
.subckt top vdd vss a y
x1 vdd vss a mid leaf
x2 vdd vss mid y leaf
xr mid 0 vss rppd w=0.5u l=2u m=1 b=0
.ends top
"""

LEAF = """** sch_path: leaf.sch
.subckt leaf vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
XMP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN out in net1 vss sg13_lv_nmos
+ w=1u l=0.13u ng=1 m=1
XMS net1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_inner_nets_and_devices_take_the_instance_path():
    lines = flatten.flatten("top", [TOP, LEAF]).splitlines()
    assert lines == [
        ".subckt top vdd vss a y",
        "x1_XMP mid a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "x1_XMN mid a x1_net1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "x1_XMS x1_net1 a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "x2_XMP y mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
        "x2_XMN y mid x2_net1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "x2_XMS x2_net1 mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xr mid 0 vss rppd w=0.5u l=2u m=1 b=0",
        ".ends",
    ]


@pytest.mark.parametrize("top, message", [
    (TOP.replace("x2 vdd vss mid y leaf", "x2 vdd vss mid leaf"), "leaf has 4 ports, 3 given"),
    (TOP.replace("mid y leaf", "mid y twig"), "no definition of subcircuit twig"),
    (TOP.replace("mid y leaf", "mid y leaf m=2"), "with parameters m=2"),
    (TOP.replace(".ends top\n", ""), "never closed"),
])
def test_broken_netlists_fail(top, message):
    with pytest.raises(flatten.FlattenError, match=message):
        flatten.flatten("top", [top, LEAF])


def test_a_cell_defined_twice_fails():
    with pytest.raises(flatten.FlattenError, match="defined twice"):
        flatten.flatten("top", [TOP, LEAF, LEAF])


def test_command_line_fails_without_the_cell(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    with pytest.raises(SystemExit, match="no subcircuit top"):
        flatten.main(["top", str(tmp_path / "out.spice"), str(tmp_path / "leaf.spice")])
    assert not (tmp_path / "out.spice").exists()
