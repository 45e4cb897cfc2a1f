"""Tests of measure/standby.py: the standby bench's post and the array's make-up check."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import standby, wave
from tests.records import write

CASES = Path(__file__).parent / "cases"
VDD = 1.32
STOP = 6e-6


def sleep_record(path, periphery=880e-9, array=104e-9, lumped=74e-9, step=20e-9,
                 early=None, ring=0.0, asleep=True, drop=None):
    """A standby record at VDD: the macro asleep from 60 ns, constant currents
    (delivered, in A), lumped split evenly over its 56 columns. early: (t, A)
    added to the periphery before time t; ring: a point-to-point alternation
    of that many A on both supplies, as trapezoidal integration leaves it."""
    t = np.concatenate((np.linspace(0, 60e-9, 61), np.arange(80e-9, STOP + step / 2, step)))
    awake = t < 60e-9
    sign = np.where(np.arange(len(t)) % 2 == 0, 1.0, -1.0)
    p = np.full_like(t, periphery) + ring * sign
    a = np.full_like(t, array) - ring * sign
    if early:
        p = np.where(t < early[0], p + early[1], p)
    high, low = np.full_like(t, VDD), np.zeros_like(t)
    s = high if asleep else low
    cols = {
        "time": t, "vdd": high, "vdda": high, "vdd#branch": -p, "vdda#branch": -a,
        "clk": np.where(awake, VDD / 2, 0.0), "ready": np.where(awake, VDD, 0.0),
        "xm.park": high, "xm.s_req": s, "xm.xtop.s": s, "xm.xtop.sb": VDD - s,
    }
    for name in standby.lumped_names():
        cols[name] = np.full_like(t, lumped / len(standby.lumped_names()))
    if drop:
        del cols[drop]
    return write(path, list(cols), list(cols.values()))


def figures(path):
    return standby.measure(wave.columns(path), path)


# the post: known answers

def test_known_currents(tmp_path):
    out = figures(sleep_record(tmp_path / "standby.txt"))
    assert out["periphery_sleep_na"] == pytest.approx(880.0, rel=1e-6)
    assert out["array_sleep_na"] == pytest.approx(104.0, rel=1e-6)
    assert out["lumped_na"] == pytest.approx(74.0, rel=1e-6)
    assert out["lumped_stack_pa"] == pytest.approx(74000.0 / 28, rel=1e-6)


@pytest.mark.parametrize("periphery, array", [(900e-9, 50e-9), (50e-9, 900e-9)])
def test_each_pin_keeps_its_own_current(tmp_path, periphery, array):
    out = figures(sleep_record(tmp_path / "standby.txt", periphery=periphery, array=array))
    assert out["periphery_sleep_na"] == pytest.approx(periphery * 1e9, rel=1e-6)
    assert out["array_sleep_na"] == pytest.approx(array * 1e9, rel=1e-6)


def test_trapezoidal_ringing_averages_out(tmp_path):
    out = figures(sleep_record(tmp_path / "standby.txt", ring=800e-9))
    assert out["periphery_sleep_na"] == pytest.approx(880.0, rel=1e-6)
    assert out["array_sleep_na"] == pytest.approx(104.0, rel=1e-6)


def test_settling_before_the_window_is_left_out(tmp_path):
    out = figures(sleep_record(tmp_path / "standby.txt", early=(3e-6, 500e-9)))
    assert out["periphery_sleep_na"] == pytest.approx(880.0, rel=1e-6)


def test_a_current_still_moving_in_the_window_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="not settled"):
        figures(sleep_record(tmp_path / "standby.txt", early=(5.5e-6, 100e-9)))


def test_current_into_a_supply_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="not positive"):
        figures(sleep_record(tmp_path / "standby.txt", array=-104e-9))


def test_awake_macro_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="SB is high|S_REQ is low"):
        figures(sleep_record(tmp_path / "standby.txt", asleep=False))


@pytest.mark.parametrize("name", ["vdda#branch", "xm.xtop.s", standby.lumped_names()[17]])
def test_missing_column_fails(tmp_path, name):
    with pytest.raises(wave.WaveError, match="no column"):
        figures(sleep_record(tmp_path / "standby.txt", drop=name))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.standby"], env=env,
                          capture_output=True, text=True)


def test_main_prints_the_figures(tmp_path):
    sleep_record(tmp_path / "standby.txt")
    r = run_post(tmp_path)
    assert r.returncode == 0
    assert "periphery_sleep_na = 880" in r.stdout and "array_sleep_na = 104" in r.stdout


@pytest.mark.parametrize("text", [None, " time vdd\n 0 1.32\n 1e-9 nan\n", " time vdd\n 0 1.32\n 1e-9\n"])
def test_main_fails_on_missing_or_garbled_record(tmp_path, text):
    if text is not None:
        (tmp_path / "standby.txt").write_text(text)
    r = run_post(tmp_path)
    assert r.returncode != 0 and "_na" not in r.stdout


# the make-up check

def standby_figs(periphery=880.48, array=103.88, lumped=73.98):
    return {"periphery_sleep_na": periphery, "array_sleep_na": array, "lumped_na": lumped}


def test_makeup_known_answer():
    out = standby.makeup(standby_figs(), {"tile_bit_pa": 504.09})
    assert out["array_expected_na"] == pytest.approx(60 * 0.50409 + 73.98, rel=1e-9)
    assert out["array_error_pct"] == pytest.approx((103.88 / 104.2254 - 1) * 100, abs=1e-3)
    assert out["macro_sleep_na"] == pytest.approx(880.48 + 256 * 0.50409, rel=1e-9)
    assert out["within"]


# R3-7: a block on the wrong pin moves 45 to 59 nA from one figure to the other,
# either way: the precharges on VDDARRAY, or the lumped loads on VDD
@pytest.mark.parametrize("moved", [45.0, 59.0, -45.0, -59.0])
def test_block_on_the_wrong_pin_fails(moved):
    figs = standby_figs(periphery=880.48 - moved, array=103.88 + moved)
    assert not standby.makeup(figs, {"tile_bit_pa": 504.09})["within"]


def test_the_tolerance_edge_both_ways():
    expected = 60 * 0.50409 + 73.98
    for sign in (1, -1):
        inside = standby_figs(array=expected * (1 + sign * 0.049))
        outside = standby_figs(array=expected * (1 + sign * 0.051))
        assert standby.makeup(inside, {"tile_bit_pa": 504.09})["within"]
        assert not standby.makeup(outside, {"tile_bit_pa": 504.09})["within"]


def run_makeup(*paths):
    return subprocess.run([sys.executable, "-m", "measure.standby", "makeup", *map(str, paths)],
                          capture_output=True, text=True)


def test_makeup_main_on_logs():
    r = run_makeup(CASES / "standby_ff_post.log", CASES / "standby_leak_ff_post.log")
    assert r.returncode == 0
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["macro_sleep_na"]) == pytest.approx(880.483 + 256 * 0.49393, rel=1e-5)


def test_makeup_main_fails_on_a_wrong_pin_log():
    r = run_makeup(CASES / "standby_wrong_pin_post.log", CASES / "standby_leak_ff_post.log")
    assert r.returncode != 0 and "off its make-up" in r.stderr


@pytest.mark.parametrize("standby_log, leak_log", [
    ("standby_ff_post.log", "standby_leak_no_bit_post.log"),
    ("standby_ff_post.log", "standby_leak_garbled_post.log"),
    ("standby_ff_post.log", "standby_missing.log"),
    ("standby_leak_ff_post.log", "standby_leak_ff_post.log"),
])
def test_makeup_main_fails_on_missing_or_garbled_logs(standby_log, leak_log):
    r = run_makeup(CASES / standby_log, CASES / leak_log)
    assert r.returncode != 0 and "macro_sleep_na" not in r.stdout
