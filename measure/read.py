"""Access time, margin, energy and errors of the read bench."""
import sys
from pathlib import Path

from measure import latch, logic, program as P, wave

SAMPLE = 9.5   # ns after the edge


def measure(rec, cycles=None):
    """Figures of the program's last read, which changes every Q bit.

    access_ns runs from CLK's rise at the pin to the last Q bit's crossing,
    margin_ns from there to CLK's fall, which closes the output latch (DR-8).
    Both are left out unless every bit crossed and reads right.
    """
    cycles = P.read() if cycles is None else cycles
    vdd = logic.supply(rec)
    reads = [(k, c) for k, c in P.cycle_edges(cycles) if c.op == "R"]
    if len(reads) < 2:
        raise wave.WaveError("the program needs a read before the measured one")
    wrong = 0
    for k, c in reads[-2:]:
        q = logic.read_word(rec, (P.edge_time(k) + SAMPLE) * 1e-9, vdd)
        wrong += logic.compare(q, c.data, range(P.BITS))
    (k0, before), (k, c) = reads[-2], reads[-1]
    t_nom = P.edge_time(k) * 1e-9
    win0, win1 = t_nom - 1e-9, t_nom + P.PERIOD * 1e-9
    rises = rec.crossings("v(clk)", vdd / 2, "rise", after=win0, before=t_nom + 1e-9)
    falls = rec.crossings("v(clk)", vdd / 2, "fall", after=t_nom, before=win1)
    if len(rises) != 1 or not falls:
        raise wave.WaveError(f"{rec.path}: no clean CLK edge pair at {t_nom:g} s")
    t_edge, t_fall = rises[0], falls[0]
    last = None
    for b in range(P.BITS):
        new = (c.data >> b) & 1
        old = (before.data >> b) & 1
        if new == old:
            continue
        xs = rec.crossings(f"v(q{b})", vdd / 2, "rise" if new else "fall",
                           after=t_edge, before=t_edge + P.PERIOD * 1e-9)
        if not xs:
            last = None
            break
        last = xs[0] if last is None else max(last, xs[0])
    out = {"errors": wrong}
    if last is not None and wrong == 0:
        out["access_ns"] = (last - t_edge) * 1e9
        out["margin_ns"] = (t_fall - last) * 1e9
    # energy from the macro's own supply over the read's cycle
    charge = -rec.integral("i(vdd)", t_edge, t_edge + P.PERIOD * 1e-9)
    out["energy_pj"] = charge * vdd * 1e12
    if "v(xm.xtop.vddp)" in rec:
        inside = (rec.t >= t_edge) & (rec.t <= t_edge + P.PERIOD * 1e-9)
        out["vddp_drop_pct"] = (vdd - float(rec["v(xm.xtop.vddp)"][inside].min())) / vdd * 100
    return out


def q_clear_time(rec):
    """ns from the last RST_N fall to the last Q bit falling through VDD/2,
    or None unless every bit was high at that fall and low at the release
    after it (the measured read leaves all ones)."""
    vdd = logic.supply(rec)
    falls = rec.crossings("v(rst_n)", vdd / 2, "fall")
    if not falls:
        raise wave.WaveError(f"{rec.path}: RST_N never falls after the power-up")
    start = falls[-1]
    rises = rec.crossings("v(rst_n)", vdd / 2, "rise", after=start)
    if not rises:
        return None
    last = None
    for b in range(P.BITS):
        name = f"v(q{b})"
        if rec.at(name, start) <= vdd / 2 or rec.at(name, rises[0]) >= vdd / 2:
            return None
        xs = rec.crossings(name, vdd / 2, "fall", after=start, before=rises[0])
        last = xs[-1] if last is None else max(last, xs[-1])
    return (last - start) * 1e9


def latch_figure(rec):
    """latches_uncleared of the latch record beside `rec`, one sample after
    each release of RST_N."""
    vdd = logic.supply(rec)
    releases = rec.crossings("v(rst_n)", vdd / 2, "rise")
    return latch.figure(Path(rec.path).parent / latch.RECORD, releases)


def main():
    out = wave.post("read", "read.txt", lambda rec: {**measure(rec), "latches_uncleared": latch_figure(rec),
                                                     "q_clear_ns": q_clear_time(rec)})
    if out is None:
        return 1
    wave.figure("latches_uncleared", out["latches_uncleared"], "{:d}")
    if out["q_clear_ns"] is not None:
        wave.figure("q_clear_ns", out["q_clear_ns"])
    wave.figure("errors", out["errors"], "{:d}")
    if "access_ns" in out:
        wave.figure("access_ns", out["access_ns"])
        wave.figure("margin_ns", out["margin_ns"])
    wave.figure("energy_pj", out["energy_pj"])
    if "vddp_drop_pct" not in out:
        print("read measure failed: no v(xm.xtop.vddp) column", file=sys.stderr)
        return 1
    wave.figure("vddp_drop_pct", out["vddp_drop_pct"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
