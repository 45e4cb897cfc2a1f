"""Tests of the latch row's measure (measure/latch.py)."""
import pytest

from measure import latch, wave
from tests.records import latch_record

VDD = 0.9
RELEASES = [4e-9, 1417e-9, 1517e-9]
SAMPLES = [10.4819e-9, 1420.43e-9, 1520.43e-9]


def count(path, releases=RELEASES):
    return latch.figure(path, releases)


def replace(path, old, new, times=1):
    text = path.read_text()
    assert text.count(old) >= times
    path.write_text(text.replace(old, new, times))
    return path


def test_table_holds_every_storage_pair():
    assert len(latch.PAIRS) == 55 and len(latch.NODES) == 110
    assert all({a[1], b[1]} == {0, 1} for a, b in latch.PAIRS)
    assert latch.NODES["xm.xtop.xwd3.m"] == 0 and latch.NODES["xm.xtop.xwd3.b"] == 1
    assert latch.NODES["xm.xtop.xrs15.x"] == 1 and latch.NODES["xm.xtop.xctl.a3y"] == 0


def test_all_cleared_gives_zero(tmp_path):
    assert count(latch_record(tmp_path / "latch.txt", SAMPLES)) == 0


@pytest.mark.parametrize("node", ["xm.xtop.xwd0.m", "xm.xtop.xwd9.b", "xm.xtop.xrs4.y",
                                  "xm.xtop.xctl.cex", "xm.xtop.xctl.a2y"])
def test_one_latch_undecided_gives_one(tmp_path, node):
    path = latch_record(tmp_path / "latch.txt", SAMPLES, values={(1, node): VDD / 2})
    assert count(path) == 1


def test_one_latch_in_the_opposite_state_gives_one(tmp_path):
    flipped = {(2, "xm.xtop.xrs6.x"): 0.0, (2, "xm.xtop.xrs6.y"): VDD}
    assert count(latch_record(tmp_path / "latch.txt", SAMPLES, values=flipped)) == 1


@pytest.mark.parametrize("first,last", [(0, 2), (2, 0)])
def test_counts_add_over_samples_either_way(tmp_path, first, last):
    # two latches off in one sample, one in the other
    off = {(first, "xm.xtop.xwd1.m2"): 0.3, (first, "xm.xtop.xctl.wel"): 0.5,
           (last, "xm.xtop.xwd1.a"): 0.8}
    assert count(latch_record(tmp_path / "latch.txt", SAMPLES, values=off)) == 3


def test_a_latch_off_in_two_samples_counts_twice(tmp_path):
    off = {(0, "xm.xtop.xctl.accl"): 0.6, (1, "xm.xtop.xctl.accl"): 0.6}
    assert count(latch_record(tmp_path / "latch.txt", SAMPLES, values=off)) == 2


@pytest.mark.parametrize("node,share,expected", [
    ("xm.xtop.xwd5.m2", 0.76, 0),    # cleared to VDD
    ("xm.xtop.xwd5.m2", 0.74, 1),
    ("xm.xtop.xwd5.m", 0.24, 0),     # cleared to VSS
    ("xm.xtop.xwd5.m", 0.26, 1),
])
def test_quarter_band_at_both_rails(tmp_path, node, share, expected):
    path = latch_record(tmp_path / "latch.txt", SAMPLES, values={(0, node): share * VDD})
    assert count(path) == expected


def test_band_follows_the_record_supply(tmp_path):
    # 0.3 V is inside a quarter of 1.32 V and outside a quarter of 0.9 V
    node = {(0, "xm.xtop.xrs2.y"): 0.3}
    assert count(latch_record(tmp_path / "a.txt", SAMPLES, vdd=1.32, values=node)) == 0
    assert count(latch_record(tmp_path / "b.txt", SAMPLES, vdd=0.9, values=node)) == 1


@pytest.mark.parametrize("old,new,message", [
    ("xm.xtop.xwd3.m 0\n", "xm.xtop.xwd3.m \n", "not a name and a value"),   # a failed meas
    ("xm.xtop.xwd3.m 0\n", "xm.xtop.xwd3.m failed\n", "not a number"),
    ("xm.xtop.xwd3.m 0\n", "xm.xtop.xwd3.m nan\n", "not finite"),
    ("sample 1.42043E-06\n", "sample\n", "not a name and a value"),
    ("xm.xtop.xwd3.m 0\n", "xm.xtop.xwd33.m 0\n", "not a latch node"),
])
def test_garbled_line_fails(tmp_path, old, new, message):
    path = replace(latch_record(tmp_path / "latch.txt", SAMPLES), old, new)
    with pytest.raises(wave.WaveError, match=message):
        count(path)


def test_missing_node_fails(tmp_path):
    path = latch_record(tmp_path / "latch.txt", SAMPLES)
    lines = path.read_text().splitlines()
    lines.remove("xm.xtop.xctl.a1x 0.9")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wave.WaveError, match="lacks 1 nodes"):
        count(path)


def test_repeated_node_fails(tmp_path):
    path = replace(latch_record(tmp_path / "latch.txt", SAMPLES),
                   "xm.xtop.xrs0.x 0.9\n", "xm.xtop.xrs0.x 0.9\nxm.xtop.xrs0.x 0.9\n")
    with pytest.raises(wave.WaveError, match="repeated"):
        count(path)


def test_missing_iso_fails(tmp_path):
    path = replace(latch_record(tmp_path / "latch.txt", SAMPLES), "iso 0.81\n", "", 1)
    with pytest.raises(wave.WaveError, match="iso"):
        count(path)


def test_iso_low_at_a_sample_fails(tmp_path):
    path = latch_record(tmp_path / "latch.txt", SAMPLES, iso=0.45)
    with pytest.raises(wave.WaveError, match="ISO is low"):
        count(path)


def test_missing_vdd_line_fails(tmp_path):
    path = replace(latch_record(tmp_path / "latch.txt", SAMPLES), "vdd 0.9\n", "")
    with pytest.raises(wave.WaveError, match="vdd"):
        count(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(wave.WaveError, match="missing"):
        count(tmp_path / "latch.txt")


@pytest.mark.parametrize("times", [SAMPLES[:2], SAMPLES + [1530e-9], []])
def test_wrong_sample_count_fails(tmp_path, times):
    with pytest.raises(wave.WaveError, match="samples for 3 releases"):
        count(latch_record(tmp_path / "latch.txt", times))


@pytest.mark.parametrize("times", [
    [3e-9, 1420.43e-9, 1520.43e-9],           # before the first release
    [10.48e-9, 1520.43e-9, 1525e-9],          # none after the second
])
def test_sample_outside_its_reset_fails(tmp_path, times):
    with pytest.raises(wave.WaveError, match="does not follow"):
        count(latch_record(tmp_path / "latch.txt", times))


def test_samples_out_of_order_fail(tmp_path):
    with pytest.raises(wave.WaveError, match="time order"):
        count(latch_record(tmp_path / "latch.txt", [SAMPLES[1], SAMPLES[0], SAMPLES[2]]))
