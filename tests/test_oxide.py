import numpy as np
import pytest

from outrun_tank import post
from outrun_tank.errors import MeasurementError
from outrun_tank.netlist import transistors
from outrun_tank.oxide import worst_oxide
from outrun_tank.rawfile import read_raw
from tests.cases import records

DECK = """* two levels under one top instance
xdut vdd 0 hot cold macro
.subckt macro vdd vss hot cold
xpull inner hot vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xleaf vdd vss inner cold leaf
.ends macro
.subckt leaf vdd vss a y
xp y a vdd vdd sg13_lv_pmos
+ w=2u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xc y vss cap_cmim w=5u l=5u m=1
.ends leaf
"""


def stress_record(tmp_path, name, inner_peak, hot_peak):
    time = np.linspace(0, 10e-9, 201)
    pulse = np.sin(np.pi * time / 10e-9)
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, 1.2),
        "v(hot)": hot_peak * pulse,
        "v(cold)": np.full_like(time, 0.6),
        "v(xdut.inner)": inner_peak * pulse,
    }
    return records.write_raw(tmp_path / name, vectors)


def test_flattening_names_nets_through_both_levels():
    devices = {device.name: device for device in transistors(DECK, "xdut")}
    assert sorted(devices) == ["xdut.xleaf.xn", "xdut.xleaf.xp", "xdut.xpull"]
    assert devices["xdut.xleaf.xp"].gate == "xdut.inner"
    assert devices["xdut.xleaf.xp"].source == "vdd"
    assert devices["xdut.xleaf.xn"].body == "0"
    assert devices["xdut.xpull"].gate == "hot"


@pytest.mark.parametrize("inner_peak, hot_peak, device, terminal, volts", [
    (1.7, 0.5, "xdut.xleaf.xn", "source", 1.7),
    (0.3, 1.9, "xdut.xpull", "source", 1.9),
])
def test_worst_oxide_in_either_order(tmp_path, inner_peak, hot_peak, device, terminal, volts):
    record = read_raw(stress_record(tmp_path, "stress.raw", inner_peak, hot_peak))
    worst = worst_oxide(record, transistors(DECK, "xdut"))
    assert worst.volts == pytest.approx(volts, abs=1e-3)
    assert worst.device == device


def test_gate_below_the_rail_counts_against_the_source(tmp_path):
    # the pmos sees vdd minus its gate, so a gate at 0 V gives the full supply
    record = read_raw(stress_record(tmp_path, "stress.raw", 0.0, 0.1))
    worst = worst_oxide(record, transistors(DECK, "xdut"))
    assert worst.volts == pytest.approx(1.2, abs=1e-9)
    assert worst.device == "xdut.xleaf.xp"


def test_missing_node_fails(tmp_path):
    path = stress_record(tmp_path, "stress.raw", 0.5, 0.5)
    record = read_raw(path)
    del record.vectors["v(xdut.inner)"]
    with pytest.raises(MeasurementError, match="xdut.inner"):
        worst_oxide(record, transistors(DECK, "xdut"))


def test_missing_instance_and_cell_fail():
    with pytest.raises(MeasurementError, match="no instance"):
        transistors(DECK, "xother")
    with pytest.raises(MeasurementError, match="no definition"):
        transistors(DECK.replace(".subckt leaf", ".subckt twig"), "xdut")


@pytest.fixture
def stress_folder(tmp_path, monkeypatch):
    stress_record(tmp_path, "stress_band0.raw", 1.0, 0.2)
    stress_record(tmp_path, "stress_band15.raw", 0.2, 1.4)
    netlist = tmp_path / "deck.spice"
    netlist.write_text(DECK)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_stress_post_prints_one_figure_a_band(stress_folder, capsys):
    code = post.main(["stress", "--netlist", str(stress_folder / "deck.spice")])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == ["oxide_v = 1.2", "oxide_v = 1.4"]


