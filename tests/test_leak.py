"""Tests of measure/leak.py, the post of the leak bench."""

from pathlib import Path

import numpy as np
import pytest

from measure import leak, wave
from tests.records import write

CASES = Path(__file__).parent / "cases"
VDD = 1.32
RECORD = "leak_ff_tile_record.txt"


def figs(name):
    return dict(leak.figures(leak.read_record(CASES / name)))


def variant(tmp_path, drop=(), change=None):
    """The ff record with columns dropped, or one column's last value changed."""
    names, data = wave.table(CASES / RECORD)
    keep = [j for j, n in enumerate(names) if n.lower() not in drop]
    assert len(keep) == len(names) - len(drop)
    if change:
        data[-1, names.index(change[0])] = change[1]
    return write(tmp_path / "leak.txt", [names[j] for j in keep], [data[:, j] for j in keep])


# DR-5: a resistor from VDD to a bitline in place of each cell
# a: ss copies 1 G, ref copies 4 G; b: swapped, columns reversed
# (tests/cases/leak_tile_resistor.sp)

@pytest.mark.parametrize("case, r_ss, r_ref", [
    ("leak_tile_resistor_a.txt", 1e9, 4e9),
    ("leak_tile_resistor_b.txt", 4e9, 1e9),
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


@pytest.mark.parametrize("case, r_ss", [("leak_tile_resistor_a.txt", 1e9),
                                        ("leak_tile_resistor_b.txt", 4e9)])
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


# the tile: 1/4 of what VDD and S deliver (DR-5)
# a: 2 G from VDD to WBL0 and 8 G from S to SB; b: 8 G and 1 G, columns reversed

@pytest.mark.parametrize("case, r_dd, r_s", [
    ("leak_tile_resistor_a.txt", 2e9, 8e9),
    ("leak_tile_resistor_b.txt", 8e9, 1e9),
])
def test_tile_quarter_of_vdd_and_s(case, r_dd, r_s):
    f = figs(case)
    from_dd, from_s = VDD / r_dd * 1e12, VDD / r_s * 1e12
    assert f["tile_bit_pa"] == pytest.approx((from_dd + from_s) / 4, rel=1e-4)
    assert f["tile_pa"] == pytest.approx(from_dd + from_s, rel=1e-4)
    assert f["tile_delivered_vdd_pa"] == pytest.approx(from_dd, rel=1e-4)
    assert f["tile_delivered_s_pa"] == pytest.approx(from_s, rel=1e-4)
    # the far ends are printed apart, not added again
    assert f["tile_into_wbl0_pa"] == pytest.approx(from_dd, rel=1e-4)
    assert f["tile_into_sb_pa"] == pytest.approx(from_s, rel=1e-4)
    for line in ("wblb0", "rbl0", "wbl1", "wblb1", "rbl1", "wwl0", "rwl0", "wwl1", "rwl1", "vss"):
        assert abs(f[f"tile_into_{line}_pa"]) < 1e-3 * from_dd
    assert abs(f["tile_unaccounted_pa"]) < 1e-3 * f["tile_pa"]


def test_tile_printed_beside_the_schematic_figure(capsys):
    assert leak.main([str(CASES / "leak_tile_resistor_a.txt")]) == 0
    names = [ln.split(" = ")[0] for ln in capsys.readouterr().out.splitlines() if " = " in ln]
    assert names[:3] == ["ratio", "ss_bit_pa", "tile_bit_pa"]


def test_tile_node_by_either_name(tmp_path):
    names, data = wave.table(CASES / "leak_tile_resistor_a.txt")
    names = [n.replace("xc00_q", "xc00.q") for n in names]
    path = write(tmp_path / "leak.txt", names, [data[:, j] for j in range(len(names))])
    assert dict(leak.figures(leak.read_record(path)))["tile_bit_pa"] == pytest.approx(206.25, rel=1e-4)


# the time window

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


# a real record: ff, 1.32 V, 85 C, tile extracted (thinned to 7 rows)

def test_record_balances_and_signs():
    f = figs(RECORD)
    for state in ("ss_q1", "ss_q0", "ref_q1", "ref_q0", "tile"):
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


def test_record_tile_checkerboard():
    f = figs(RECORD)
    # each write bitline of the checkerboard takes the access leakage of one
    # cell's '1' side: the schematic cell's figure, not twice it or none
    for line in ("wbl0", "wblb0", "wbl1", "wblb1"):
        assert f[f"tile_into_{line}_pa"] == pytest.approx(f["ss_q1_into_wbl_pa"], rel=0.02)
    assert f["tile_bit_pa"] == pytest.approx(f["tile_pa"] / 4, rel=1e-9)
    assert f["tile_bit_pa"] == pytest.approx(493.93, rel=1e-3)


# inputs that must fail

@pytest.mark.parametrize("case", [
    "leak_garbled.txt",       # a field that is not a number
    "leak_truncated.txt",     # the last row cut short
    "leak_no_vdd_ss0.txt",    # a source's column missing
    "leak_state_lost.txt",    # a stored state flipped
    "leak_missing.txt",       # no file
    "leak_resistor_a.txt",    # written before the tile: no tile columns
    "leak_ff_record.txt",
])
def test_bad_input_fails(case, capsys):
    assert leak.main([str(CASES / case)]) != 0
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("drop, change, reason", [
    (("vdd_tile#branch",), None, "vdd_tile"),
    (("vs_tile#branch",), None, "vs_tile"),
    (("vwblb1_tile#branch",), None, "vwblb1_tile"),
    (("vss_tile#branch",), None, "vss_tile"),
    (("xtile.xc11_q",), None, "xc11"),
    ((), ("xtile.xc01_q", VDD), "xc01"),       # a '0' cell of the tile flipped
    ((), ("xtile.xc00_q", 0.0), "xc00"),       # a '1' cell of the tile flipped
    (("vdd_ss0#branch",), None, "vdd_ss0"),
    ((), ("xss1.q", 0.0), "ss1"),
])
def test_tile_record_damaged_fails(tmp_path, capsys, drop, change, reason):
    path = variant(tmp_path, drop, change)
    assert leak.main([str(path)]) != 0
    out = capsys.readouterr()
    assert " = " not in out.out
    assert reason in out.err


def test_main_prints_ratio(capsys):
    assert leak.main([str(CASES / "leak_tile_resistor_a.txt")]) == 0
    lines = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines() if " = " in ln)
    assert float(lines["ratio"]) == pytest.approx(4.0, rel=1e-4)
    assert float(lines["ss_bit_pa"]) == pytest.approx(1320, rel=1e-4)
