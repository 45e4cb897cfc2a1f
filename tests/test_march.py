"""Tests of the march measure (measure/march.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import march, program as P, wave
from tests.records import macro_record, ramp_wave

VDD = 1.2


def probed_nodes(dips=None, vdd=VDD):
    """Columns of the four probed cells' q and qb for the march program: each
    write to a probed word sets the cell 1 ns after its edge. dips: {(edge,
    word, bit): volts} pulls the written '1' node down by that much, as a
    1 ns triangle centred 1 ns after the write's falling edge."""
    ev = {cell: [] for cell in march.PROBED}
    for k, c in P.cycle_edges(P.march()):
        if c.op == "W":
            for (word, bit) in march.PROBED:
                if word == c.addr:
                    ev[(word, bit)].append((k, (c.data >> bit) & 1))

    def columns(cell):
        name = march.PROBED[cell]

        def q_of(t, inverse):
            events = [((P.edge_time(k) + 1.0) * 1e-9, lv ^ inverse) for k, lv in ev[cell]]
            y = ramp_wave(t, events, inverse, vdd)
            for (k, word, bit), depth in (dips or {}).items():
                if (word, bit) != cell:
                    continue
                lv = dict(ev[cell])[k]
                if lv ^ inverse:          # this node holds the written 1
                    t0 = (P.edge_time(k) + P.HIGH + 1.0) * 1e-9
                    y = y - depth * np.clip(1 - np.abs(t - t0) / 0.5e-9, 0, None)
            return y
        return [(f"v({name}.q)", lambda t: q_of(t, 0)), (f"v({name}.qb)", lambda t: q_of(t, 1))]
    return [col for cell in march.PROBED for col in columns(cell)]


def test_clean_march_reads_no_error(tmp_path):
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march()))
    assert march.errors(rec) == (0, 120)   # 60 real cells x 2 patterns


def test_each_real_flip_counts_once(tmp_path):
    # read 0 is word 0 (bits 14, 15 real), read 31 is word 15 of the inverse (all real)
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(),
                                 flips={(0, 15), (31, 3), (31, 4)}))
    assert march.errors(rec) == (3, 120)


def test_flip_of_a_lumped_bit_is_not_counted(tmp_path):
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(), flips={(0, 3)}))
    assert march.errors(rec) == (0, 120)


def test_data_after_the_sample_point_is_wrong(tmp_path):
    # data arriving after the latch closed (too slow a read) must not pass
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(), access_ns=9.8))
    wrong, checked = march.errors(rec)
    assert wrong > 30 and checked == 120


def test_mid_level_counts_as_error(tmp_path):
    path = macro_record(tmp_path / "march.txt", P.march())
    rec = wave.read(path)
    rec.data[:, rec.names.index("v(q15)")] = 0.6     # half of 1.2 V: neither 0 nor 1
    wrong, _ = march.errors(rec)
    assert wrong == 32   # bit 15 is real in all 32 reads


def test_missing_q_column_fails(tmp_path):
    path = macro_record(tmp_path / "march.txt", P.march())
    rec = wave.read(path)
    rec.names[rec.names.index("v(q7)")] = "v(x7)"
    with pytest.raises(wave.WaveError):
        march.errors(rec)


# the first write to word 14 is edge 16 (0x5555: bit 14 = 1, bit 15 = 0);
# word 15 at edge 17 (0xAAAA: bit 15 = 1); the inverse writes them at 48 and 49
def test_written_node_known_answer(tmp_path):
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(),
                                 extra=probed_nodes({(16, 14, 14): 0.5})))
    assert march.written_one_min(rec) == pytest.approx(VDD - 0.5, abs=0.01)


def test_clean_written_node_stays_at_the_rail(tmp_path):
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(), extra=probed_nodes()))
    assert march.written_one_min(rec) == pytest.approx(VDD, abs=1e-3)


@pytest.mark.parametrize("a,b", [(0.3, 0.6), (0.6, 0.3)])
def test_written_node_takes_the_worst_either_way(tmp_path, a, b):
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(),
                                 extra=probed_nodes({(17, 15, 15): a, (48, 14, 15): b})))
    assert march.written_one_min(rec) == pytest.approx(VDD - 0.6, abs=0.01)


def test_dip_on_the_node_holding_0_is_not_taken(tmp_path):
    # a dip on the written '0' side would be a swapped node: it must not count
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(), extra=probed_nodes()))
    i = rec.names.index("v(xm.xtop.xarr.xt7_7.xc00.qb)")   # word 14 bit 14 = 1 at edge 16: qb = 0
    assert march.written_one_min(rec) == pytest.approx(VDD, abs=1e-3)
    assert rec.data[:, i].min() == pytest.approx(0.0, abs=1e-6)


def extracted(cols):
    """The same columns as named where the tile is extracted (xc00_q)."""
    return [(name.replace(".q", "_q"), f) for name, f in cols]


def test_written_node_known_answer_on_the_extracted_names(tmp_path):
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(),
                                 extra=extracted(probed_nodes({(16, 14, 14): 0.5}))))
    assert "v(xm.xtop.xarr.xt7_7.xc00_q)" in rec.names
    assert march.written_one_min(rec) == pytest.approx(VDD - 0.5, abs=0.01)


def test_missing_probed_node_fails(tmp_path):
    cols = [c for c in probed_nodes() if c[0] != "v(xm.xtop.xarr.xt7_7.xc11.q)"]
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march(), extra=cols))
    with pytest.raises(wave.WaveError):
        march.written_one_min(rec)


def test_main_fails_without_record(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "measure.march"], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "errors =" not in r.stdout


def test_main_prints_figures(tmp_path):
    macro_record(tmp_path / "march.txt", P.march(), flips={(16, 14)},
                 extra=probed_nodes({(49, 15, 14): 0.25}))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "measure.march"], env=env, capture_output=True, text=True)
    assert r.returncode == 0
    assert "errors = 1" in r.stdout and "bits_checked = 120" in r.stdout
    low = float(r.stdout.split("written_one_min_v = ")[1].split()[0])
    assert low == pytest.approx(VDD - 0.25, abs=0.01)


def test_main_fails_without_probed_nodes(tmp_path):
    macro_record(tmp_path / "march.txt", P.march())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "measure.march"], env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "errors =" not in r.stdout


def test_supply_ignores_the_power_up_ramp(tmp_path):
    from measure import logic
    rec = wave.read(macro_record(tmp_path / "march.txt", P.march()))
    i = rec.names.index("v(vdd)")
    rec.data[:, i] = np.minimum(rec.t / 2e-9, 1.0) * VDD    # 0 to VDD over 2 ns
    assert logic.supply(rec) == pytest.approx(VDD, abs=1e-9)
    rec.data[:, i] = 0.1                                       # not a supply of this macro
    with pytest.raises(wave.WaveError):
        logic.supply(rec)
