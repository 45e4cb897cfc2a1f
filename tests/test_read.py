"""Tests of the read measure (measure/read.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import program as P, read, wave
from tests.records import macro_record

EDGE = P.edge_time(5) * 1e-9   # the measured read's edge in program.read()


def supply_current(amps_in_window):
    """i(vdd) of -amps (delivered) inside the measured cycle, 0 elsewhere."""
    def col(t):
        return np.where((t >= EDGE) & (t <= EDGE + P.PERIOD * 1e-9), -amps_in_window, 0.0)
    return col


def rec_with(tmp_path, **kw):
    extra = [("i(vdd)", supply_current(kw.pop("amps", 1e-4)))]
    return wave.read(macro_record(tmp_path / "read.txt", P.read(), extra=extra, **kw))


def test_known_access_time_and_margin(tmp_path):
    out = read.measure(rec_with(tmp_path, access_ns=2.5))
    assert out["errors"] == 0
    assert out["access_ns"] == pytest.approx(2.5, abs=0.03)
    assert out["margin_ns"] == pytest.approx(2.5, abs=0.03)   # CLK falls at 5 ns


@pytest.mark.parametrize("slow,other", [(3, 9), (9, 3)])
def test_access_takes_the_slowest_bit_in_either_order(tmp_path, slow, other):
    out = read.measure(rec_with(tmp_path, access_ns=1.0, bit_delay={slow: 1.5, other: 0.5}))
    assert out["access_ns"] == pytest.approx(2.5, abs=0.03)


def test_energy_known_answer_and_sign(tmp_path):
    # 0.1 mA delivered for the whole 10 ns cycle at 1.2 V: 1.2 pJ
    out = read.measure(rec_with(tmp_path, amps=1e-4))
    assert out["energy_pj"] == pytest.approx(1.2, rel=0.02)
    out = read.measure(rec_with(tmp_path, amps=-1e-4))
    assert out["energy_pj"] == pytest.approx(-1.2, rel=0.02)


def test_a_bit_that_never_changes_gives_no_access(tmp_path):
    # the measured read (read number 1) returns bit 6 wrong: it stays at 0
    out = read.measure(rec_with(tmp_path, flips={(1, 6)}))
    assert out["errors"] == 1 and "access_ns" not in out


def test_wrong_earlier_read_is_counted(tmp_path):
    out = read.measure(rec_with(tmp_path, flips={(0, 2)}))
    assert out["errors"] >= 1 and "access_ns" not in out


def test_main_fails_on_missing_current(tmp_path):
    macro_record(tmp_path / "read.txt", P.read())          # no i(vdd) column
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "measure.read"], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "energy_pj" not in r.stdout


def test_main_fails_on_garbled_record(tmp_path):
    (tmp_path / "read.txt").write_text(" time v(vdd)\n 0 1.2\n 1e-9 nan\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "measure.read"], env=env, capture_output=True, text=True)
    assert r.returncode != 0
