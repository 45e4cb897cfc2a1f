#!/usr/bin/env python3
"""Plot the read bench's measured read: CLK, RWL15, RBL15, the sense node
and Q15, with the access time marked.

Usage: python3 tools/plot_read.py READ.TXT OUT.PNG TITLE
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import logic, program as P, read, wave  # noqa: E402

TRACES = [("v(clk)", "CLK"), ("v(xm.xtop.rwl15)", "RWL15"), ("v(xm.xtop.rbl15)", "RBL15"),
          ("v(xm.xtop.xrs15.sn)", "sense node"), ("v(q15)", "Q15")]


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    rec = wave.read(argv[1])
    figures = read.measure(rec)
    if "access_ns" not in figures:
        sys.exit(f"{argv[1]}: the read has no access time")
    vdd = logic.supply(rec)
    k = [k for k, c in P.cycle_edges(P.read()) if c.op == "R"][-1]
    t_edge = P.edge_time(k)
    t = rec.t * 1e9 - t_edge

    fig, axes = plt.subplots(len(TRACES), 1, figsize=(6.4, 6.0), sharex=True)
    for ax, (name, label) in zip(axes, TRACES):
        if name not in rec:
            sys.exit(f"{argv[1]}: no column {name}")
        ax.plot(t, rec[name], lw=1.0)
        ax.set_ylabel(label, rotation=0, ha="right", fontsize=8)
        ax.set_ylim(-0.1 * vdd, 1.15 * vdd)
        ax.axvline(figures["access_ns"], color="grey", lw=0.6, ls="--")
        ax.tick_params(labelsize=7)
    axes[0].set_title(f"{argv[3]}\naccess {figures['access_ns']:.2f} ns, "
                      f"margin to CLK fall {figures['margin_ns']:.2f} ns", fontsize=8)
    axes[-1].set_xlabel("time from CLK rising (ns)", fontsize=8)
    axes[-1].set_xlim(-1, P.PERIOD)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
