"""Tests of tools/cpu_table.py on run folders written here."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import cpu_table  # noqa: E402

TAIL = "Total analysis time (seconds) = {a}\nTotal elapsed time (seconds) = {e} \n"


def run(top, config, bench, name, text):
    folder = top / config / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_sums_each_bench_apart(tmp_path):
    run(tmp_path, "sram16x16", "march", "tt_vdd_0.9", TAIL.format(a=590.5, e=600.25))
    run(tmp_path, "sram16x16", "march", "ss_vdd_0.9", TAIL.format(a=700.0, e=710.0))
    run(tmp_path, "sram16x16", "read", "ss", TAIL.format(a=50.0, e=55.5))
    runs = cpu_table.table(tmp_path)
    assert sum(runs[("sram16x16", "march")]) == pytest.approx(1310.25)
    assert runs[("sram16x16", "read")] == [55.5]


def test_takes_the_last_time_of_a_log(tmp_path):
    run(tmp_path, "ss_tile", "tile", "ff", TAIL.format(a=1, e=2) + TAIL.format(a=30, e=31))
    assert cpu_table.table(tmp_path)[("ss_tile", "tile")] == [31.0]


def test_run_without_a_time_is_counted_apart(tmp_path):
    run(tmp_path, "sram16x16", "sleep", "ss_vdd_0.9", "doAnalyses: TRAN: Timestep too small\n")
    assert cpu_table.table(tmp_path)[("sram16x16", "sleep")] == [None]
    out = subprocess.run([sys.executable, "tools/cpu_table.py", str(tmp_path)], capture_output=True,
                         text=True, cwd=Path(__file__).parents[1])
    assert out.returncode == 0 and out.stdout.splitlines()[1].split()[-1] == "1"


@pytest.mark.parametrize("make", [lambda p: None, lambda p: (p / "empty").mkdir()])
def test_missing_runs_fail(tmp_path, make):
    make(tmp_path)
    out = subprocess.run([sys.executable, "tools/cpu_table.py", str(tmp_path / "empty")],
                         capture_output=True, text=True, cwd=Path(__file__).parents[1])
    assert out.returncode == 1


def command(top, config, bench, name, text):
    folder = top / config / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_command_benches_are_counted(tmp_path):
    command(tmp_path, "sram16x16", "model", "tt", "model: corner tt, tile extracted\n"
            "access_ns = 0.87\nmodel: CPU 14.5 s (decoder 3.0 s, sense 1.5 s)\n")
    command(tmp_path, "sram16x16", "seq_sim", "tt", "failures = 0\n"
            "seq_sim: compile and run took 0.72 s of CPU, transcript in x\n")
    command(tmp_path, "sram16x16", "seq_flow", "tt", "route_violations = 0\n"
            "seq_flow: the flow and both timing sessions took 75.3 s of CPU, logs in y\n")
    run(tmp_path, "sram16x16", "read", "ss", TAIL.format(a=50.0, e=55.5))
    runs = cpu_table.table(tmp_path)
    assert runs[("sram16x16", "model")] == [14.5]
    assert runs[("sram16x16", "seq_sim")] == [0.72]
    assert runs[("sram16x16", "seq_flow")] == [75.3]
    out = subprocess.run([sys.executable, "tools/cpu_table.py", str(tmp_path)], capture_output=True,
                         text=True, cwd=Path(__file__).parents[1])
    assert out.returncode == 0
    assert float(out.stdout.splitlines()[-1].split()[-1]) == pytest.approx(14.5 + 0.72 + 75.3 + 55.5, abs=1)


def test_command_without_its_cpu_line_is_counted_apart(tmp_path):
    command(tmp_path, "sram16x16", "model", "ff", "model: corner ff\nmodel: ngspice failed\n")
    assert cpu_table.table(tmp_path)[("sram16x16", "model")] == [None]
