"""Bits of the tile read wrong after its sleeps (benches/tile.sp)."""
import sys

from measure import logic, wave

# eight reads, one REN pulse each: rows 0 and 1 of pattern A before and after
# its sleep, then the same for B, its complement; A holds 1 where row = column
ROWS_A = {0: (1, 0), 1: (0, 1)}
READS = [("A", 0), ("A", 1), ("A", 0), ("A", 1), ("B", 0), ("B", 1), ("B", 0), ("B", 1)]
AFTER_SLEEP = (2, 3, 6, 7)
SLEEPS = ((1, 2), (5, 6))   # the sleep lies between these reads
SLEEP_MIN = 1e-6            # s
HOLD = 1e-9                 # s, Q sampled after REN falls, the latch holding


def expected(pattern, row):
    q = ROWS_A[row]
    return q if pattern == "A" else tuple(1 - b for b in q)


def measure(rec):
    vdd = logic.supply(rec)
    half = vdd / 2
    rises = rec.crossings("v(ren)", half, "rise")
    falls = rec.crossings("v(ren)", half, "fall")
    if len(rises) != len(READS) or len(falls) != len(READS):
        raise wave.WaveError(f"{rec.path}: {len(rises)} REN pulses, the bench makes {len(READS)}")
    for a, b in SLEEPS:
        up = rec.crossings("v(s)", logic.HI * vdd, "rise", after=falls[a], before=rises[b])
        down = rec.crossings("v(s)", logic.HI * vdd, "fall", after=falls[a], before=rises[b])
        if len(up) != 1 or len(down) != 1 or down[0] - up[0] < SLEEP_MIN:
            raise wave.WaveError(f"{rec.path}: no sleep of {SLEEP_MIN * 1e6:g} us between reads "
                                 f"{a + 1} and {b + 1}")
    wrong = []
    for (pattern, row), t in zip(READS, falls):
        got = (logic.level(rec.at("v(q0)", t + HOLD), vdd), logic.level(rec.at("v(q1)", t + HOLD), vdd))
        wrong.append(sum(1 for g, e in zip(got, expected(pattern, row)) if g != e))
    return {
        "errors": sum(wrong[i] for i in AFTER_SLEEP),
        "awake_errors": sum(w for i, w in enumerate(wrong) if i not in AFTER_SLEEP),
    }


def main():
    out = wave.post("tile", "tile.txt", measure)
    if out is None:
        return 1
    wave.figure("errors", out["errors"], "{:d}")
    wave.figure("awake_errors", out["awake_errors"], "{:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
