import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from outrun_tank.rawfile import RawFileError, read_raw
from tests.cases.records import write_raw

CASES = Path(__file__).parent / "cases"


def small_vectors(points=50):
    time = np.linspace(0, 1e-9, points)
    return {
        "time": time,
        "v(antp)": np.sin(time * 1e9),
        "v(antn)": -np.sin(time * 1e9),
        "v(data)": np.linspace(0, 1.2, points),
        "v(vdd)": np.full(points, 1.2),
        "i(vsupply)": np.full(points, -1e-3),
    }


@pytest.fixture
def raw_path(tmp_path):
    return write_raw(tmp_path / "small.raw", small_vectors())


def replace_in_header(path, old, new):
    content = path.read_bytes()
    assert content.count(old) == 1
    path.write_bytes(content.replace(old, new))


@pytest.fixture
def ngspice_record(tmp_path):
    # the record is made here by ngspice itself, so no waveform is committed
    deck = tmp_path / "rc_reader.sp"
    shutil.copy(CASES / "rc_reader.sp", deck)
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    return tmp_path / "rc_reader.raw"


def test_reads_ngspice_record(ngspice_record):
    record = read_raw(ngspice_record)

    assert record.plotname == "Transient Analysis"
    assert list(record.vectors) == ["time", "v(antp)", "v(antn)", "v(data)", "v(vdd)", "i(vsupply)"]
    assert len(record.time) > 20
    assert record.time[0] == 0 and record.time[-1] == pytest.approx(10e-9)
    assert np.allclose(record.vector("v(vdd)"), 1.2)
    assert np.allclose(record.vector("v(antn)"), 0.6)
    assert np.allclose(record.vector("i(vsupply)"), -0.3e-3)
    settled = np.searchsorted(record.time, 5.2e-9)
    assert record.vector("v(antp)")[settled] == pytest.approx(1.2 * (1 - np.exp(-4.0)), rel=0.02)


def test_round_trip(raw_path):
    record = read_raw(raw_path)

    for name, values in small_vectors().items():
        assert np.array_equal(record.vector(name), values)


def test_truncated_data_fails(raw_path):
    raw_path.write_bytes(raw_path.read_bytes()[:-8])

    with pytest.raises(RawFileError, match=r"small\.raw: truncated"):
        read_raw(raw_path)


def test_missing_binary_line_fails(raw_path):
    replace_in_header(raw_path, b"Binary:\n", b"Bnary:\n")

    with pytest.raises(RawFileError, match=r"small\.raw: no 'Binary:' line"):
        read_raw(raw_path)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (b"No. Points: 50", b"No. Points: 5O", "not a count"),
        (b"No. Points: 50", "No. Points: 5\u00b2".encode(), "not a count"),
        (b"No. Points: 50", b"No. Points: 60", "truncated"),
        (b"No. Variables: 6", b"No. Variables: 7", "announces 7 variables but lists 6"),
        (b"Flags: real", b"Flags: complex", "only 'real'"),
        (b"\t2\tv(antn)\tvoltage", b"\t3\tv(antn)\tvoltage", "garbled variable line 2"),
        (b"Plotname: Transient Analysis\n", b"Plotname Transient Analysis\n", "garbled header line 4"),
        (b"Plotname: Transient Analysis\n", b"", "no 'Plotname:' line"),
        (b"\t0\ttime\ttime", b"\t0\tfrequency\tfrequency", "expected a transient record"),
    ],
)
def test_garbled_header_fails(raw_path, old, new, message):
    replace_in_header(raw_path, old, new)

    with pytest.raises(RawFileError, match=message) as caught:
        read_raw(raw_path)
    assert "small.raw" in str(caught.value)


def test_fewer_points_than_bytes_fails(raw_path):
    replace_in_header(raw_path, b"No. Points: 50", b"No. Points: 40")

    with pytest.raises(RawFileError, match="unexpected bytes after the data"):
        read_raw(raw_path)


def test_backwards_time_fails(tmp_path):
    vectors = small_vectors()
    vectors["time"] = vectors["time"].copy()
    vectors["time"][20] = vectors["time"][18]
    path = write_raw(tmp_path / "backwards.raw", vectors)

    with pytest.raises(RawFileError, match=r"backwards\.raw: time runs backwards at point 20"):
        read_raw(path)


def test_not_finite_value_fails(tmp_path):
    vectors = small_vectors()
    vectors["v(data)"] = vectors["v(data)"].copy()
    vectors["v(data)"][7] = np.nan
    path = write_raw(tmp_path / "nan.raw", vectors)

    with pytest.raises(RawFileError, match="not finite"):
        read_raw(path)


def test_missing_vector_fails(tmp_path):
    vectors = small_vectors()
    del vectors["v(data)"]
    record = read_raw(write_raw(tmp_path / "nodata.raw", vectors))

    with pytest.raises(RawFileError, match=r"nodata\.raw: no vector 'v\(data\)'"):
        record.vector("v(data)")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match=r"absent\.raw: cannot read"):
        read_raw(tmp_path / "absent.raw")
