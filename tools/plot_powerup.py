#!/usr/bin/env python3
"""Plot the read bench's power-up and its later reset: RST_N, ISO, VDDP and
the output latch of write driver 0 (M, M2).

Usage: python3 tools/plot_powerup.py READ.TXT OUT.PNG TITLE
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import logic, wave  # noqa: E402

TRACES = [("v(rst_n)", "RST_N"), ("v(xm.xtop.iso)", "ISO"), ("v(xm.xtop.vddp)", "VDDP"),
          ("v(xm.xtop.xwd0.m)", "M"), ("v(xm.xtop.xwd0.m2)", "M2")]
# power-up to the first edge after the release, and the reset after the read
WINDOWS = [(0.0, 14.0), (58.0, 72.0)]


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    rec = wave.read(argv[1])
    for name, _ in TRACES:
        rec[name]
    vdd = logic.supply(rec)
    t = rec.t * 1e9
    fig, axes = plt.subplots(len(TRACES), len(WINDOWS), figsize=(7.2, 6.0), sharex="col")
    for col, (t0, t1) in enumerate(WINDOWS):
        inside = (t >= t0) & (t <= t1)
        for row, (name, label) in enumerate(TRACES):
            ax = axes[row][col]
            ax.plot(t[inside], rec[name][inside], lw=1.0)
            ax.set_ylim(-0.1 * vdd, 1.15 * vdd)
            ax.tick_params(labelsize=7)
            if col == 0:
                ax.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        axes[-1][col].set_xlabel("time (ns)", fontsize=8)
        axes[-1][col].set_xlim(t0, t1)
    fig.suptitle(argv[3], fontsize=8)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
