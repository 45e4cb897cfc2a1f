"""Tests of the wrdata reader and its waveform operations."""
import numpy as np
import pytest

from measure import wave
from tests.records import write

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_crossings_known_times_and_edges(tmp_path):
    t = np.linspace(0, 10e-9, 1001)
    y = np.where(t < 3e-9, 0.0, np.where(t < 7e-9, 1.0, 0.0))
    rec = wave.read(write(tmp_path / "r.txt", ["time", "v(a)"], [t, y]))
    rises = rec.crossings("v(a)", 0.5, "rise")
    falls = rec.crossings("v(a)", 0.5, "fall")
    assert len(rises) == 1 and abs(rises[0] - 3e-9) < 0.02e-9
    assert len(falls) == 1 and abs(falls[0] - 7e-9) < 0.02e-9
    assert rec.crossings("v(a)", 0.5, "rise", after=4e-9) == []


def test_integral_and_interpolation(tmp_path):
    t = np.linspace(0, 10e-9, 101)
    rec = wave.read(write(tmp_path / "r.txt", ["time", "i(v)"], [t, 2e-3 * t / 10e-9]))
    assert rec.integral("i(v)", 0, 10e-9) == pytest.approx(1e-11, rel=1e-6)
    assert rec.at("i(v)", 5e-9) == pytest.approx(1e-3)
    with pytest.raises(wave.WaveError):
        rec.at("i(v)", 11e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read(tmp_path / "nothing.txt")


@pytest.mark.parametrize("case", ["wave_garbled.txt", "wave_short_row.txt", "wave_no_time.txt",
                                  "wave_empty.txt"])
def test_garbled_records_fail(case):
    with pytest.raises(wave.WaveError):
        wave.read(CASES / case)


def test_missing_vector_fails(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    rec = wave.read(write(tmp_path / "r.txt", ["time", "v(a)"], [t, t]))
    with pytest.raises(wave.WaveError):
        rec["v(b)"]