def test_stress_post_fails_without_a_band(stress_folder, capsys):
    (stress_folder / "stress_band15.raw").unlink()
    code = post.main(["stress", "--netlist", str(stress_folder / "deck.spice")])
    assert code != 0
    assert capsys.readouterr().out == ""


def test_stress_post_prints_the_named_device(stress_folder, capsys):
    code = post.main(["stress", "--netlist", str(stress_folder / "deck.spice"), "--boost", "xdut.xpull"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    # xpull: gate on hot, drain on the inner node, source on ground
    assert lines[:3] == ["oxide_v = 1.2", "boost_vgd_v = 0.8", "boost_vgs_v = 0.2"]
    assert lines[3:] == ["oxide_v = 1.4", "boost_vgd_v = 1.2", "boost_vgs_v = 1.4"]


def test_stress_post_reads_the_simulated_deck_by_default(stress_folder, capsys):
    top, cells = DECK.split(".subckt macro", 1)
    (stress_folder / "run.sp").write_text(top + ".include cells.spice\n")
    (stress_folder / "cells.spice").write_text(".subckt macro" + cells)
    code = post.main(["stress", "--boost", "xdut.xleaf"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    # xleaf: both gates on the inner node, against vdd, ground and cold at 0.6 V
    assert lines[:3] == ["oxide_v = 1.2", "boost_vgd_v = 0.6", "boost_vgs_v = 1.2"]
    assert lines[3:] == ["oxide_v = 1.4", "boost_vgd_v = 0.6", "boost_vgs_v = 1.2"]


def test_stress_post_fails_without_the_simulated_deck(stress_folder, capsys):
    code = post.main(["stress"])
    assert code != 0
    assert "run.sp" in capsys.readouterr().err


def test_stress_post_fails_on_an_unknown_device(stress_folder, capsys):
    code = post.main(["stress", "--netlist", str(stress_folder / "deck.spice"), "--boost", "xdut.xnone"])
    assert code != 0
    assert capsys.readouterr().out == ""


FLAT_MACRO = """* the macro as one extracted cell, inner nets and devices named by their instance
.subckt macro vdd vss hot cold
xpull inner hot vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xleaf_xp cold inner vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xleaf_xn cold inner vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xleaf_xc cold vss cap_cmim w=5u l=5u m=1
.ends macro
"""


def test_flat_macro_keeps_the_instance_in_its_names():
    devices = {device.name: device for device in transistors(FLAT_MACRO + "xdut vdd 0 hot cold macro\n", "xdut")}
    assert sorted(devices) == ["xdut.xleaf_xn", "xdut.xleaf_xp", "xdut.xpull"]
    assert devices["xdut.xleaf_xp"].gate == "xdut.inner"


def test_stress_post_reads_the_first_definition_of_the_macro(stress_folder, capsys):
    # the deck's own level above follows the cells, so ngspice ignores it; its leaf input is on hot
    ignored = DECK.split("\n", 1)[1].replace("xdut vdd 0 hot cold macro\n", "").replace(
        "xleaf vdd vss inner cold leaf", "xleaf vdd vss hot cold leaf")
    (stress_folder / "run.sp").write_text("* deck\n.include cells.spice\n" + ignored
                                          + "xdut vdd 0 hot cold macro\n")
    (stress_folder / "cells.spice").write_text(FLAT_MACRO)
    code = post.main(["stress", "--boost", "xdut.xleaf"])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    # the flat leaf's gates are on the inner node, so band 15's hot peak of 1.4 V does not reach them
    assert lines[:3] == ["oxide_v = 1.2", "boost_vgd_v = 0.6", "boost_vgs_v = 1.2"]
    assert lines[3:] == ["oxide_v = 1.4", "boost_vgd_v = 0.6", "boost_vgs_v = 1.2"]


def test_stress_post_fails_on_a_missing_include(stress_folder, capsys):
    (stress_folder / "run.sp").write_text("* deck\n.include cells.spice\nxdut vdd 0 hot cold macro\n")
    code = post.main(["stress", "--boost", "xdut.xleaf"])
    assert code != 0
    assert "cells.spice" in capsys.readouterr().err
