#!/usr/bin/env python3
"""Plot the sleep bench's wake from the 1 us sleep: CLK, S_REQ, S, READY and
the first read (word 15) on Q15 and Q0, with wake_ns marked.

Usage: python3 tools/plot_wake.py SLEEP.TXT OUT.PNG TITLE
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import logic, sleep, wave  # noqa: E402

BEFORE_NS = 15
AFTER_NS = 30


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    rec = wave.read(argv[1])
    figures = sleep.figures(rec)
    if figures["wake_ns"] is None:
        sys.exit(f"{argv[1]}: the wake has no wake_ns")
    vdd = logic.supply(rec)
    release = sleep.sleeps(rec, vdd)[0][1]
    traces = [("v(clk)", "CLK"), (sleep.s_req(rec), "S_REQ"), ("v(xm.xtop.s)", "S"),
              ("v(ready)", "READY"), ("v(q15)", "Q15"), ("v(q0)", "Q0")]
    t = (rec.t - release) * 1e9
    keep = (t > -BEFORE_NS) & (t < AFTER_NS)

    fig, axes = plt.subplots(len(traces), 1, figsize=(6.4, 6.0), sharex=True)
    for ax, (name, label) in zip(axes, traces):
        if name not in rec:
            sys.exit(f"{argv[1]}: no column {name}")
        ax.plot(t[keep], rec[name][keep], lw=1.0)
        ax.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        ax.set_ylim(-0.1 * vdd, 1.15 * vdd)
        ax.axvline(0, color="grey", lw=0.6)
        ax.axvline(figures["wake_ns"], color="grey", lw=0.6, ls="--")
        ax.tick_params(labelsize=7)
    axes[0].set_title(f"{argv[3]}\nwake to the last Q bit of word 15: "
                      f"{figures['wake_ns']:.2f} ns", fontsize=8)
    axes[-1].set_xlabel("time from the release of S_REQ (ns)", fontsize=8)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
