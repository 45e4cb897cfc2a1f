"""Access time, margin, energy and errors of the read bench."""
import sys

from measure import logic, program as P, wave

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
    return out


def main():
    out = wave.post("read", "read.txt", measure)
    if out is None:
        return 1
    wave.figure("errors", out["errors"], "{:d}")
    if "access_ns" in out:
        wave.figure("access_ns", out["access_ns"])
        wave.figure("margin_ns", out["margin_ns"])
    wave.figure("energy_pj", out["energy_pj"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
