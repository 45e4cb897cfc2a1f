"""Tests of the sleep measure (measure/sleep.py) on the sleep bench's schedule."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import program as P, sleep, wave
from tests.records import latch_record, ramp_wave, write

CASES = Path(__file__).parent / "cases"
VDD = 0.9
T = 10e-9            # clock period
TCO = 0.35e-9        # sequencer clock to output
EDGE = 0.1e-9

# the bench's schedule: edge k at k x 10 ns
WRITES = {k: k - 2 for k in range(2, 18)}          # words 0..15
PRE_READ = {18: P.NEAR_ZERO_WORD}                   # Q = 0x5555 before the sleep
SLEEP1 = (20, 121)                                  # S_REQ up at edge 20, down at edge 121
WAKE_READS = {122: 15, **{123 + w: w for w in range(16)}}
SLEEP2_UP = 140                                     # S_REQ up at edge 140
RST_LOW, RST_HIGH = 1415e-9, 1417e-9                # reset pulse inside the second sleep
RESET_READS = {143: 14, 144: 3}
SLEEP3 = (146, 148)                                 # S_REQ up at edge 146, down at the wake edge 148
SLEEP4_UP = 151                                     # S_REQ up at edge 151
RST2_LOW, RST2_HIGH = 1515e-9, 1517e-9              # reset pulse inside the fourth sleep
LATE_READS = {149: 5, 153: 12}
CLEAR = 0.5e-9                                      # reset's fall to Q cleared
ISO_FALL = 0.5e-9                                   # first edge after a release to the fall of ISO
PARKED = (1418e-9, 1419.9e-9)                       # the contention window of the first reset in a sleep
IDD = 40e-6                                         # supply current delivered, default
# accesses presented while READY = 0: edge -> (op, word); writes carry the complement
FORCED = {**{k: ("R", 13) for k in (120, 121)},
          **{k: ("W", 3) for k in (140, 141, 142)},
          **{k: ("W", 5) for k in (146, 147, 148)},
          **{k: ("R", 12) for k in (151, 152)}}
CLOCK_STOPPED = range(23, 118)                      # the host holds CLK low for edges 23-117
LAST_EDGE = 153
STOP = 1540e-9

Q1 = "v(xm.xtop.xarr.xt7_7.xc11.q)"     # word 15 bit 15 = 1
Q1B = "v(xm.xtop.xarr.xt7_7.xc00.qb)"   # word 14 bit 14 = 1, so qb = 0 and q = 1
Q0 = "v(xm.xtop.xarr.xt7_7.xc11.qb)"
Q0B = "v(xm.xtop.xarr.xt7_7.xc10.q)"    # word 15 bit 14 = 0


def edge(k):
    return k * T


def bump(t, t0, height, width=1e-9):
    """A triangle of `height` centred at t0."""
    return height * np.clip(1 - np.abs(t - t0) / (width / 2), 0, None)


def sleep_record(path, access=2.0e-9, bit_delay=None, flips=(), stuck=(), drop=(),
                 sleep_edges=SLEEP1, dips=(0.10, 0.15), rises=(0.05, 0.02),
                 reset=True, omit=(), landed=(), written=(), unforced=(), clear=True,
                 clear_delay=CLEAR, idd=((0.0, -IDD),), iso_fall=edge(142) + ISO_FALL):
    """A record of an ideal macro through the sleep bench's schedule.
    bit_delay: {bit: extra s} on every read; flips: {(edge, bit)} read
    inverted; stuck: {(edge, bit)} bits that keep their old value on that
    read; drop: edges whose read the host held back (CE low); dips/rises:
    the two stored '1' nodes' dips and the two '0' nodes' rises (V) 1 ns
    after the release of S; reset: the RST_N pulse in the second sleep (S_REQ
    falls there either way); omit: column names left out; landed: {(edge,
    bit)} Q bits that a blocked read toggles, `access` after that edge;
    written: words whose blocked write landed (read back as the complement
    after it); unforced: forced edges left out (CE low there); clear: every
    reset clears Q, clear_delay after the fall of RST_N; idd: (time, A)
    steps of i(vdd); iso_fall: the fall of ISO after the reset in the
    second sleep."""
    reads = {**PRE_READ, **WAKE_READS, **RESET_READS, **LATE_READS}
    for k in drop:
        reads.pop(k)
    forced = {k: v for k, v in FORCED.items() if k not in unforced}
    landed_at = {k: max(e for e, (op, w) in FORCED.items() if op == "W" and w == k)
                 for k in written}
    # Q events: legal reads, the bits a blocked read toggled, and the clears
    resets = ([RST_LOW] if reset else []) + [RST2_LOW]
    moments = sorted([(edge(k), k) for k in set(reads) | {e for e, _ in landed}]
                     + [(t, None) for t in (resets if clear else [])])
    q_ev = {b: [] for b in range(P.BITS)}
    level = {b: 0 for b in range(P.BITS)}
    for time, k in moments:
        if k is None:
            for b in range(P.BITS):
                level[b] = 0
                q_ev[b].append((time + clear_delay, 0))
            continue
        for b in range(P.BITS):
            if k in reads:
                w = reads[k]
                lv = (P.checkerboard(w, inverse=landed_at.get(w, LAST_EDGE) < k) >> b) & 1
                if (k, b) in flips:
                    lv ^= 1
                if (k, b) in stuck:
                    lv = level[b]
            else:
                lv = level[b] ^ ((k, b) in landed)
            level[b] = lv
            q_ev[b].append((time + access + (bit_delay or {}).get(b, 0.0), lv))
    # pins: valid from 1 ns before each edge to 0.3 ns after (held in between here)
    ce_ev, we_ev, a_ev = [], [], {i: [] for i in range(4)}
    for k in range(1, LAST_EDGE + 1):
        t0 = edge(k) - 1e-9
        acc = k in WRITES or k in reads or k in forced
        ce_ev += [(t0, int(acc)), (edge(k) + 0.3e-9, 0)]
        if acc:
            op, w = forced.get(k, ("W" if k in WRITES else "R", WRITES.get(k, reads.get(k))))
            we_ev.append((t0, int(op == "W")))
            for i in range(4):
                a_ev[i].append((t0, (w >> i) & 1))
    s_up1, s_dn1 = edge(sleep_edges[0]) + TCO, edge(sleep_edges[1]) + TCO
    s_ev = [(s_up1, 1), (s_dn1, 0), (edge(SLEEP2_UP) + TCO, 1), (RST_LOW + TCO, 0),
            (edge(SLEEP3[0]) + TCO, 1), (edge(SLEEP3[1]) + TCO, 0),
            (edge(SLEEP4_UP) + TCO, 1), (RST2_LOW + TCO, 0)]
    rst_ev = [(4e-9, 1), (RST2_LOW, 0), (RST2_HIGH, 1)]
    if reset:
        rst_ev += [(RST_LOW, 0), (RST_HIGH, 1)]
    rdy_ev = [(edge(1) + TCO, 1), (edge(19) + TCO, 0), (s_dn1, 1),
              (edge(139) + TCO, 0), (edge(142) + TCO, 1),
              (edge(145) + TCO, 0), (edge(148) + TCO, 1),
              (edge(150) + TCO, 0), (edge(152) + TCO, 1)]
    iso_ev = [(edge(1) + ISO_FALL, 0), (RST2_LOW + 0.2e-9, 1), (edge(152) + ISO_FALL, 0)]
    if reset:
        iso_ev += [(RST_LOW + 0.2e-9, 1), (iso_fall, 0)]
    clk_ev = []
    for k in range(1, LAST_EDGE + 1):
        if k not in CLOCK_STOPPED:
            clk_ev += [(edge(k), 1), (edge(k) + T / 2, 0)]
    # a time grid dense at every ramp, sparse elsewhere
    marks = [te for ev in [clk_ev, ce_ev, we_ev, s_ev, rst_ev, rdy_ev, iso_ev, idd,
                           *a_ev.values(), *q_ev.values()]
             for te, _ in ev]
    marks += [s_dn1 + 1e-9 + d for d in np.linspace(-0.5e-9, 0.5e-9, 11)]
    grid = [np.linspace(0, STOP, 400)]
    grid += [np.array([m - EDGE / 2, m, m + EDGE / 2]) for m in marks]
    t = np.unique(np.clip(np.concatenate(grid), 0, STOP))
    cols = {
        "time": t,
        "v(vdd)": np.full_like(t, VDD),
        "v(clk)": ramp_wave(t, clk_ev, 0, VDD),
        "v(ce)": ramp_wave(t, ce_ev, 0, VDD),
        "v(we)": ramp_wave(t, we_ev, 0, VDD),
        **{f"v(a{i})": ramp_wave(t, a_ev[i], 0, VDD) for i in range(4)},
        "v(rst_n)": ramp_wave(t, rst_ev, 0, VDD),
        "v(ready)": ramp_wave(t, rdy_ev, 0, VDD),
        "v(s_req)": ramp_wave(t, s_ev, 0, VDD),
        "v(xm.xtop.iso)": ramp_wave(t, iso_ev, 1, VDD),
        "i(vdd)": ramp_wave(t, idd[1:], idd[0][1], 1.0),
        **{f"v(q{b})": ramp_wave(t, q_ev[b], 0, VDD) for b in range(P.BITS)},
        Q1: VDD - bump(t, s_dn1 + 1e-9, dips[0]),
        Q1B: VDD - bump(t, s_dn1 + 1e-9, dips[1]),
        Q0: bump(t, s_dn1 + 1e-9, rises[0]),
        Q0B: bump(t, s_dn1 + 1e-9, rises[1]),
    }
    names = [n for n in cols if n not in omit]
    return write(path, names, [cols[n] for n in names])


def figures(path):
    return sleep.figures(wave.read(path))


def test_clean_record_known_wake(tmp_path):
    # bit 15 is the slowest: 2.0 + 1.1 ns after edge 122; S released at edge 121 + 0.35 ns
    f = figures(sleep_record(tmp_path / "sleep.txt", bit_delay={15: 1.1e-9}))
    assert f["errors"] == 0 and f["reset_errors"] == 0 and f["blocked_errors"] == 0
    assert f["wake_ns"] == pytest.approx(1220 + 3.1 - 1210.35, abs=0.01)   # 12.75 ns
    assert f["sleep_ns"] == pytest.approx(1010.0, abs=0.01)


@pytest.mark.parametrize("slow", [0, 15])
def test_wake_takes_the_last_bit_either_way(tmp_path, slow):
    other = 15 - slow
    f = figures(sleep_record(tmp_path / "sleep.txt", bit_delay={slow: 2.5e-9, other: 0.5e-9}))
    assert f["wake_ns"] == pytest.approx(1220 + 4.5 - 1210.35, abs=0.01)


def test_a_bit_that_never_changes_gives_no_wake_and_an_error(tmp_path):
    # bit 6 of word 15 is 0; Q held 1 from word 14, and keeps it
    f = figures(sleep_record(tmp_path / "sleep.txt", stuck={(122, 6)}))
    assert f["wake_ns"] is None
    assert f["errors"] == 1 and f["reset_errors"] == 0


def test_a_held_back_first_read_gives_no_wake(tmp_path):
    # READY late: the host never read word 15 first; its 16 real bits count
    f = figures(sleep_record(tmp_path / "sleep.txt", drop={122}))
    assert f["wake_ns"] is None
    assert f["errors"] == 16


def test_a_held_back_read_in_the_sweep_counts_its_real_bits(tmp_path):
    # edge 130 reads word 7: bits 14 and 15 are real
    f = figures(sleep_record(tmp_path / "sleep.txt", drop={130}))
    assert f["errors"] == 2 and f["wake_ns"] is not None


def test_flips_count_on_real_bits_only(tmp_path):
    # edge 123 reads word 0 (bits 14, 15 real); edge 137 word 14 (all real)
    f = figures(sleep_record(tmp_path / "sleep.txt",
                             flips={(123, 3), (123, 15), (137, 2), (137, 9)}))
    assert f["errors"] == 3 and f["reset_errors"] == 0
    assert f["wake_ns"] is not None


def test_reset_errors_apart_from_retention(tmp_path):
    f = figures(sleep_record(tmp_path / "sleep.txt", flips={(143, 14), (143, 0), (143, 1)}))
    assert f["reset_errors"] == 3 and f["errors"] == 0


def test_slow_first_read_is_wrong_data(tmp_path):
    # data after the latch closed: every bit of the first read is late
    f = figures(sleep_record(tmp_path / "sleep.txt", access=9.8e-9))
    assert f["wake_ns"] is None and f["errors"] > 16


@pytest.mark.parametrize("dips,rises", [((0.10, 0.15), (0.05, 0.02)), ((0.15, 0.10), (0.02, 0.05))])
def test_stored_extremes_take_the_worst_either_way(tmp_path, dips, rises):
    f = figures(sleep_record(tmp_path / "sleep.txt", dips=dips, rises=rises))
    assert f["wake_q1_min_v"] == pytest.approx(VDD - 0.15, abs=1e-3)
    assert f["wake_q0_max_v"] == pytest.approx(0.05, abs=1e-3)


def test_stored_extremes_on_the_extracted_names(tmp_path):
    path = sleep_record(tmp_path / "sleep.txt", dips=(0.20, 0.10), rises=(0.03, 0.07))
    head, rest = path.read_text().split("\n", 1)
    path.write_text(head.replace(".q)", "_q)").replace(".qb)", "_qb)") + "\n" + rest)
    f = figures(path)
    assert f["wake_q1_min_v"] == pytest.approx(VDD - 0.20, abs=1e-3)
    assert f["wake_q0_max_v"] == pytest.approx(0.07, abs=1e-3)


def test_short_sleep_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="under 1 us"):
        figures(sleep_record(tmp_path / "sleep.txt", sleep_edges=(20, 110)))


def test_no_reset_pulse_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="RST_N"):
        figures(sleep_record(tmp_path / "sleep.txt", reset=False))


def test_missing_s_req_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        figures(sleep_record(tmp_path / "sleep.txt", omit={"v(s_req)"}))


# accesses presented while READY = 0

def test_blocked_read_that_changed_q_counts_its_bits(tmp_path):
    # the wake edge's blocked read of word 13 moved three Q bits; the read of
    # word 15 at edge 122 still sets Q right, so only blocked_errors sees it
    f = figures(sleep_record(tmp_path / "sleep.txt", landed={(121, 0), (121, 7), (121, 12)}))
    assert f["blocked_errors"] == 3
    assert f["errors"] == 0 and f["reset_errors"] == 0


@pytest.mark.parametrize("landed", [
    {(120, 0), (120, 1), (120, 2), (152, 9)},     # 3 bits at the wake, 1 after the reset
    {(121, 9), (151, 0), (151, 1), (151, 2)},     # 1 bit at the wake, 3 after the reset
])
def test_blocked_reads_count_every_run_either_way(tmp_path, landed):
    f = figures(sleep_record(tmp_path / "sleep.txt", landed=landed))
    assert f["blocked_errors"] == 4


def test_blocked_read_that_changed_q_and_back_counts(tmp_path):
    # bit 5 toggled at edge 120 and back at 121: the same level at both ends
    f = figures(sleep_record(tmp_path / "sleep.txt", landed={(120, 5), (121, 5)}))
    assert f["blocked_errors"] == 1


@pytest.mark.parametrize("word,reset_errors", [(3, 2), (5, 0)])
def test_blocked_write_that_landed_counts_real_bits_only(tmp_path, word, reset_errors):
    # the complement read back: all 16 Q bits wrong, bits 14 and 15 real;
    # word 3 is read back at edge 144, inside the reads after the reset
    f = figures(sleep_record(tmp_path / "sleep.txt", written={word}))
    assert f["blocked_errors"] == 2
    assert f["reset_errors"] == reset_errors and f["errors"] == 0


@pytest.mark.parametrize("flip,counts", [
    ((126, 15), ("errors",)),                        # word 3 read before its blocked write
    ((144, 15), ("reset_errors", "blocked_errors")),  # word 3 read after it
    ((128, 14), ("errors",)),                        # word 5 read before its blocked write
    ((149, 14), ("blocked_errors",)),                # word 5 read after it
])
def test_blocked_write_takes_the_next_read_of_its_word(tmp_path, flip, counts):
    f = figures(sleep_record(tmp_path / "sleep.txt", flips={flip}))
    for name in ("errors", "reset_errors", "blocked_errors"):
        assert f[name] == (1 if name in counts else 0), name


def test_blocked_write_without_a_later_read_counts_its_real_bits(tmp_path):
    f = figures(sleep_record(tmp_path / "sleep.txt", drop={149}))
    assert f["blocked_errors"] == 2


@pytest.mark.parametrize("unforced", [
    set(FORCED),                  # no forced access at all
    {146, 147, 148},              # no blocked write at a wake edge
    {151, 152},                   # no blocked read after a reset
    {151},                        # no blocked read before the reset
    {121},                        # the read run stops before the wake edge
    {142},                        # the write run stops before the first edge after the reset
])
def test_missing_forced_accesses_fail(tmp_path, unforced):
    with pytest.raises(wave.WaveError, match="blocked"):
        figures(sleep_record(tmp_path / "sleep.txt", unforced=unforced))


# blocked reads around a reset, which clears Q

def test_blocked_read_around_a_reset_that_does_not_clear_q_counts(tmp_path):
    # Q keeps word 5's 0xAAAA through the reset at 1515 ns: its eight ones count
    f = figures(sleep_record(tmp_path / "sleep.txt", clear=False))
    assert f["blocked_errors"] == 8
    assert f["errors"] == 0 and f["reset_errors"] == 0


def test_q_cleared_after_the_release_counts(tmp_path):
    # the clear lands 2.5 ns after the fall of RST_N, past its release
    f = figures(sleep_record(tmp_path / "sleep.txt", clear_delay=2.5e-9))
    assert f["blocked_errors"] == 8


def test_q_between_levels_at_the_release_counts(tmp_path):
    # bit 1 sits at 0.3 x VDD around the release and reaches 0 later, never crossing VDD/2
    path = sleep_record(tmp_path / "sleep.txt")
    names, data = wave.table(path)
    near = (data[:, 0] >= RST2_HIGH - EDGE) & (data[:, 0] <= RST2_HIGH + EDGE)
    data[near, names.index("v(q1)")] = 0.3 * VDD
    write(path, names, list(data.T))
    assert figures(path)["blocked_errors"] == 1


@pytest.mark.parametrize("bit", [4, 5])
def test_blocked_read_after_the_reset_raising_a_bit_counts(tmp_path, bit):
    # Q is 0 after the reset, so the toggle at edge 152 raises either bit
    f = figures(sleep_record(tmp_path / "sleep.txt", landed={(152, bit)}))
    assert f["blocked_errors"] == 1


@pytest.mark.parametrize("landed,count", [
    ({(151, 0)}, 1),                        # bit 0 moved before the reset only
    ({(151, 0), (152, 0)}, 1),              # bit 0 fails both parts, counted once
    ({(151, 0), (151, 3), (152, 8)}, 3),
])
def test_blocked_read_before_and_after_the_reset(tmp_path, landed, count):
    f = figures(sleep_record(tmp_path / "sleep.txt", landed=landed))
    assert f["blocked_errors"] == count


# supply current while the reset parks the macro

def test_parked_current_known_constant(tmp_path):
    f = figures(sleep_record(tmp_path / "sleep.txt", idd=((0.0, -25e-6),)))
    assert f["reset_idd_ua"] == pytest.approx(25.0, rel=1e-3)


def test_parked_current_sign(tmp_path):
    # current into the source's + terminal is current the source takes in
    f = figures(sleep_record(tmp_path / "sleep.txt", idd=((0.0, 30e-6),)))
    assert f["reset_idd_ua"] == pytest.approx(-30.0, rel=1e-3)


def test_parked_current_takes_its_window_only(tmp_path):
    # 1 mA outside the window; 20 uA for 0.5 ns and 80 uA for 1.4 ns inside it
    start, stop = PARKED
    steps = ((0.0, -1e-3), (start - 0.5e-9, -20e-6), (start + 0.5e-9, -80e-6),
             (stop + EDGE / 2, -1e-3))
    f = figures(sleep_record(tmp_path / "sleep.txt", idd=steps))
    assert f["reset_idd_ua"] == pytest.approx((0.5 * 20 + 1.4 * 80) / 1.9, rel=2e-3)


def test_parked_current_left_out_when_iso_falls_inside(tmp_path):
    f = figures(sleep_record(tmp_path / "sleep.txt", iso_fall=1419e-9))
    assert f["reset_idd_ua"] is None and f["blocked_errors"] == 0


@pytest.mark.parametrize("column", ["i(vdd)", "v(xm.xtop.iso)"])
def test_missing_current_or_iso_fails(tmp_path, column):
    with pytest.raises(wave.WaveError, match=re.escape(column)):
        figures(sleep_record(tmp_path / "sleep.txt", omit={column}))


def test_missing_ready_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="ready"):
        figures(sleep_record(tmp_path / "sleep.txt", omit={"v(ready)"}))


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.sleep"], env=env,
                          capture_output=True, text=True, cwd=Path(__file__).parents[1])


def latch_samples():
    """ISO's fall after each release of RST_N, where the bench samples the latches."""
    return [edge(k) + ISO_FALL for k in (1, 142, 152)]


