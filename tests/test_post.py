import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from outrun_tank import post
from outrun_tank.prbs import prbs7
from tests.cases import records

ROOT = Path(__file__).parents[1]
FIGURE = re.compile(r"(\S+) = (\S+)")
EDGES_KEYING = {
    0: records.Keying(rise_taus=[16e-9, 4e-9, 4e-9, 4e-9], fall_taus=[1.5e-9, 1.5e-9, 1.5e-9, 4e-9]),
    15: records.Keying(rise_taus=[4e-9, 4e-9, 4e-9, 16e-9], fall_taus=[4e-9, 1.5e-9, 1.5e-9, 1.5e-9]),
}
EDGES_CARRIER = {0: 370e6, 15: 470e6}
EDGES_BUMP = {
    0: records.CommonBump(peak=0.15, fall_tau=8e-9),
    15: records.CommonBump(peak=0.06, fall_tau=30e-9),
}
PRBS_KEYING = records.Keying(amplitude=0.3, delay=2e-9, rise_taus=[6e-9], fall_taus=[2e-9])


def run(arguments, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(arguments)
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(output):
    lines = output.splitlines()
    matches = [FIGURE.fullmatch(line) for line in lines]
    assert all(matches), output
    return [(match[1], float(match[2])) for match in matches]


def values(pairs, name):
    return [value for key, value in pairs if key == name]


def assert_failed(code, output, error, *phrases):
    assert code != 0
    assert output == ""
    for phrase in phrases:
        assert phrase in error


def write_edges(folder, keyings=EDGES_KEYING, bumps=EDGES_BUMP):
    expected = {}
    for band, keying in keyings.items():
        vectors, rises, falls = records.edges_record(keying, EDGES_CARRIER[band], seed=band, bump=bumps[band])
        records.write_raw(folder / f"edges_band{band}.raw", vectors)
        expected[band] = (rises, falls)
    return expected


@pytest.fixture(scope="module")
def edges_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("edges")
    return folder, write_edges(folder)


def copy_of(folder, tmp_path):
    return Path(shutil.copytree(folder, tmp_path / "copy"))


def test_edges_reports_every_edge(edges_folder, monkeypatch, capsys):
    folder, expected = edges_folder
    code, output, error = run(["edges"], folder, monkeypatch, capsys)

    assert code == 0, error
    pairs = figures(output)
    rises = values(pairs, "rise_ns")
    falls = values(pairs, "fall_ns")
    rates = values(pairs, "rate_mbps")
    assert len(rises) == len(falls) == 8
    assert len(rates) == 2
    for number, band in enumerate((0, 15)):
        expected_rises, expected_falls = (np.array(times) * 1e9 for times in expected[band])
        assert rises[4 * number: 4 * number + 4] == pytest.approx(expected_rises, rel=0.03)
        assert falls[4 * number: 4 * number + 4] == pytest.approx(expected_falls, rel=0.07)
        worst = max(expected_rises) + max(expected_falls)
        assert rates[number] == pytest.approx(750 / worst, rel=0.03)
    assert values(pairs, "steady_mv_band0") == pytest.approx([500], rel=0.005)
    peaks = values(pairs, "peak_ratio")
    assert len(peaks) == 8
    assert max(peaks) == pytest.approx(1.0, abs=0.03)
    assert not values(pairs, "amplitude_mv")


@pytest.mark.parametrize("order", ["band 0 higher", "band 15 higher"])
def test_edges_common_mode_of_first_one(order, tmp_path, monkeypatch, capsys):
    bumps = dict(EDGES_BUMP)
    if order == "band 15 higher":
        bumps = {0: EDGES_BUMP[15], 15: EDGES_BUMP[0]}
    write_edges(tmp_path, bumps=bumps)

    code, output, error = run(["edges"], tmp_path, monkeypatch, capsys)
    assert code == 0, error
    pairs = figures(output)
    assert values(pairs, "cm_overshoot_mv") == pytest.approx([1e3 * bumps[band].peak for band in (0, 15)], rel=0.03)
    assert values(pairs, "cm_settle_ns") == pytest.approx([1e9 * bumps[band].settle() for band in (0, 15)], abs=0.5)


def test_edges_rise_that_never_completes_is_timed_to_data_fall(tmp_path, monkeypatch, capsys):
    keyings = dict(EDGES_KEYING)
    keyings[15] = records.Keying(rise_taus=[10e-9, 10e-9, 40e-9, 10e-9])
    expected = write_edges(tmp_path, keyings)

    code, output, error = run(["edges"], tmp_path, monkeypatch, capsys)
    assert code == 0, error
    pairs = figures(output)
    rises = values(pairs, "rise_ns")[4:]
    falls = values(pairs, "fall_ns")[4:]
    expected_rises, expected_falls = (np.array(times) * 1e9 for times in expected[15])
    assert rises == pytest.approx([expected_rises[0], expected_rises[1], 62.5, expected_rises[3]], rel=0.03)
    assert falls == pytest.approx(np.delete(expected_falls, 2), rel=0.07)
    assert values(pairs, "rate_mbps")[1] == pytest.approx(750 / (62.5 + max(falls)), rel=0.01)
    assert ("band 15, one at 887.5 ns: envelope never reached 90% before data fell, "
            "rise taken as 62.5 ns to the data fall") in error
    assert "band 15, one at 887.5 ns: no fall time" in error


def test_edges_no_data_edge(edges_folder, tmp_path, monkeypatch, capsys):
    folder = copy_of(edges_folder[0], tmp_path)
    vectors, _, _ = records.edges_record(EDGES_KEYING[0], EDGES_CARRIER[0])
    vectors["v(data)"] = np.zeros_like(vectors["time"])
    records.write_raw(folder / "edges_band0.raw", vectors)

    code, output, error = run(["edges"], folder, monkeypatch, capsys)
    assert_failed(code, output, error, "edges_band0.raw", "data never rises")


def test_edges_no_steady_amplitude(edges_folder, tmp_path, monkeypatch, capsys):
    folder = copy_of(edges_folder[0], tmp_path)
    vectors, _, _ = records.edges_record(EDGES_KEYING[15], EDGES_CARRIER[15])
    vectors["v(antp)"] = vectors["v(antn)"] = np.full_like(vectors["time"], records.COMMON_MODE)
    records.write_raw(folder / "edges_band15.raw", vectors)

    code, output, error = run(["edges"], folder, monkeypatch, capsys)
    assert_failed(code, output, error, "edges_band15.raw", "no steady amplitude")


def test_edges_missing_file(edges_folder, tmp_path, monkeypatch, capsys):
    folder = copy_of(edges_folder[0], tmp_path)
    (folder / "edges_band15.raw").unlink()

    code, output, error = run(["edges"], folder, monkeypatch, capsys)
    assert_failed(code, output, error, "edges_band15.raw", "cannot read")


@pytest.mark.parametrize("vector", ["v(vdd)", "v(antn)"])
def test_edges_missing_vector(vector, edges_folder, tmp_path, monkeypatch, capsys):
    folder = copy_of(edges_folder[0], tmp_path)
    vectors, _, _ = records.edges_record(EDGES_KEYING[15], EDGES_CARRIER[15])
    del vectors[vector]
    records.write_raw(folder / "edges_band15.raw", vectors)

    code, output, error = run(["edges"], folder, monkeypatch, capsys)
    assert_failed(code, output, error, "edges_band15.raw", f"no vector {vector!r}")


def run_module(arguments, folder):
    environment = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run(
        [sys.executable, "-m", "outrun_tank.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_module_runs_edges(edges_folder):
    result = run_module(["edges"], edges_folder[0])

    assert result.returncode == 0, result.stderr
    assert len(values(figures(result.stdout), "rise_ns")) == 8


@pytest.mark.parametrize(
    "damage",
    [
        lambda content: content[: len(content) - 1000],
        lambda content: content.replace(b"No. Variables: 6", b"No. Variables: six"),
        lambda content: content.replace(b"Binary:", b"Bi\x00ary:"),
    ],
    ids=["truncated", "garbled count", "garbled binary line"],
)
def test_module_fails_on_damaged_file(damage, edges_folder, tmp_path):
    folder = copy_of(edges_folder[0], tmp_path)
    path = folder / "edges_band0.raw"
    path.write_bytes(damage(path.read_bytes()))

    result = run_module(["edges"], folder)
    assert_failed(result.returncode, result.stdout, result.stderr, "edges_band0.raw")


def write_prbs(folder, bits, **options):
    vectors, _, _ = records.prbs_record(bits, PRBS_KEYING, 416e6, **options)
    return records.write_raw(folder / "prbs.raw", vectors)


PRBS_ARGUMENTS = ["prbs", "--start-ns", "1000", "--bit-ns", "62.5"]


def png_size(path):
    content = path.read_bytes()
    assert content.startswith(b"\x89PNG\r\n\x1a\n")
    return int.from_bytes(content[16:20], "big"), int.from_bytes(content[20:24], "big")


def test_prbs_clean(tmp_path, monkeypatch, capsys):
    write_prbs(tmp_path, prbs7())
    plot = tmp_path / "prbs.png"

    code, output, error = run(PRBS_ARGUMENTS + ["--plot", str(plot)], tmp_path, monkeypatch, capsys)
    assert code == 0, error
    pairs = dict(figures(output))
    assert set(pairs) == {"bit_errors", "eye_height_pct", "energy_pj_per_bit", "prbs7_spread_40_mhz",
                          "prbs7_low_40_mhz", "prbs7_high_40_mhz"}
    assert pairs["prbs7_spread_40_mhz"] < 0.5
    assert pairs["prbs7_low_40_mhz"] == pytest.approx(416, abs=0.25)
    assert pairs["prbs7_high_40_mhz"] == pytest.approx(416, abs=0.25)
    assert pairs["bit_errors"] == 0
    assert pairs["eye_height_pct"] > 90
    # 1 mA idle and 3 mA more while data is high (64 of 127 bits) from 1.2 V
    energy = records.SUPPLY * (1e-3 * 127 + 3e-3 * 64) * records.BIT / 127
    assert pairs["energy_pj_per_bit"] == pytest.approx(energy * 1e12, rel=1e-3)
    assert "decoded:  " + "".join(map(str, prbs7())) in error
    assert png_size(plot) == (800, 300)
    assert plot.stat().st_size < 100_000


def test_prbs_carrier_band(tmp_path, monkeypatch, capsys):
    vectors, _, _ = records.prbs_record(prbs7(), PRBS_KEYING, 414.2e6)
    records.write_raw(tmp_path / "prbs.raw", vectors)

    code, output, error = run(PRBS_ARGUMENTS, tmp_path, monkeypatch, capsys)
    assert code == 0, error
    pairs = dict(figures(output))
    assert pairs["prbs7_low_40_mhz"] == pytest.approx(414.2, abs=0.25)
    assert pairs["prbs7_high_40_mhz"] == pytest.approx(414.2, abs=0.25)
    assert pairs["prbs7_low_40_mhz"] <= pairs["prbs7_high_40_mhz"]


def test_prbs_flipped_bit(tmp_path, monkeypatch, capsys):
    sent = prbs7()
    sent[100] ^= 1
    write_prbs(tmp_path, sent)

    code, output, error = run(PRBS_ARGUMENTS, tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert dict(figures(output))["bit_errors"] == 1


def test_prbs_record_too_short(tmp_path, monkeypatch, capsys):
    write_prbs(tmp_path, prbs7(), tail=-3 * records.BIT)

    code, output, error = run(PRBS_ARGUMENTS, tmp_path, monkeypatch, capsys)
    assert_failed(code, output, error, "prbs.raw", "not inside the record")


def tuning_frequency(band, point, spacing=5e6, step=4e6, base=380e6):
    # odd bands tune downwards so that both orders reach the interval
    direction = 1 if band % 2 == 0 else -1
    return base + spacing * band + step * (1 + direction * (point - 1))


def write_tuning(folder, **plan):
    for band in range(16):
        for point in range(3):
            vectors = records.tone_record(tuning_frequency(band, point, **plan), 0.2 + 0.01 * band, seed=3 * band + point)
            records.write_raw(folder / f"tuning_band{band}_vt{point}.raw", vectors)
    return folder


@pytest.fixture(scope="module")
def tuning_folder(tmp_path_factory):
    return write_tuning(tmp_path_factory.mktemp("tuning"))


def test_tuning_range(tuning_folder, monkeypatch, capsys):
    code, output, error = run(["tuning"], tuning_folder, monkeypatch, capsys)

    assert code == 0, error
    pairs = figures(output)
    amplitudes = values(pairs, "amplitude_mv")
    assert amplitudes == pytest.approx([200 + 10 * band for band in range(16) for point in range(3)], rel=0.005)
    assert values(pairs, "f_low_mhz") == pytest.approx([380], rel=1e-4)
    assert values(pairs, "f_high_mhz") == pytest.approx([463], rel=1e-4)
    assert values(pairs, "f_band1_vt0_mhz") == pytest.approx([393], rel=1e-4)


def test_tuning_missing_setting(tuning_folder, tmp_path, monkeypatch, capsys):
    folder = copy_of(tuning_folder, tmp_path)
    (folder / "tuning_band9_vt2.raw").unlink()

    code, output, error = run(["tuning"], folder, monkeypatch, capsys)
    assert_failed(code, output, error, "1 of 48 tuning records missing", "tuning_band9_vt2.raw")


def test_tuning_gap_at_centre(tmp_path, monkeypatch, capsys):
    write_tuning(tmp_path, step=0.5e6, base=382e6)

    code, output, error = run(["tuning"], tmp_path, monkeypatch, capsys)
    assert_failed(code, output, error, "no continuous tuning range holds 416 MHz")


def test_folder_from_dir_option(edges_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert post.main(["edges", "--dir", str(edges_folder[0])]) == 0
    assert len(values(figures(capsys.readouterr().out), "fall_ns")) == 8


def test_no_folder_given(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)

    assert post.main(["edges"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err



def write_amplitude(folder, amplitude=0.33, **options):
    vectors = records.tone_record(372e6, amplitude, **options)
    for name in ("v(data)", "v(vdd)", "i(vsupply)"):
        del vectors[name]
    return records.write_raw(folder / "amplitude.raw", vectors)


@pytest.mark.parametrize("amplitude", [0.3044, 0.3612])
def test_amplitude(amplitude, tmp_path, monkeypatch, capsys):
    write_amplitude(tmp_path, amplitude)

    code, output, error = run(["amplitude"], tmp_path, monkeypatch, capsys)
    assert code == 0, error
    assert figures(output) == [("amplitude_mv", pytest.approx(1e3 * amplitude, rel=0.005))]


def test_amplitude_missing_vector(tmp_path, monkeypatch, capsys):
    path = write_amplitude(tmp_path)
    vectors = records.tone_record(372e6, 0.33)
    records.write_raw(path, {"time": vectors["time"], "v(antp)": vectors["v(antp)"]})

    code, output, error = run(["amplitude"], tmp_path, monkeypatch, capsys)
    assert_failed(code, output, error, "amplitude.raw", "no vector 'v(antn)'")


def test_amplitude_record_too_short(tmp_path, monkeypatch, capsys):
    write_amplitude(tmp_path, length=80e-9)

    code, output, error = run(["amplitude"], tmp_path, monkeypatch, capsys)
    assert_failed(code, output, error, "amplitude.raw", "shorter than 100 ns")


def test_amplitude_truncated(tmp_path):
    path = write_amplitude(tmp_path)
    path.write_bytes(path.read_bytes()[:-1000])

    result = run_module(["amplitude"], tmp_path)
    assert_failed(result.returncode, result.stdout, result.stderr, "amplitude.raw", "truncated")


def test_amplitude_missing_file(tmp_path, monkeypatch, capsys):
    code, output, error = run(["amplitude"], tmp_path, monkeypatch, capsys)
    assert_failed(code, output, error, "amplitude.raw", "cannot read")
