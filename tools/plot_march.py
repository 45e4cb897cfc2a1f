#!/usr/bin/env python3
"""Plot the march's read-back: one row per read, one column per bit, each
real cell coloured by what it read (right 1, right 0, wrong), lumped bits
grey; beside it the Q waveforms of the two far bits.

Usage: python3 tools/plot_march.py RECORD [RECORD ...] OUT.png
Each RECORD is a march.txt written by the march bench (its run folder).
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import logic, march, program as P, wave  # noqa: E402


def grid(rec):
    vdd = logic.supply(rec)
    rows = []
    for k, c in P.cycle_edges(P.march()):
        if c.op != "R":
            continue
        q = logic.read_word(rec, (P.edge_time(k) + march.SAMPLE) * 1e-9, vdd)
        real = set(P.real_bits(c.addr))
        row = []
        for b in range(P.BITS):
            if b not in real:
                row.append(0.5)
            elif q[b] != (c.data >> b) & 1:
                row.append(-1)
            else:
                row.append(q[b])
        rows.append(row)
    return np.array(rows), vdd


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    recs = [wave.read(p) for p in argv[1:-1]]
    fig, axes = plt.subplots(2, len(recs), figsize=(4.2 * len(recs), 7), squeeze=False,
                             gridspec_kw={"height_ratios": [3, 1]})
    reads = [k for k, c in P.cycle_edges(P.march()) if c.op == "R"]
    cmap = matplotlib.colors.ListedColormap(["red", "white", "lightgrey", "black"])
    norm = matplotlib.colors.BoundaryNorm([-1.5, -0.5, 0.25, 0.75, 1.5], cmap.N)
    for i, (path, rec) in enumerate(zip(argv[1:-1], recs)):
        g, vdd = grid(rec)
        wrong, checked = march.errors(rec)
        ax = axes[0][i]
        ax.imshow(g[:, ::-1], cmap=cmap, norm=norm, aspect="auto", interpolation="nearest")
        ax.set_xticks(range(0, 16, 3))
        ax.set_xticklabels([str(15 - x) for x in range(0, 16, 3)])
        ax.set_xlabel("bit")
        ax.set_ylabel("read (16 words of checkerboard, then inverse)")
        ax.set_title(f"{vdd:.2f} V: {wrong} of {checked} wrong", fontsize=9)
        ax = axes[1][i]
        t = rec.t * 1e9
        # Q15 drawn 1.5 VDD above Q14: the two bits of the checkerboard
        # always differ, so they would hide each other
        for b, col, shift in ((15, "C0", 1.5 * vdd), (14, "C1", 0.0)):
            ax.plot(t, rec[f"v(q{b})"] + shift, col, lw=0.6, label=f"Q{b}")
        ax.set_yticks([0, vdd, 1.5 * vdd, 2.5 * vdd])
        ax.set_yticklabels(["0", f"{vdd:.2f}", "0", f"{vdd:.2f}"], fontsize=7)
        ax.set_xlim(P.edge_time(reads[0]) - 20, t[-1])
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("Q14 (V), Q15 (V)", fontsize=8)
        ax.legend(fontsize=7, loc="upper left")
    fig.suptitle("make march: signoff sim march, tt (extracted tile, schematic periphery)\n"
                 "black 1, white 0, red wrong, grey lumped", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[-1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
