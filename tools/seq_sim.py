#!/usr/bin/env python3
"""The seq_sim bench: the sequencer's testbench in Icarus, in $SIGNOFF_DIR."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/seq/seq_bench.sv", "rtl/sleep_seq.sv", "model/sram16x16.sv"]
PARAMS = "tests/cases/seq_model_params.txt"
FIGURES = ("failures", "unknown_outputs")
FINISHED = "seq_bench finished"
LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(Exception):
    pass


def figures(text):
    """{name: count} of the bench's figure lines; BenchError if one is
    missing, repeated or not a count, or if the bench did not finish."""
    lines = text.splitlines()
    if FINISHED not in lines:
        raise BenchError("the bench did not finish")
    found = {}
    for line in lines[:lines.index(FINISHED)]:
        m = LINE.match(line.strip())
        if not m or m.group(1) not in FIGURES:
            continue
        name, value = m.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [n for n in FIGURES if n not in found]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    return found


def tool(args, **kw):
    try:
        return subprocess.run(args, capture_output=True, text=True, **kw)
    except OSError as e:
        raise BenchError(f"can't run {args[0]}: {e}") from e


def run(folder, sources=SOURCES, params=PARAMS):
    """Compile and run the bench in folder; the transcript goes to
    seq_bench.log there. Returns the figures."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seq_bench.vvp"
    paths = [str(ROOT / s) for s in sources]
    for p in [*paths, str(ROOT / params)]:
        if not Path(p).is_file():
            raise BenchError(f"no file {p}")
    # sleep_seq.sv has no timescale of its own and needs none (no delays)
    build = tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "seq_bench",
                  "-o", str(image), *paths])
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise BenchError("iverilog failed:\n" + build.stdout + build.stderr)
    if build.stderr.strip():
        print(build.stderr.strip(), file=sys.stderr)
    sim = tool(["vvp", "-n", str(image), f"+model_params={ROOT / params}"], cwd=folder)
    (folder / "seq_bench.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode}:\n" + sim.stdout[-2000:] + sim.stderr)
    shown = [line for line in sim.stdout.splitlines() if line.startswith("fail at")]
    if shown:
        print("\n".join(shown), file=sys.stderr)
    return figures(sim.stdout)


def main(argv):
    where = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("seq_sim: no SIGNOFF_DIR and no folder given", file=sys.stderr)
        return 2
    folder = Path(where).resolve()
    try:
        found = run(folder)
    except BenchError as e:
        print(f"seq_sim: {e}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_sim: compile and run took {cpu.ru_utime + cpu.ru_stime:.2f} s of CPU, "
          f"transcript in {folder / 'seq_bench.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
