# Tests of the raw-file reader on files that ngspice writes

import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError
from benches.raw import read_raw
from benches.tests.rawfile import write_raw

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


@pytest.fixture(scope="module")
def sine_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    print("running the raw-file case in ngspice")
    result = subprocess.run(["ngspice", "-b", str(CASES / "raw_sine.cir")], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "sine.raw"


def test_ngspice_file_gives_the_known_cosine_and_current(sine_raw):
    time, waves = read_raw(sine_raw)
    assert time[0] == 0 and time[-1] == pytest.approx(3e-9)
    assert set(waves) == {"v(sig)", "i(vsig)"}
    amplitude = measure.fundamental(time, waves["v(sig)"], 2e9, 1e-9, 4)
    assert abs(amplitude) == pytest.approx(0.75, rel=1e-3)
    assert np.angle(amplitude, deg=True) == pytest.approx(0.0, abs=0.5)
    # the source current flows out of its positive node, so ngspice gives it negative
    current = measure.fundamental(time, waves["i(vsig)"], 2e9, 1e-9, 4)
    assert abs(current) == pytest.approx(0.01, rel=1e-3)
    assert abs(np.angle(current, deg=True)) == pytest.approx(180.0, abs=0.5)


def test_written_file_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 101)
    write_raw(tmp_path / "case.raw", time, {"v(a)": np.sin(time * 1e10), "v(b)": time * 2})
    read_time, waves = read_raw(tmp_path / "case.raw")
    assert np.array_equal(read_time, time)
    assert np.array_equal(waves["v(b)"], time * 2)


def test_missing_short_or_garbled_files_fail(tmp_path, sine_raw):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "missing.raw")
    content = sine_raw.read_bytes()
    (tmp_path / "short.raw").write_bytes(content[:len(content) // 2])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "short.raw")
    (tmp_path / "garbled.raw").write_bytes(b"Title: x\nNo. Variables: two\nBinary:\n" + content[-64:])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "garbled.raw")


def test_many_vectors_read_back_in_their_own_columns(tmp_path):
    print("reading a raw file with more vectors than one group")
    time = np.linspace(0, 1e-9, 51)
    vectors = {f"v(n{index})": index * 1e9 * time for index in range(2 * 40 + 15)}
    write_raw(tmp_path / "many.raw", time, vectors)
    read_time, waves = read_raw(tmp_path / "many.raw")
    assert np.array_equal(read_time, time)
    assert set(waves) == set(vectors)
    for name in ("v(n0)", "v(n39)", "v(n40)", "v(n41)", "v(n94)"):
        assert np.array_equal(waves[name], vectors[name])
