"""Tests of measure/leak.py, the post of the leak bench."""

from pathlib import Path

import numpy as np
import pytest

from measure import leak

CASES = Path(__file__).parent / "cases"
VDD = 1.32


def figs(name):
    return dict(leak.figures(leak.read_record(CASES / name)))


# ---- DR-5: a resistor from VDD to a bitline in place of each cell -----------
# leak_resistor_a: ss copies 1 G (WBL for q = 1, WBLB for q = 0), ref copies
# 4 G (BL, BLB); leak_resistor_b: the resistors swapped and the columns in the
# reverse order. Written by tests/cases/leak_resistor.sp with ngspice.

@pytest.mark.parametrize("case, r_ss, r_ref", [
    ("leak_resistor_a.txt", 1e9, 4e9),
    ("leak_resistor_b.txt", 4e9, 1e9),
])
def test_resistor_reads_v_over_r(case, r_ss, r_ref):
    f = figs(case)
    for state in ("ss_q1", "ss_q0"):
        assert f[f"{state}_pa"] == pytest.approx(VDD / r_ss * 1e12, rel=1e-4)
    for state in ("ref_q1", "ref_q0"):
        assert f[f"{state}_pa"] == pytest.approx(VDD / r_ref * 1e12, rel=1e-4)
    assert f["ss_bit_pa"] == pytest.approx(VDD / r_ss * 1e12, rel=1e-4)
    assert f["ref_bit_pa"] == pytest.approx(VDD / r_ref * 1e12, rel=1e-4)
    assert f["ratio"] == pytest.approx(r_ref / r_ss, rel=1e-4)


@pytest.mark.parametrize("case, r_ss", [("leak_resistor_a.txt", 1e9), ("leak_resistor_b.txt", 4e9)])
def test_resistor_bitline_printed_beside_not_added(case, r_ss):
    f = figs(case)
    want = VDD / r_ss * 1e12
    # the bitline of the stored '1' side takes it all; the other side none
    assert f["ss_q1_into_wbl_pa"] == pytest.approx(want, rel=1e-4)
    assert abs(f["ss_q1_into_wblb_pa"]) < 1e-3 * want
    assert f["ss_q0_into_wblb_pa"] == pytest.approx(want, rel=1e-4)
    assert abs(f["ss_q0_into_wbl_pa"]) < 1e-3 * want
    for state in ("ss_q1", "ss_q0", "ref_q1", "ref_q0"):
        assert abs(f[f"{state}_unaccounted_pa"]) < 1e-3 * f[f"{state}_pa"]
        # neither 0 (credit taken) nor twice (counted at both ends)
        assert f[f"{state}_pa"] == pytest.approx(f[f"{state}_delivered_vdd_pa"], rel=1e-4)


# ---- the time window ---------------------------------------------------------

def test_window_mean_takes_second_half():
    t = np.linspace(0, 200e-9, 201)
    y = np.where(t < 90e-9, 5e-10, 1e-10)  # settling first, then steady
    assert leak.window_mean(t, y) == pytest.approx(1e-10, rel=1e-6)


def test_window_mean_is_time_weighted():
    # unevenly spaced ramp y = t over [0, 2]: mean over [1, 2] is 1.5
    t = np.array([0.0, 0.3, 0.9, 1.05, 1.1, 1.7, 2.0])
    assert leak.window_mean(t, t) == pytest.approx(1.5, rel=1e-9)


def test_window_mean_rejects_time_not_increasing():
    with pytest.raises(leak.LeakError):
        leak.window_mean([0.0, 1.0, 1.0, 2.0], [1, 1, 1, 1])


# ---- a real record: ff, 1.32 V, 85 C (leak bench, thinned to 7 rows) ---------

def test_record_balances_and_signs():
    f = figs("leak_ff_record.txt")
    for state in ("ss_q1", "ss_q0", "ref_q1", "ref_q0"):
        # what the sources deliver leaves by VSS and the held-low lines
        assert abs(f[f"{state}_unaccounted_pa"]) < 1e-3 * f[f"{state}_pa"]
    # gate currents: into an on NMOS gate (xb.xn1, gate q = 1) is positive,
    # out of an on PMOS gate (xa.xp2, gate qb = 0) is negative
    assert f["ss_q1_xb_xn1_ig_pa"] > 1
    assert f["ss_q1_xa_xp2_ig_pa"] < -1
    assert f["ss_q0_xa_xn1_ig_pa"] > 1
    assert f["ss_q0_xb_xp2_ig_pa"] < -1
    # the off access stack of the '1' side leaks into its bitline, and the line reads it
    assert f["ss_q1_stack_xa_acc_pa"] == pytest.approx(f["ss_q1_into_wbl_pa"], rel=1e-3)
    assert f["ss_q0_stack_xb_acc_pa"] == pytest.approx(f["ss_q0_into_wblb_pa"], rel=1e-3)
    assert f["ref_q1_stack_ac1_pa"] == pytest.approx(f["ref_q1_into_bl_pa"], rel=1e-3)
    # the figure is the mean of the two states over the two cells' means
    ss = 0.5 * (f["ss_q1_pa"] + f["ss_q0_pa"])
    ref = 0.5 * (f["ref_q1_pa"] + f["ref_q0_pa"])
    assert f["ratio"] == pytest.approx(ss / ref, rel=1e-9)
    assert f["ratio"] == pytest.approx(0.2839, abs=5e-4)


# ---- inputs that must fail ---------------------------------------------------

@pytest.mark.parametrize("case", [
    "leak_garbled.txt",       # a field that is not a number
    "leak_truncated.txt",     # the last row cut short
    "leak_no_vdd_ss0.txt",    # a source's column missing
    "leak_state_lost.txt",    # a stored state flipped
    "leak_missing.txt",       # no file
])
def test_bad_input_fails(case, capsys):
    assert leak.main([str(CASES / case)]) != 0
    assert " = " not in capsys.readouterr().out


def test_main_prints_ratio(capsys):
    assert leak.main([str(CASES / "leak_resistor_a.txt")]) == 0
    lines = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if " = " in ln)
    assert float(lines["ratio"]) == pytest.approx(4.0, rel=1e-4)
    assert float(lines["ss_bit_pa"]) == pytest.approx(1320, rel=1e-4)
