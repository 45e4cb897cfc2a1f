"""Tests of the read measure (measure/read.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import program as P, read, wave
from tests.records import latch_record, macro_record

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


def rst_n(releases, vdd=1.2):
    """RST_N low from 0 and rising at each release (s), falling 2 ns before each later one."""
    def col(t):
        v = np.where(t < releases[0], 0.0, vdd)
        for r in releases[1:]:
            v = np.where((t >= r - 2e-9) & (t < r), 0.0, v)
        return v
    return col


def read_with_latches(tmp_path, releases, samples, values=None):
    rec = wave.read(macro_record(tmp_path / "read.txt", P.read(), vdd=0.9,
                                 extra=[("v(rst_n)", rst_n(releases, 0.9))]))
    latch_record(tmp_path / "latch.txt", samples, vdd=0.9, values=values)
    return rec


def test_latch_figure_counts_each_sample(tmp_path):
    values = {(1, "xm.xtop.xwd4.m"): 0.9, (1, "xm.xtop.xrs2.x"): 0.0}
    rec = read_with_latches(tmp_path, [4e-9, 63e-9], [10.6e-9, 70.6e-9], values)
    assert read.latch_figure(rec) == 2


def test_latch_figure_needs_a_sample_after_each_reset(tmp_path):
    rec = read_with_latches(tmp_path, [4e-9, 63e-9], [10.6e-9])
    with pytest.raises(wave.WaveError):
        read.latch_figure(rec)


def test_latch_figure_fails_without_its_record(tmp_path):
    rec = read_with_latches(tmp_path, [4e-9, 63e-9], [10.6e-9, 70.6e-9])
    (tmp_path / "latch.txt").unlink()
    with pytest.raises(wave.WaveError):
        read.latch_figure(rec)


def q_after_reset(fall_ns, clear_ns, vdd=0.9, slow_bit=None, slow_ns=0.0):
    """Q bits at 1, each falling clear_ns after an RST_N fall at fall_ns
    (slow_bit slow_ns later)."""
    cols = []
    for b in range(P.BITS):
        t1 = (fall_ns + clear_ns + (slow_ns if b == slow_bit else 0.0)) * 1e-9
        cols.append((f"v(q{b})", lambda t, t1=t1: np.where(t < t1, vdd, 0.0)))
    return cols


def clear_record(tmp_path, clear_ns, **kw):
    from tests.records import write
    t = np.arange(0, 72e-9, 0.02e-9)
    cols = [("v(vdd)", np.full_like(t, 0.9)), ("v(rst_n)", rst_n([4e-9, 63e-9], 0.9)(t))]
    cols += [(n, f(t)) for n, f in q_after_reset(61.0, clear_ns, **kw)]
    return wave.read(write(tmp_path / "read.txt", ["time"] + [n for n, _ in cols], [t] + [c for _, c in cols]))


def test_q_clear_known_answer(tmp_path):
    assert read.q_clear_time(clear_record(tmp_path, 1.5)) == pytest.approx(1.5, abs=0.03)


@pytest.mark.parametrize("slow", [0, 15])
def test_q_clear_takes_the_last_bit(tmp_path, slow):
    rec = clear_record(tmp_path, 0.6, slow_bit=slow, slow_ns=0.8)
    assert read.q_clear_time(rec) == pytest.approx(1.4, abs=0.03)


def test_q_clear_none_when_a_bit_stays_high_past_the_release(tmp_path):
    assert read.q_clear_time(clear_record(tmp_path, 0.6, slow_bit=7, slow_ns=2.0)) is None


def vddp_dip(depth, vdd=1.2):
    """VDDP at vdd with one dip of `depth` V, 1 ns long, 2 ns into the measured cycle."""
    def col(t):
        return np.where((t >= EDGE + 2e-9) & (t <= EDGE + 3e-9), vdd - depth, vdd)
    return col


@pytest.mark.parametrize("depth", [0.03, 0.06])
def test_vddp_drop_known_answer(tmp_path, depth):
    extra = [("i(vdd)", supply_current(1e-4)), ("v(xm.xtop.vddp)", vddp_dip(depth))]
    rec = wave.read(macro_record(tmp_path / "read.txt", P.read(), extra=extra))
    assert read.measure(rec)["vddp_drop_pct"] == pytest.approx(depth / 1.2 * 100, abs=0.01)


def test_vddp_dip_outside_the_measured_cycle_is_left_out(tmp_path):
    def col(t):
        return np.where((t >= 20e-9) & (t <= 21e-9), 0.9, 1.2)
    extra = [("i(vdd)", supply_current(1e-4)), ("v(xm.xtop.vddp)", col)]
    rec = wave.read(macro_record(tmp_path / "read.txt", P.read(), extra=extra))
    assert read.measure(rec)["vddp_drop_pct"] == pytest.approx(0.0, abs=0.01)
