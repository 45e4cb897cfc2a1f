"""Tests of tools/seq_sim.py: the figure lines of a transcript, and a bench
that fails, stops early or does not compile."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import seq_sim  # noqa: E402

CASES = Path(__file__).parent / "cases"


def transcript(name):
    return (CASES / name).read_text()


def test_known_answer():
    assert seq_sim.figures(transcript("seq_sim_known.log")) == {"failures": 2, "unknown_outputs": 7}


@pytest.mark.parametrize("name", ["seq_sim_unfinished.log", "seq_sim_no_unknown.log",
                                  "seq_sim_garbled.log", "seq_sim_twice.log"])
def test_bad_transcript_fails(name):
    with pytest.raises(seq_sim.BenchError):
        seq_sim.figures(transcript(name))


def test_empty_transcript_fails():
    with pytest.raises(seq_sim.BenchError):
        seq_sim.figures("")


def test_run_passes_the_figures_through(tmp_path):
    found = seq_sim.run(tmp_path, sources=["tests/cases/seq_sim_ok.sv"])
    assert found == {"failures": 3, "unknown_outputs": 1}
    assert (tmp_path / "seq_bench.log").is_file()


@pytest.mark.parametrize("bench, says", [("seq_sim_fatal.sv", "vvp exited"),
                                         ("seq_sim_early.sv", "did not finish"),
                                         ("seq_sim_broken.sv", "iverilog failed")])
def test_bench_that_fails_or_stops_early(tmp_path, bench, says):
    with pytest.raises(seq_sim.BenchError, match=says):
        seq_sim.run(tmp_path, sources=[f"tests/cases/{bench}"])


def test_missing_source(tmp_path):
    with pytest.raises(seq_sim.BenchError, match="no file"):
        seq_sim.run(tmp_path, sources=["tests/cases/no_such_bench.sv"])


def test_missing_simulator(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(seq_sim.BenchError, match="can't run iverilog"):
        seq_sim.run(tmp_path, sources=["tests/cases/seq_sim_early.sv"])


def test_command_needs_a_folder():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    out = subprocess.run([sys.executable, "tools/seq_sim.py"], capture_output=True, text=True,
                         cwd=Path(__file__).parents[1], env=env)
    assert out.returncode != 0 and "failures =" not in out.stdout
