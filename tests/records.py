"""Synthetic wrdata records with known answers, for the measures' tests."""
import numpy as np

from measure import latch, program as P


def write(path, names, columns):
    """Write a record as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    data = np.column_stack(columns)
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<17}" for n in names) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{x: .10e}" for x in row) + "\n")
    return path


def ramp_wave(t, events, v0, vdd, edge=0.1e-9):
    """A logic wave starting at level v0 (0/1) with (time, level) events,
    each a ramp of `edge` centred on its time (so it crosses 50 % there)."""
    y = np.full_like(t, v0 * vdd, dtype=float)
    level = v0
    for te, lv in sorted(events):
        if lv == level:
            continue
        a = np.clip((t - (te - edge / 2)) / edge, 0, 1)
        start = level * vdd
        y = np.where(t >= te - edge / 2, start + (lv * vdd - start) * a, y)
        level = lv
    return y


def clock(t, vdd, stop_edge):
    ev = []
    for k in range(1, stop_edge + 1):
        ev += [(P.edge_time(k) * 1e-9, 1), ((P.edge_time(k) + P.HIGH) * 1e-9, 0)]
    return ramp_wave(t, ev, 0, vdd)


def macro_record(path, cycles, vdd=1.2, access_ns=2.0, bit_delay=None, flips=(),
                 extra=None, step=0.02e-9):
    """Q outputs of an ideal macro running `cycles`: each read's data appears
    access_ns (plus bit_delay[b]) after its edge. flips: (read number, bit)
    pairs whose read data is inverted. extra: more (name, column) pairs."""
    stop = P.stop_time(cycles) * 1e-9
    t = np.arange(0, stop + step / 2, step)
    q_events = {b: [] for b in range(P.BITS)}
    nread = 0
    for k, c in P.cycle_edges(cycles):
        if c.op != "R":
            continue
        for b in range(P.BITS):
            lv = (c.data >> b) & 1
            if (nread, b) in flips:
                lv ^= 1
            d = access_ns + (bit_delay or {}).get(b, 0.0)
            q_events[b].append(((P.edge_time(k) + d) * 1e-9, lv))
        nread += 1
    names = ["time", "v(vdd)", "v(clk)"] + [f"v(q{b})" for b in range(P.BITS)]
    cols = [t, np.full_like(t, vdd), clock(t, vdd, len(cycles) + 1)]
    cols += [ramp_wave(t, q_events[b], 0, vdd) for b in range(P.BITS)]
    for n, col in (extra or []):
        names.append(n)
        cols.append(col(t) if callable(col) else col)
    return write(path, names, cols)


def latch_record(path, times, vdd=0.9, values=None, iso=0.9):
    """A latch record as the sleep bench prints it: a vdd line, then one
    block a sample time with ISO at iso x vdd and every latch node at its
    cleared rail. values: {(sample number, node): volts} that replace them."""
    lines = [f"vdd {vdd:.6G}"]
    for i, time in enumerate(times):
        lines += [f"sample {time:.6G}", f"iso {iso * vdd:.6G}"]
        for name, level in latch.NODES.items():
            lines.append(f"{name} {(values or {}).get((i, name), level * vdd):.6G}")
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path
