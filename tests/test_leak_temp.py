import pytest

from measure import leak_temp, wave


def test_crossing_known_answer():
    # ratio 2 at 0 C, 0.5 at 40 C: log ratio crosses zero half way
    assert leak_temp.crossing([0, 40], [200, 50], [100, 100]) == pytest.approx([20.0])


def test_crossing_off_centre():
    # ratio 4 at 0 C, 0.5 at 30 C: log2 ratio 2 then -1, zero at 20 C
    assert leak_temp.crossing([0, 30], [400, 50], [100, 100]) == pytest.approx([20.0])


def test_crossing_either_direction_and_order():
    a = leak_temp.crossing([0, 30, 60], [50, 100, 400], [100, 100, 100])
    b = leak_temp.crossing([60, 0, 30], [400, 50, 100], [100, 100, 100])
    assert a == b == pytest.approx([30.0])


def test_no_crossing():
    assert leak_temp.crossing([-20, 85], [10, 20], [100, 200]) == []


def test_cell_and_ref_not_swapped():
    # the sleepy cell leaks more when cold: the crossing is where it stops doing so
    cold_high = leak_temp.crossing([-20, 85], [300, 400], [100, 1600])
    assert len(cold_high) == 1 and -20 < cold_high[0] < 85


@pytest.mark.parametrize("args", [
    ([0], [1], [1]),
    ([0, 10], [1, -1], [1, 1]),
    ([0, 0], [1, 2], [2, 1]),
    ([0, 10], [1, 2], [1]),
])
def test_bad_input_fails(args):
    with pytest.raises(wave.WaveError):
        leak_temp.crossing(*args)


def test_collect_reads_logs(tmp_path):
    d = tmp_path / "tt_temp_-20.0"
    d.mkdir()
    (d / "post.log").write_text("leak: remark\nss_bit_pa = 50\ntile_bit_pa = 49\nref_bit_pa = 100\n")
    runs = leak_temp.collect([f"tt:{d / 'post.log'}"])
    assert runs == {"tt": [(-20.0, 50.0, 49.0, 100.0)]}


def test_collect_missing_figure_fails(tmp_path):
    d = tmp_path / "ff_temp_85.0"
    d.mkdir()
    (d / "post.log").write_text("ss_bit_pa = 50\nref_bit_pa = 100\n")
    with pytest.raises(wave.WaveError):
        leak_temp.collect([f"ff:{d / 'post.log'}"])


def test_collect_garbled_fails(tmp_path):
    d = tmp_path / "ff_temp_85.0"
    d.mkdir()
    (d / "post.log").write_text("ss_bit_pa = fifty\n")
    with pytest.raises(wave.WaveError):
        leak_temp.collect([f"ff:{d / 'post.log'}"])
    with pytest.raises(wave.WaveError):
        leak_temp.collect([f"ff:{tmp_path / 'none' / 'post.log'}"])
