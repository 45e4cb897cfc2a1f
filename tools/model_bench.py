"""The model bench, run by signoff once a corner (doc/model.rst)."""
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import logic, model_fit, wave  # noqa: E402

DECKS = ROOT / "benches" / "model"
SENSE_RUNS = 4       # the sense bench at most this often while the trip settles
TRIP_SETTLED = 2e-3  # V between the last two trips
MODEL_CHECK = 2e-3   # ns between Icarus's access time and the parameters' sum

LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small", re.I | re.M)


class BenchError(Exception):
    """A simulation or a tool that failed."""


def tile_names(text):
    """Inner nets of the extracted tile, as Magic names them: xt7.xc10.q
    becomes xt7.xc10_q."""
    return re.sub(r"\.(xc[01][01])\.(qb?)\)", r".\1_\2)", text)


def is_extracted(netlist):
    """True if the netlist's ss_tile is the extraction (flat nets xcRC_q)."""
    return re.search(r"\bxc[01][01]_q\b", netlist) is not None


class Runner:
    def __init__(self, folder, extracted):
        self.folder = folder
        self.extracted = extracted
        self.cpu = {}

    def child_cpu(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def run(self, name, command, log):
        start = self.child_cpu()
        with open(self.folder / log, "w") as out:
            rc = subprocess.run(command, cwd=self.folder, stdout=out, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(ROOT))).returncode
        self.cpu[name] = self.cpu.get(name, 0.0) + self.child_cpu() - start
        text = (self.folder / log).read_text(errors="replace")
        if rc != 0:
            raise BenchError(f"{name}: {command[0]} exited with {rc} (see {self.folder / log})")
        return text

    def spice(self, name, deck_text, record):
        """Run one deck in the run folder; the record it writes, read."""
        if self.extracted:
            deck_text = tile_names(deck_text)
        (self.folder / f"{name}.sp").write_text(deck_text)
        (self.folder / record).unlink(missing_ok=True)
        log = self.run(name, ["ngspice", "-b", f"{name}.sp"], f"{name}.log")
        bad = LOG_ERRORS.search(log)
        if bad:
            raise BenchError(f"{name}: ngspice reported '{bad.group(0).strip()}' (see {name}.log)")
        try:
            return wave.read(self.folder / record)
        except wave.WaveError as e:
            raise BenchError(f"{name}: {e}") from None


def leak_deck():
    """benches/leak.sp with the kit and the cells included, as signoff runs it."""
    title, rest = (ROOT / "benches" / "leak.sp").read_text().split("\n", 1)
    return f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n{rest}"


def settle_trip(runner, bitline):
    """Fit the bitline to the sense's trip and the sense at the fitted rate,
    in turn, until the trip settles: (bitline fit, v_trip, t_sense_ns)."""
    vdd = logic.supply(bitline)
    v_end = vdd / 2
    sense_deck = (DECKS / "sense.sp").read_text()
    previous = None
    for _ in range(SENSE_RUNS):
        fit = model_fit.slowest_bitline(bitline, v_end)
        (runner.folder / "ramp.sp").write_text(f".param rate={fit['discharge_v_per_ns']:.6g}\n")
        v_trip, t_sense = model_fit.sense_trip(runner.spice("sense", sense_deck, "sense.txt"))
        if previous is not None and abs(v_trip - previous) < TRIP_SETTLED:
            return fit, v_trip, t_sense
        previous = v_end = v_trip
    raise model_fit.FitError(f"the sense's trip did not settle in {SENSE_RUNS} runs (last {v_trip:.4g} V)")


def icarus(runner, params_path):
    """The model's access time in Icarus, ns."""
    vvp = runner.folder / "model_tb.vvp"
    runner.run("icarus", ["iverilog", "-g2012", "-Wall", "-o", str(vvp),
                          str(DECKS / "model_tb.sv"), str(ROOT / "model" / "sram16x16.sv")],
               "iverilog.log")
    out = runner.run("icarus", ["vvp", "-n", str(vvp), f"+model_params={params_path}"], "vvp.log")
    found = re.findall(r"^access_ns = (\S+)$", out, re.M)
    if len(found) != 1:
        raise BenchError(f"icarus: no single 'access_ns = ' line (see {runner.folder / 'vvp.log'})")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"icarus: access_ns is {found[0]!r}") from None


def measure_corner(runner, corner):
    """Every simulation of one corner, printing each figure once measured."""
    folder = runner.folder

    # stages
    t_decode = model_fit.decoder_delay(runner.spice("decoder", (DECKS / "decoder.sp").read_text(), "decoder.txt"))
    wave.figure("decode_ns", t_decode)
    bitline = runner.spice("bitline", (DECKS / "bitline.sp").read_text(), "bitline.txt")
    fit, v_trip, t_sense = settle_trip(runner, bitline)
    wave.figure("onset_ns", fit["t_onset_ns"])
    wave.figure("discharge_v_per_ns", fit["discharge_v_per_ns"])
    wave.figure("bitline_fit_rms_mv", fit["rms_mv"])
    wave.figure("trip_v", v_trip)
    wave.figure("bitline_ns", model_fit.fall_time(fit, v_trip))
    wave.figure("sense_ns", t_sense)
    runner.spice("leak", leak_deck(), "leak.txt")
    leak_pa = model_fit.leak_bit_pa(folder / "leak.txt")
    wave.figure("leak_bit_pa", leak_pa)

    # the model
    params = dict(fit, t_decode_ns=t_decode, v_trip=v_trip, t_sense_ns=t_sense, leak_bit_pa=leak_pa)
    params_path = folder / "model_params.txt"
    model_fit.write_params(params_path, params, corner)
    model_ns = icarus(runner, params_path)
    if abs(model_ns - model_fit.access_time(params)) > MODEL_CHECK:
        raise BenchError(f"icarus: access {model_ns:.4f} ns, the parameters give "
                         f"{model_fit.access_time(params):.4f} ns")
    wave.figure("access_ns", model_ns)

    # the transistors
    path_ns = model_fit.path_access(runner.spice("path", (DECKS / "path.sp").read_text(), "path.txt"))
    if path_ns is None:
        print("model: the transistor read path did not read 1 at the far row", file=sys.stderr)
        return
    wave.figure("transistor_access_ns", path_ns)
    wave.figure("access_err_pct", model_fit.error_pct(model_ns, path_ns))


def main():
    missing = [k for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
               if not os.environ.get(k)]
    if missing:
        print(f"model: {', '.join(missing)} not set; signoff runs this bench", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except OSError as e:
        print(f"model: needs signoff's run folder, header and netlist ({e})", file=sys.stderr)
        return 2
    runner = Runner(folder, is_extracted(netlist))
    print(f"model: corner {corner}, tile {'extracted' if runner.extracted else 'schematic'}")
    try:
        measure_corner(runner, corner)
        failure = None
    except (BenchError, model_fit.FitError, wave.WaveError) as e:
        failure = str(e)
    spent = ", ".join(f"{k} {v:.1f} s" for k, v in runner.cpu.items())
    print(f"model: CPU {sum(runner.cpu.values()):.1f} s ({spent})", flush=True)
    if failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
