"""Per-bit sleep leakage over temperature, the sleepy cell against ref_6t,
from the leak bench's post logs (make plot-leak), and the temperature where
the two cross.

    python3 -m measure.leak_temp OUT.PNG TITLE CORNER:LOG [CORNER:LOG ...]
"""
import re
import sys
from collections import defaultdict

import numpy as np

from measure import wave
from measure.standby import need, read_figures

TEMP = re.compile(r"_temp_(-?[0-9.]+)")


def crossing(temps, cell, ref):
    """Temperatures (C) where cell and ref cross, by linear interpolation of
    log(cell / ref) between neighbouring points, in rising order. Points are
    sorted by temperature first; fewer than two points or a current that is
    not positive is refused."""
    temps, cell, ref = (np.asarray(x, dtype=float) for x in (temps, cell, ref))
    if not (len(temps) == len(cell) == len(ref)) or len(temps) < 2:
        raise wave.WaveError("a crossing needs two or more points of each cell")
    if np.any(cell <= 0) or np.any(ref <= 0):
        raise wave.WaveError("a leakage current is not positive")
    order = np.argsort(temps)
    if np.any(np.diff(temps[order]) == 0):
        raise wave.WaveError("a temperature is given twice")
    t, d = temps[order], np.log(cell[order] / ref[order])
    out = []
    for i in range(len(t) - 1):
        if d[i] == 0:
            out.append(float(t[i]))
        elif d[i] * d[i + 1] < 0:
            out.append(float(t[i] + (t[i + 1] - t[i]) * d[i] / (d[i] - d[i + 1])))
    if d[-1] == 0:
        out.append(float(t[-1]))
    return out


def collect(items):
    """{corner: [(temp, ss_bit_pa, tile_bit_pa, ref_bit_pa)]} from
    CORNER:LOG items, the temperature taken from the run folder's name."""
    runs = defaultdict(list)
    for item in items:
        corner, sep, path = item.partition(":")
        m = TEMP.search(path)
        if not sep or not m:
            raise wave.WaveError(f"{item}: not CORNER:.../CORNER_temp_T/post.log")
        figs = read_figures(path)
        runs[corner].append((float(m.group(1)), need(figs, "ss_bit_pa", path),
                             need(figs, "tile_bit_pa", path), need(figs, "ref_bit_pa", path)))
    return {c: sorted(v) for c, v in runs.items()}


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        runs = collect(argv[3:])
        cross = {c: crossing([r[0] for r in v], [r[1] for r in v], [r[3] for r in v])
                 for c, v in runs.items()}
    except wave.WaveError as e:
        sys.exit(f"leak_temp: {e}")

    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for i, (corner, v) in enumerate(sorted(runs.items())):
        t = [r[0] for r in v]
        col = f"C{i}"
        ax.semilogy(t, [r[1] for r in v], "o-", color=col, label=f"{corner} sleepy stack (schematic)")
        ax.semilogy(t, [r[2] for r in v], "x:", color=col, label=f"{corner} sleepy stack (extracted tile)")
        ax.semilogy(t, [r[3] for r in v], "s--", color=col, mfc="none", label=f"{corner} 6T (ref_6t)")
        print(f"{corner}: crossing_c = {', '.join(f'{x:.1f}' for x in cross[corner]) or 'none'}")
        for r in v:
            print(f"{corner} {r[0]:g} C: ss_bit_pa {r[1]:.4g} tile_bit_pa {r[2]:.4g} "
                  f"ref_bit_pa {r[3]:.4g} ratio {r[1] / r[3]:.3f}")
    bottom = ax.get_ylim()[0]
    for i, corner in enumerate(sorted(runs)):
        for tc in cross[corner]:
            ax.axvline(tc, color=f"C{i}", lw=0.6)
            ax.annotate(f"{corner}: cross at {tc:.0f} C", (tc, bottom), fontsize=7,
                        rotation=90, va="bottom", ha="right", color=f"C{i}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("sleep leakage per bit (pA)")
    ax.set_title(argv[2], fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
