from pathlib import Path

import pytest

from outrun_tank.errors import MeasurementError
from outrun_tank.wiring import main, wiring_to_ground

CASE = Path(__file__).parent / "cases" / "wiring.spice"


def test_case_sums_only_ground_capacitors():
    totals = wiring_to_ground(CASE.read_text())
    assert totals["antp"] == pytest.approx(102.5e-15)
    assert totals["antn"] == pytest.approx(101e-15)


def test_prints_the_difference(capsys):
    main([str(CASE)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["antp_wiring_ff = 102.50", "antn_wiring_ff = 101.00", "difference_ff = 1.50"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path / "missing.spice")])
    assert stop.value.code != 0


def test_no_macro_fails():
    with pytest.raises(MeasurementError):
        wiring_to_ground(".subckt other antp vss\nC0 antp vss 1p\n.ends\n")