def test_main_prints_figures(tmp_path):
    sleep_record(tmp_path / "sleep.txt", bit_delay={15: 1.1e-9}, flips={(124, 15)})
    latch_record(tmp_path / "latch.txt", latch_samples(), vdd=VDD)
    r = run_main(tmp_path)
    assert r.returncode == 0, r.stderr
    values = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert values["errors"] == "1" and values["reset_errors"] == "0"
    assert values["blocked_errors"] == "0" and values["latches_uncleared"] == "0"
    assert float(values["wake_ns"]) == pytest.approx(12.75, abs=0.01)
    assert float(values["reset_idd_ua"]) == pytest.approx(IDD * 1e6, rel=1e-3)


def test_main_prints_uncleared_latches(tmp_path):
    sleep_record(tmp_path / "sleep.txt")
    latch_record(tmp_path / "latch.txt", latch_samples(), vdd=VDD,
                 values={(0, "xm.xtop.xwd2.m"): VDD / 2, (2, "xm.xtop.xctl.cel"): VDD})
    r = run_main(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "latches_uncleared = 2" in r.stdout.splitlines()


def test_main_prints_no_wake_when_a_bit_stays(tmp_path):
    sleep_record(tmp_path / "sleep.txt", stuck={(122, 0)})
    latch_record(tmp_path / "latch.txt", latch_samples(), vdd=VDD)
    r = run_main(tmp_path)
    assert r.returncode == 0 and "wake_ns" not in r.stdout and "errors = 1" in r.stdout


def test_main_prints_no_contention_when_iso_falls_early(tmp_path):
    sleep_record(tmp_path / "sleep.txt", iso_fall=1419e-9)
    latch_record(tmp_path / "latch.txt", latch_samples(), vdd=VDD)
    r = run_main(tmp_path)
    assert r.returncode == 0, r.stderr
    assert "reset_idd_ua" not in r.stdout and "blocked_errors = 0" in r.stdout


@pytest.mark.parametrize("samples", [latch_samples()[:2], None])
def test_main_fails_on_a_bad_latch_record(tmp_path, samples):
    # one sample short, or no latch record at all
    sleep_record(tmp_path / "sleep.txt")
    if samples is not None:
        latch_record(tmp_path / "latch.txt", samples, vdd=VDD)
    r = run_main(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_main_fails_without_record(tmp_path):
    r = run_main(tmp_path)
    assert r.returncode != 0 and "errors =" not in r.stdout


def test_main_fails_on_garbled_record(tmp_path):
    shutil.copy(CASES / "sleep_garbled.txt", tmp_path / "sleep.txt")
    r = run_main(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_main_fails_on_cut_record(tmp_path):
    shutil.copy(CASES / "sleep_cut.txt", tmp_path / "sleep.txt")
    r = run_main(tmp_path)
    assert r.returncode != 0 and r.stdout == ""
