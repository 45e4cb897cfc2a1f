"""Access time and margin of the read-path bench (benches/read_path.sp)."""
import sys

from measure import logic, wave

EXPECTED = 1   # the far row stores 1, so RBL falls and Q rises


def measure(rec):
    vdd = logic.supply(rec)
    half = vdd / 2
    rises = rec.crossings("v(clk)", half, "rise")
    if not rises:
        raise wave.WaveError(f"{rec.path}: CLK never rises")
    t_edge = rises[-1]
    closes = rec.crossings("v(ren)", half, "fall", after=t_edge)
    if not closes:
        raise wave.WaveError(f"{rec.path}: REN does not fall after the edge at {t_edge:g} s")
    t_close = closes[0]
    if rec.t[-1] <= t_close:
        raise wave.WaveError(f"{rec.path}: the record ends before the latch closes")
    # a read counts only if the one before left Q at the other value
    before = logic.level(rec.at("v(q0)", t_edge), vdd)
    after = logic.level(rec["v(q0)"][-1], vdd)
    out = {"q_before": before, "q_after": after}
    if before != 1 - EXPECTED or after != EXPECTED:
        return out
    xs = rec.crossings("v(q0)", half, "rise" if EXPECTED else "fall", after=t_edge)
    if not xs:
        return out
    out["access_ns"] = (xs[0] - t_edge) * 1e9
    out["margin_ns"] = (t_close - xs[0]) * 1e9
    return out


def main():
    out = wave.post("read_path", "read_path.txt", measure)
    if out is None:
        return 1
    if "access_ns" not in out:
        print(f"read_path: Q was {out['q_before']} at the edge and {out['q_after']} at the end; "
              f"no read of {EXPECTED}", file=sys.stderr)
        return 0
    wave.figure("access_ns", out["access_ns"])
    wave.figure("margin_ns", out["margin_ns"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
