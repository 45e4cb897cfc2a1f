"""Read-window search of DR-8, outside CI: python3 tools/rwl_delay.py [--config CONFIG] [--step NS] [--max NS]"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import read_path, wave  # noqa: E402

OUT = ROOT / "build" / "rwl_delay"
DECK = "benches/read_path.sp"


def config_copy(config):
    text = (ROOT / config).read_text()
    text, n = re.subn(rf'^deck = "{re.escape(DECK)}"$', f'deck = "build/rwl_delay/read_path.sp"', text, flags=re.M)
    if n != 1:
        raise RuntimeError(f"{config} has no bench with deck = \"{DECK}\"")
    path = OUT / "rwl_delay.toml"
    path.write_text(text)
    return path


def deck_copy(late_ns):
    text = (ROOT / DECK).read_text()
    text, n = re.subn(r"^\.param row_late=\S+$", f".param row_late={late_ns:g}n", text, flags=re.M)
    if n != 1:
        raise RuntimeError(f"{DECK} has no '.param row_late=' line")
    (OUT / "read_path.sp").write_text(text)


def run_step(late_ns, config):
    # the tile is extracted once the configuration gives it a layout
    deck_copy(late_ns)
    folder = OUT / f"late_{late_ns:.2f}"
    cmd = ["signoff", "sim", "-j", "1", str(config.relative_to(ROOT)), "read_path",
           "--corner", "ss", "--samples", "0", "--out", str(folder.relative_to(ROOT))]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"late_{late_ns:.2f}.log").write_text(r.stdout + r.stderr)
    records = list(folder.glob("spec/read_path/*/read_path.txt"))
    if len(records) != 1:
        raise RuntimeError(f"step {late_ns:g} ns: no single read_path record, see {OUT}/late_{late_ns:.2f}.log")
    rec = wave.read(records[0])
    half = rec["v(vdd)"][0] / 2
    edge = rec.crossings("v(clk)", half, "rise")[-1]
    rwl = rec.crossings("v(rwl15)", half, "rise", after=edge)
    out = read_path.measure(rec)
    out["rwl_ns"] = (rwl[0] - edge) * 1e9 if rwl else float("nan")
    out["netlist"] = r.stdout.strip().splitlines()[-1] if r.stdout.strip() else ""
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default="signoff/sram16x16.toml")
    ap.add_argument("--step", type=float, default=0.1, help="ns added to ROW15 each step")
    ap.add_argument("--max", type=float, default=3.0, help="ns at which to stop if the read still works")
    args = ap.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    config = config_copy(args.config)
    print(f"rwl_delay: read_path bench through {args.config}, ss 0.9 V -20 C, no mismatch")
    print("ROW15 later (ns) | RWL15 50 % after CLK (ns) | access_ns | margin_ns")
    for k in range(round(args.max / args.step) + 1):
        late = k * args.step
        out = run_step(late, config)
        if k == 0:
            print(f"rwl_delay: {out['netlist']}")
        if "access_ns" not in out:
            print(f"{late:.2f} | {out['rwl_ns']:.3f} | read failed: Q {out['q_before']} at the edge, "
                  f"{out['q_after']} after the latch closed")
            return 0
        print(f"{late:.2f} | {out['rwl_ns']:.3f} | {out['access_ns']:.3f} | {out['margin_ns']:.3f}", flush=True)
    print(f"rwl_delay: the read still works with ROW15 {args.max:g} ns later", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
