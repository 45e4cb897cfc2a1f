#!/usr/bin/env python3
"""The seq_flow bench: the sleep sequencer through the stock OpenROAD flow
and a timing session at each library corner."""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow" / "sleep_seq"
CORNERS = ("slow", "fast")
STAGES = "ihp-sg13g2/sleep_seq/base"
FLOW_MINUTES = 20
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
SLACK_LINE = re.compile(r"^(setup_slack|hold_slack) = (.*)$")
TROUBLE = re.compile(r"^(Error|Warning|\[ERROR|\[WARNING)")


class FlowError(Exception):
    pass


def route_violations(text):
    """The detailed router's violation count after its last iteration."""
    lines = text.splitlines()
    if ROUTE_DONE not in lines:
        raise FlowError("the detailed router did not finish")
    found = [m.group(1) for m in map(ROUTE_LINE.search, lines[:lines.index(ROUTE_DONE)]) if m]
    if not found:
        raise FlowError("no violation count in the detailed router's log")
    if not re.fullmatch(r"\d+", found[-1]):
        raise FlowError(f"violation count is not a count: {found[-1]!r}")
    return int(found[-1])


def slacks(text):
    """(setup, hold) in ns from one timing session's log; FlowError on a
    warning or error of the session, or a missing, repeated or garbled line."""
    found = {}
    for line in text.splitlines():
        if TROUBLE.match(line):
            raise FlowError(f"timing session: {line.strip()}")
        m = SLACK_LINE.match(line.strip())
        if not m:
            continue
        name, value = m.groups()
        if name in found:
            raise FlowError(f"{name} printed twice")
        if not re.fullmatch(NUMBER, value.strip()):
            raise FlowError(f"{name} is not a number: {value!r}")
        found[name] = float(value)
    missing = [n for n in ("setup_slack", "hold_slack") if n not in found]
    if missing:
        raise FlowError("no " + ", ".join(missing) + " in the timing session")
    return found["setup_slack"], found["hold_slack"]


def tool(args, log, timeout, **kw):
    try:
        with open(log, "w") as out:
            done = subprocess.run(args, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=timeout, **kw)
    except OSError as e:
        raise FlowError(f"can't run {args[0]}: {e}") from e
    except subprocess.TimeoutExpired as e:
        raise FlowError(f"{args[0]} took more than {timeout} s, log in {log}") from e
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{args[0]} exited with {done.returncode}, log in {log}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"no file {path}")
    return path.read_text(errors="replace")


def run(folder):
    """The flow in folder/orfs through the final report, then one timing
    session for each corner. Returns the figures."""
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts")
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs, results = work / "logs" / STAGES, work / "results" / STAGES

    # one thread, and every output under the run's own folder
    make = ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    tool([*make, str(logs / "6_report.log")], folder / "flow.log", FLOW_MINUTES * 60, cwd=work)
    read(logs / "6_report.log")
    found = {"route_violations": route_violations(read(logs / "5_2_route.log"))}

    libraries = subprocess.run([*make, "-s", "print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"],
                               cwd=work, capture_output=True, text=True)
    for corner in CORNERS:
        key = f"{corner.upper()}_LIB_FILES: "
        files = [line[len(key):].split() for line in libraries.stdout.splitlines()
                 if line.startswith(key)]
        if libraries.returncode != 0 or len(files) != 1 or not files[0]:
            raise FlowError(f"the flow names no {corner} Liberty")
        env = dict(os.environ, SEQ_LIBS=" ".join(files[0]), SEQ_SDC=str(FLOW / "constraint.sdc"),
                   SEQ_ODB=str(results / "6_final.odb"), SEQ_SPEF=str(results / "6_final.spef"))
        for name in ("SEQ_ODB", "SEQ_SPEF"):
            read(Path(env[name]))
        log = folder / f"sta_{corner}.log"
        tool(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
              str(FLOW / "sta.tcl")], log, 300, cwd=work, env=env)
        setup, hold = slacks(read(log))
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


def main(argv):
    where = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not where:
        print("seq_flow: no SIGNOFF_DIR and no folder given", file=sys.stderr)
        return 2
    folder = Path(where).resolve()
    try:
        found = run(folder)
    except FlowError as e:
        print(f"seq_flow: {e}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_flow: the flow and both timing sessions took "
          f"{cpu.ru_utime + cpu.ru_stime:.1f} s of CPU, logs in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
