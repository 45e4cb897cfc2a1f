"""Tests of the model's stage fit (measure/model_fit.py), the model bench's
netlist handling (tools/model_bench.py) and the model itself in Icarus."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit, wave
from tests.records import ramp_wave, write

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

VDD = 0.9
NS = 1e-9


def grid(stop=12 * NS, step=0.01 * NS):
    return np.arange(0, stop, step)


def fall(t, start, rate, v0=VDD):
    """Flat at v0, then a straight fall at rate (V/ns) from start (s), to 0."""
    return np.clip(v0 - rate * np.clip(t - start, 0, None) / NS, 0, None)


def record(tmp_path, name, columns):
    """A record of v(vdd) and the given columns, each a function of time."""
    t = grid()
    names = ["time", "v(vdd)"] + list(columns)
    cols = [t, np.full_like(t, VDD)] + [column(t) for column in columns.values()]
    return wave.read(write(tmp_path / name, names, cols))


# decoder

def test_decoder_known_delay(tmp_path):
    rec = record(tmp_path, "decoder.txt", {
        "v(clk)": lambda t: ramp_wave(t, [(2 * NS, 1)], 0, VDD),
        "v(rwl15)": lambda t: ramp_wave(t, [(3.05 * NS, 1)], 0, VDD)})
    assert model_fit.decoder_delay(rec) == pytest.approx(1.05, abs=0.005)


def test_decoder_takes_the_rise_of_rwl_not_its_fall(tmp_path):
    rec = record(tmp_path, "decoder.txt", {
        "v(clk)": lambda t: ramp_wave(t, [(2 * NS, 1)], 0, VDD),
        "v(rwl15)": lambda t: ramp_wave(t, [(2.5 * NS, 0), (3.05 * NS, 1)], 1, VDD)})
    assert model_fit.decoder_delay(rec) == pytest.approx(1.05, abs=0.005)


def test_decoder_without_a_wordline_fails(tmp_path):
    rec = record(tmp_path, "decoder.txt", {
        "v(clk)": lambda t: ramp_wave(t, [(2 * NS, 1)], 0, VDD),
        "v(rwl15)": lambda t: np.zeros_like(t)})
    with pytest.raises(model_fit.FitError):
        model_fit.decoder_delay(rec)


# bitline

def bitline_record(tmp_path, rate0, rate1, onset=0.2 * NS):
    rwl = 2 * NS
    return record(tmp_path, "bitline.txt", {
        "v(rwl15)": lambda t: ramp_wave(t, [(rwl, 1)], 0, VDD),
        "v(rbl0)": lambda t: fall(t, rwl + onset, rate0),
        "v(rbl1)": lambda t: fall(t, rwl + onset, rate1)})


def test_bitline_known_rate_onset_and_level(tmp_path):
    fit = model_fit.fit_bitline(bitline_record(tmp_path, 0.5, 0.5), "v(rbl0)", 0.3)
    assert fit["discharge_v_per_ns"] == pytest.approx(0.5, rel=0.01)
    assert fit["t_onset_ns"] == pytest.approx(0.2, abs=0.01)
    assert fit["v_precharge"] == pytest.approx(VDD, abs=1e-3)
    # the fitted line reaches 0.3 V 0.2 + 0.6 / 0.5 ns after RWL's 50 % point
    assert model_fit.fall_time(fit, 0.3) == pytest.approx(1.4, abs=0.01)


@pytest.mark.parametrize("rate0,rate1", [(0.5, 0.4), (0.4, 0.5)])
def test_bitline_takes_the_slower_line_in_either_order(tmp_path, rate0, rate1):
    fit = model_fit.slowest_bitline(bitline_record(tmp_path, rate0, rate1), 0.3)
    assert fit["discharge_v_per_ns"] == pytest.approx(0.4, rel=0.01)


def test_bitline_that_rises_fails(tmp_path):
    rec = record(tmp_path, "bitline.txt", {
        "v(rwl15)": lambda t: ramp_wave(t, [(2 * NS, 1)], 0, VDD),
        "v(rbl0)": lambda t: ramp_wave(t, [(2.5 * NS, 1)], 0, VDD)})
    with pytest.raises(model_fit.FitError):
        model_fit.fit_bitline(rec, "v(rbl0)", 0.3)


def test_bitline_missing_a_line_fails(tmp_path):
    rec = record(tmp_path, "bitline.txt", {
        "v(rwl15)": lambda t: ramp_wave(t, [(2 * NS, 1)], 0, VDD),
        "v(rbl0)": lambda t: fall(t, 2.2 * NS, 0.5)})
    with pytest.raises(wave.WaveError):
        model_fit.slowest_bitline(rec, 0.3)


def test_garbled_bitline_record_fails():
    with pytest.raises(wave.WaveError):
        wave.read(CASES / "model_bitline_garbled.txt")


# sense

def test_sense_known_trip_and_delay(tmp_path):
    # RBL falls at 0.5 V/ns from 2 ns: 0.3 V at 3.2 ns; SN rises there, Q 0.4 ns later
    rec = record(tmp_path, "sense.txt", {
        "v(rbl)": lambda t: fall(t, 2 * NS, 0.5),
        "v(xrs.sn)": lambda t: ramp_wave(t, [(3.2 * NS, 1)], 0, VDD),
        "v(q)": lambda t: ramp_wave(t, [(3.6 * NS, 1)], 0, VDD)})
    v_trip, t_sense = model_fit.sense_trip(rec)
    assert v_trip == pytest.approx(0.3, abs=0.005)
    assert t_sense == pytest.approx(0.4, abs=0.005)


def test_sense_that_never_trips_fails(tmp_path):
    rec = record(tmp_path, "sense.txt", {
        "v(rbl)": lambda t: fall(t, 2 * NS, 0.5),
        "v(xrs.sn)": lambda t: np.zeros_like(t),
        "v(q)": lambda t: np.zeros_like(t)})
    with pytest.raises(model_fit.FitError):
        model_fit.sense_trip(rec)


# transistor path

def path_record(tmp_path, q0, q1, start=(0, 0)):
    return record(tmp_path, "path.txt", {
        "v(clk)": lambda t: ramp_wave(t, [(2 * NS, 1)], 0, VDD),
        "v(q0)": lambda t: ramp_wave(t, [(2 * NS + q0, 1)] if q0 else [], start[0], VDD),
        "v(q1)": lambda t: ramp_wave(t, [(2 * NS + q1, 1)] if q1 else [], start[1], VDD)})


@pytest.mark.parametrize("q0,q1", [(2.9 * NS, 3.0 * NS), (3.0 * NS, 2.9 * NS)])
def test_path_takes_the_later_bit_in_either_order(tmp_path, q0, q1):
    assert model_fit.path_access(path_record(tmp_path, q0, q1)) == pytest.approx(3.0, abs=0.005)


def test_path_with_a_bit_that_never_rises_gives_none(tmp_path):
    assert model_fit.path_access(path_record(tmp_path, 2.9 * NS, None)) is None


def test_path_with_a_bit_already_high_gives_none(tmp_path):
    assert model_fit.path_access(path_record(tmp_path, 2.9 * NS, 3.0 * NS, start=(0, 1))) is None


# the model's equation and its parameter file

def test_access_time_and_error_known_answer():
    params = model_fit.read_params(CASES / "model_params_known.txt")
    assert model_fit.access_time(params) == pytest.approx(2.5)
    assert model_fit.error_pct(2.5, 2.0) == pytest.approx(25.0)
    assert model_fit.error_pct(1.5, 2.0) == pytest.approx(25.0)


def test_error_against_no_transistor_figure_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.error_pct(2.5, 0.0)


def test_parameter_file_round_trip(tmp_path):
    params = model_fit.read_params(CASES / "model_params_known.txt")
    model_fit.write_params(tmp_path / "p.txt", params, "ss")
    assert model_fit.read_params(tmp_path / "p.txt") == params


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_missing.txt", "no_such_file.txt"])
def test_bad_parameter_file_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.read_params(CASES / case)


def test_writing_an_incomplete_parameter_set_fails(tmp_path):
    params = model_fit.read_params(CASES / "model_params_known.txt")
    del params["v_trip"]
    with pytest.raises(model_fit.FitError):
        model_fit.write_params(tmp_path / "p.txt", params, "ss")


@pytest.mark.parametrize("case", ["leak_garbled.txt", "leak_state_lost.txt", "no_such_file.txt"])
def test_bad_leak_record_fails(case):
    with pytest.raises(model_fit.FitError):
        model_fit.leak_bit_pa(CASES / case)


# the model in Icarus

def run_model_tb(tmp_path, params):
    vvp = tmp_path / "model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "benches/model/model_tb.sv"),
                    str(ROOT / "model/sram16x16.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}"],
                          capture_output=True, text=True)


def test_model_reads_after_its_access_time(tmp_path):
    r = run_model_tb(tmp_path, CASES / "model_params_known.txt")
    assert r.returncode == 0
    assert "access_ns = 2.5000" in r.stdout


@pytest.mark.parametrize("case", ["model_params_garbled.txt", "model_params_missing.txt", "no_such_file.txt"])
def test_model_stops_on_a_bad_parameter_file(tmp_path, case):
    r = run_model_tb(tmp_path, CASES / case)
    assert r.returncode != 0 and "access_ns" not in r.stdout


# the bench's handling of the extracted tile

def test_tile_nets_take_the_extraction_names():
    text = ".ic v(xt7.xc10.q)={vdd} v(xt7.xc10.qb)=0 v(xrs0.x)={vdd}"
    assert model_bench.tile_names(text) == ".ic v(xt7.xc10_q)={vdd} v(xt7.xc10_qb)=0 v(xrs0.x)={vdd}"


def test_extraction_is_told_from_the_netlist():
    assert model_bench.is_extracted("X2 VSS xc11_q xc11_rn VSS sg13_lv_nmos w=0.15u")
    assert not model_bench.is_extracted("XA qb q WBL WWL S SB VDD VSS ss_half")


def test_bench_outside_signoff_fails(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, str(ROOT / "tools/model_bench.py")], env=env,
                       capture_output=True, text=True, cwd=tmp_path)
    assert r.returncode != 0 and "access_ns" not in r.stdout

