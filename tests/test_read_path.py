"""Tests of the read-path measure (measure/read_path.py)."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import read_path, wave
from tests.records import ramp_wave, write

CASES = Path(__file__).parent / "cases"
VDD = 0.9
EDGES = (5e-9, 15e-9)   # CLK rises; it falls 5 ns later


def record(tmp_path, q_events, q0=1, ren_delay=0.5e-9, names=None, stop=23e-9):
    """The bench's record: CLK, REN high from 0.5 ns after each rising edge
    to ren_delay after each falling edge, and Q from q0 with q_events."""
    t = np.arange(0, stop, 0.01e-9)
    clk = ramp_wave(t, [(e, 1) for e in EDGES] + [(e + 5e-9, 0) for e in EDGES], 0, VDD)
    ren = ramp_wave(t, [(e + 0.5e-9, 1) for e in EDGES] + [(e + 5e-9 + ren_delay, 0) for e in EDGES],
                    0, VDD)
    q = ramp_wave(t, q_events, q0, VDD)
    cols = {"time": t, "v(vdd)": np.full_like(t, VDD), "v(clk)": clk, "v(ren)": ren, "v(q0)": q}
    names = names or list(cols)
    return write(tmp_path / "read_path.txt", names, [cols[n] for n in names])


def good_events(access):
    # first read returns 0, the measured read 1
    return [(EDGES[0] + 3e-9, 0), (EDGES[1] + access, 1)]


def run_main(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, "-m", "measure.read_path"], env=env,
                          capture_output=True, text=True)


def test_known_access_and_margin(tmp_path):
    out = read_path.measure(wave.read(record(tmp_path, good_events(3.2e-9))))
    # latch closes 0.5 ns after CLK falls at 20 ns
    assert out["access_ns"] == pytest.approx(3.2, abs=0.02)
    assert out["margin_ns"] == pytest.approx(2.3, abs=0.02)


@pytest.mark.parametrize("delay,margin", [(0.2e-9, 1.0), (0.9e-9, 1.7)])
def test_margin_follows_the_latch_closing(tmp_path, delay, margin):
    out = read_path.measure(wave.read(record(tmp_path, good_events(4.2e-9), ren_delay=delay)))
    assert out["access_ns"] == pytest.approx(4.2, abs=0.02)
    assert out["margin_ns"] == pytest.approx(margin, abs=0.02)


def test_q_that_never_left_one_gives_no_figure(tmp_path):
    # the first read left Q at 1: the measured read changes nothing
    out = read_path.measure(wave.read(record(tmp_path, [], q0=1)))
    assert "access_ns" not in out and "margin_ns" not in out


def test_wrong_data_gives_no_figure(tmp_path):
    # Q falls back to 0 after a glitch: the read ends wrong
    events = good_events(3.0e-9) + [(EDGES[1] + 3.6e-9, 0)]
    out = read_path.measure(wave.read(record(tmp_path, events)))
    assert "access_ns" not in out


def test_main_prints_both_figures(tmp_path):
    record(tmp_path, good_events(3.2e-9))
    r = run_main(tmp_path)
    assert r.returncode == 0
    assert "access_ns = 3.2" in r.stdout and "margin_ns = 2.3" in r.stdout


def test_main_prints_nothing_for_a_failed_read(tmp_path):
    record(tmp_path, [(EDGES[0] + 3e-9, 0)])
    r = run_main(tmp_path)
    assert "access_ns" not in r.stdout and "margin_ns" not in r.stdout


def test_main_fails_on_missing_record(tmp_path):
    r = run_main(tmp_path)
    assert r.returncode != 0 and "access_ns" not in r.stdout


def test_main_fails_without_ren(tmp_path):
    record(tmp_path, good_events(3.2e-9), names=["time", "v(vdd)", "v(clk)", "v(q0)"])
    r = run_main(tmp_path)
    assert r.returncode != 0 and "margin_ns" not in r.stdout


def test_main_fails_when_the_latch_never_closes(tmp_path):
    record(tmp_path, good_events(3.2e-9), stop=19.5e-9)
    r = run_main(tmp_path)
    assert r.returncode != 0 and "access_ns" not in r.stdout


def test_main_fails_on_garbled_record(tmp_path):
    shutil.copy(CASES / "read_path_garbled.txt", tmp_path / "read_path.txt")
    r = run_main(tmp_path)
    assert r.returncode != 0 and "access_ns" not in r.stdout
