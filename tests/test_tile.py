"""Tests of the tile measure (measure/tile.py)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import tile, wave
from tests.records import ramp_wave, write

CASES = Path(__file__).parent / "cases"
VDD = 0.9
# REN pulses as the bench makes them (rising edges, ns): four reads of pattern
# A, four of B, a sleep between the second and third read of each
READ_EDGES = [30.5, 40.5, 1080.5, 1090.5, 1130.5, 1140.5, 2180.5, 2190.5]
SLEEPS = [(62.0, 1071.0), (1162.0, 2171.0)]


def record(tmp_path, flips=(), sleeps=SLEEPS, reads=READ_EDGES, drop=None):
    """The bench's record with every read right except the (read, bit) pairs
    in flips; Q changes 3 ns after a read's REN rise and holds after."""
    t = np.arange(0, 2200e-9, 0.05e-9)
    ren = ramp_wave(t, [(r * 1e-9, 1) for r in reads] + [((r + 5) * 1e-9, 0) for r in reads], 0, VDD)
    s = ramp_wave(t, [(a * 1e-9, 1) for a, _ in sleeps] + [(b * 1e-9, 0) for _, b in sleeps], 0, VDD)
    q = {0: [], 1: []}
    for i, ((pattern, row), r) in enumerate(zip(tile.READS, reads)):
        for bit, level in enumerate(tile.expected(pattern, row)):
            q[bit].append(((r + 3) * 1e-9, level ^ ((i, bit) in flips)))
    cols = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(ren)": ren, "v(s)": s,
            "v(q0)": ramp_wave(t, q[0], 0, VDD), "v(q1)": ramp_wave(t, q[1], 1, VDD)}
    names = [n for n in cols if n != drop]
    return write(tmp_path / "tile.txt", names, [cols[n] for n in names])


def run_main(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "measure.tile"], env=env, capture_output=True, text=True)


def test_every_bit_right(tmp_path):
    assert tile.measure(wave.read(record(tmp_path))) == {"errors": 0, "awake_errors": 0}


@pytest.mark.parametrize("flips,errors,awake", [
    ({(2, 0)}, 1, 0),                    # pattern A, row 0, bit 0 lost in sleep
    ({(7, 1), (6, 0), (6, 1)}, 3, 0),    # pattern B, three bits lost
    ({(0, 1)}, 0, 1),                    # a wrong read before the sleep
    ({(4, 0), (3, 1)}, 1, 1),
])
def test_errors_counted_where_they_fall(tmp_path, flips, errors, awake):
    out = tile.measure(wave.read(record(tmp_path, flips=flips)))
    assert out == {"errors": errors, "awake_errors": awake}


def test_expected_patterns_are_complements():
    for row in (0, 1):
        a, b = tile.expected("A", row), tile.expected("B", row)
        assert all(x != y for x, y in zip(a, b))
    assert tile.expected("A", 0) != tile.expected("A", 1)


def test_short_sleep_is_refused(tmp_path):
    rec = wave.read(record(tmp_path, sleeps=[(62.0, 1071.0), (1162.0, 1900.0)]))
    with pytest.raises(wave.WaveError):
        tile.measure(rec)


def test_missing_read_is_refused(tmp_path):
    rec = wave.read(record(tmp_path, reads=READ_EDGES[:7]))
    with pytest.raises(wave.WaveError):
        tile.measure(rec)


def test_main_prints_errors(tmp_path):
    record(tmp_path, flips={(3, 0)})
    r = run_main(tmp_path)
    assert r.returncode == 0 and "errors = 1" in r.stdout.splitlines()


def test_main_fails_on_missing_record(tmp_path):
    r = run_main(tmp_path)
    assert r.returncode != 0 and "errors" not in r.stdout


def test_main_fails_without_s(tmp_path):
    record(tmp_path, drop="v(s)")
    r = run_main(tmp_path)
    assert r.returncode != 0 and "errors" not in r.stdout


def test_main_fails_on_garbled_record(tmp_path):
    shutil.copy(CASES / "tile_garbled.txt", tmp_path / "tile.txt")
    r = run_main(tmp_path)
    assert r.returncode != 0 and "errors" not in r.stdout
