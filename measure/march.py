"""Bits read back wrong by the march bench, and the written '1' after a write (DR-3)."""
import sys

from measure import logic, program as P, wave

SAMPLE = 9.5   # ns after a read's rising edge: latched data, before the next edge


def errors(rec, cycles=None):
    """(wrong bits, bits checked) over every read of the program."""
    cycles = P.march() if cycles is None else cycles
    vdd = logic.supply(rec)
    wrong = checked = 0
    for k, c in P.cycle_edges(cycles):
        if c.op != "R":
            continue
        bits = P.real_bits(c.addr)
        q = logic.read_word(rec, (P.edge_time(k) + SAMPLE) * 1e-9, vdd)
        wrong += logic.compare(q, c.data, bits)
        checked += len(bits)
    if checked == 0:
        raise wave.WaveError("the program has no read")
    return wrong, checked


# (word, bit) -> real cell of tile 7_7
PROBED = {(14 + r, 14 + c): f"xm.xtop.xarr.xt7_7.xc{r}{c}" for r in (0, 1) for c in (0, 1)}


def written_one_min(rec, cycles=None):
    """Least voltage of the written '1' node of each probed cell, from the
    falling edge of each write to its word until the next rising edge, while
    the wordline closes and the inputs change."""
    cycles = P.march() if cycles is None else cycles
    low = None
    for k, c in P.cycle_edges(cycles):
        if c.op != "W":
            continue
        for (word, bit), cell in PROBED.items():
            if word != c.addr:
                continue
            node = logic.cell_node(rec, cell, "q" if (c.data >> bit) & 1 else "qb")
            t0 = (P.edge_time(k) + P.HIGH) * 1e-9
            t1 = P.edge_time(k + 1) * 1e-9
            inside = (rec.t >= t0) & (rec.t <= t1)
            if not inside.any():
                raise wave.WaveError(f"{rec.path}: no samples after the write at {t0:g} s")
            v = float(rec[node][inside].min())
            low = v if low is None else min(low, v)
    if low is None:
        raise wave.WaveError("the program writes no probed word")
    return low


def main():
    try:
        rec = wave.read(wave.run_dir() / "march.txt")
        wrong, checked = errors(rec)
        low = written_one_min(rec)
    except wave.WaveError as e:
        print(f"march measure failed: {e}", file=sys.stderr)
        return 1
    wave.figure("errors", wrong, "{:d}")
    wave.figure("bits_checked", checked, "{:d}")
    wave.figure("written_one_min_v", low)
    return 0


if __name__ == "__main__":
    sys.exit(main())
