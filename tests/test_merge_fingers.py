import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parents[1] / "layout" / "merge_fingers.py"
SPEC = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

SCHEMATIC = """** sch_path: pair.sch
.subckt pair tail vss antp antn
*.PININFO tail:B vss:B antp:B antn:B
XMP1 antp antn tail tail sg13_lv_pmos w=10u l=0.2u ng=2 m=1 rfmode=1
XMN1 antp antn vss vss sg13_lv_nmos w=15u l=0.2u ng=3 m=1
XC1 antp antn cap_cmim w=5u l=5u m=1
.ends
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair tail vss antp antn
X0 antp antn tail tail sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.2u pre_layout=0
X1 tail antn antp tail sg13_lv_pmos ad=3p pd=8u as=1p ps=4u w=5u l=0.2u pre_layout=0
X2 antp antn vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
X3 vss antn antp vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
X4 antp antn vss vss
+ sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.2u pre_layout=0
X5 vss vss vss vss sg13_lv_nmos ad=9p pd=90u as=9p ps=90u w=5u l=0.2u pre_layout=0
X6 antp antn cap_cmim w=5u l=5u
Cw0 antp vss 2.5e-15
.ends
"""


def write(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    return tmp_path / "extracted.spice", tmp_path / "schematic.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_become_the_schematic_devices(tmp_path):
    text = merge_fingers.merge(*write(tmp_path))
    merged = devices(text)

    assert sorted(merged) == ["XMN1", "XMP1"]
    nodes, pmos = merged["XMP1"]
    assert nodes == ["antp", "antn", "tail", "tail"]
    assert pmos["ng"] == "2"
    assert pmos["rfmode"] == "1"
    assert pmos["pre_layout"] == "0"
    assert float(pmos["w"]) == pytest.approx(10e-6)
    # the second finger is drawn the other way round, so its source area is the drain's
    assert float(pmos["ad"]) == pytest.approx(2e-12)
    assert float(pmos["as"]) == pytest.approx(5e-12)
    assert float(pmos["pd"]) == pytest.approx(8e-6)
    assert float(pmos["ps"]) == pytest.approx(14e-6)
    assert merged["XMN1"][1]["ng"] == "3"
    assert float(merged["XMN1"][1]["w"]) == pytest.approx(15e-6)


def test_wiring_and_passives_pass_through_and_dummies_go(tmp_path):
    text = merge_fingers.merge(*write(tmp_path))
    assert "Cw0 antp vss 2.5e-15" in text
    assert "X6 antp antn cap_cmim w=5u l=5u" in text
    assert "X5 " not in text
    assert text.splitlines()[0] == ".subckt pair tail vss antp antn"
    assert text.rstrip().endswith(".ends")


def test_a_missing_finger_fails(tmp_path):
    short = EXTRACTED.replace("X4 antp antn vss vss\n+ sg13_lv_nmos", "X4 antp antn vss vss\n+ sg13_lv_pmos")
    with pytest.raises(merge_fingers.MergeError, match="XMN1"):
        merge_fingers.merge(*write(tmp_path, extracted=short))


def test_a_finger_that_no_device_accounts_for_fails(tmp_path):
    extra = EXTRACTED.replace("X6 ", "X7 antn vss vss vss sg13_lv_nmos w=5u l=0.2u\nX6 ")
    with pytest.raises(merge_fingers.MergeError, match="gate vss between antn and vss"):
        merge_fingers.merge(*write(tmp_path, extracted=extra))


def test_garbled_input_fails(tmp_path):
    with pytest.raises(merge_fingers.MergeError, match="no subcircuit"):
        merge_fingers.merge(*write(tmp_path, extracted="* nothing here\nX0 a b c d sg13_lv_nmos w=1u l=1u\n"))
    with pytest.raises(merge_fingers.MergeError, match="four-terminal"):
        merge_fingers.merge(*write(tmp_path, extracted=EXTRACTED.replace("X2 antp antn vss vss", "X2 antp antn vss")))


def test_command_writes_the_netlist_and_fails_loudly(tmp_path):
    extracted, schematic = write(tmp_path)
    output = tmp_path / "merged" / "pair.spice"
    merge_fingers.main([str(extracted), str(schematic), str(output)])
    assert output.read_text().startswith("* pair, Magic's extraction with its fingers merged")
    with pytest.raises(SystemExit, match="merge_fingers"):
        merge_fingers.main([str(tmp_path / "missing.spice"), str(schematic), str(output)])
