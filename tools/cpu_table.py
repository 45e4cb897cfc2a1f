#!/usr/bin/env python3
"""CPU seconds of each bench's runs under a signoff output folder, ngspice
decks and command benches: python3 tools/cpu_table.py [build/signoff]"""
import re
import sys
from collections import defaultdict
from pathlib import Path

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
# the CPU line that each command bench prints of itself and its children
COMMAND_CPU = re.compile(r"^(?:model: CPU ([0-9.]+) s\b"
                         r"|seq_sim: compile and run took ([0-9.]+) s of CPU"
                         r"|seq_flow: the flow and both timing sessions took ([0-9.]+) s of CPU)", re.M)


def run_seconds(log):
    """ngspice's own elapsed time of one single-thread run, or None."""
    found = ELAPSED.findall(Path(log).read_text(errors="replace"))
    return float(found[-1]) if found else None


def command_seconds(log):
    """CPU seconds that a command bench printed of its run, or None."""
    found = COMMAND_CPU.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    return float(next(v for v in found[-1] if v))


def table(top):
    """{(config, bench): [seconds or None, ...]} of every run.log and
    command.log below top."""
    runs = defaultdict(list)
    for log in sorted([*Path(top).glob("*/**/run.log"), *Path(top).glob("*/**/command.log")]):
        parts = log.relative_to(top).parts
        if "spec" not in parts:
            continue
        bench = parts[parts.index("spec") + 1]
        seconds = run_seconds(log) if log.name == "run.log" else command_seconds(log)
        runs[(parts[0], bench)].append(seconds)
    return runs


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff")
    if not top.is_dir():
        print(f"cpu_table: no folder {top}", file=sys.stderr)
        return 1
    runs = table(top)
    if not runs:
        print(f"cpu_table: no run.log or command.log under {top}", file=sys.stderr)
        return 1
    total = 0.0
    print(f"{'configuration':32} {'bench':12} {'runs':>5} {'seconds':>9} {'no time':>8}")
    for (config, bench), secs in sorted(runs.items()):
        known = [s for s in secs if s is not None]
        total += sum(known)
        print(f"{config:32} {bench:12} {len(secs):5d} {sum(known):9.0f} {len(secs) - len(known):8d}")
    print(f"{'simulation runs in all':51} {total:9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
