"""Retention, wake, reset, blocked-access, contention and latch figures of
the sleep bench (DR-1, DR-2, DR-6, DR-11, R5-4, R5-7)."""
import sys

from measure import latch, logic, program as P, wave

RECORD = "sleep.txt"
SAMPLE = 9.5              # ns after a read's edge: latched data, before the next edge
BEFORE = 0.5              # ns before a blocked run's first edge: Q as it was
PERIOD = P.PERIOD         # ns, one clock cycle
MIN_SLEEP_NS = 1000.0     # the retention row's 1 us
WAKE_WINDOW = 20.0        # ns after the release of S for the stored-node extremes
WAKE_WORDS = [P.FAR_WORD] + list(range(P.WORDS))   # word 15 first: RBL must fall on bit 15
RESET_WORDS = [P.NEAR_ZERO_WORD, 3]                # every Q bit changes from word 14 to word 3
SLEEPS = 4
# blocked runs the bench must present: (operation, where its last edge is)
BLOCKED_RUNS = {("R", "wake"), ("W", "wake"), ("R", "reset"), ("W", "reset")}

ISO = "v(xm.xtop.iso)"
PARKED_START = 1.0        # ns after the release of RST_N
PARKED_STOP = 0.1         # ns before the next rising edge

PINS = ["v(clk)", "v(ce)", "v(we)", "v(a0)", "v(a1)", "v(a2)", "v(a3)", "v(rst_n)", "v(ready)"]


def s_req(rec):
    """Name of the S_REQ column: v(xm.s_req) in the bench, v(s_req) in tests."""
    found = [n for n in rec.names if n.endswith("s_req)")]
    if len(found) != 1:
        raise wave.WaveError(f"{rec.path}: {len(found)} S_REQ columns, not one")
    return found[0]


def edges(rec, vdd):
    """Rising edges of CLK (s) followed by at least SAMPLE ns of record."""
    return [t for t in rec.crossings("v(clk)", vdd / 2, "rise")
            if rec.t[-1] - t >= SAMPLE * 1e-9]


def accesses(rec, vdd):
    """[(edge time s, 'R' or 'W', address, legal)] of every rising edge with
    CE high; legal when READY is high at that edge."""
    for name in PINS:
        rec[name]  # WaveError if absent
    vh = vdd / 2
    out = []
    for t in edges(rec, vdd):
        if rec.at("v(ce)", t) <= vh:
            continue
        op = "W" if rec.at("v(we)", t) > vh else "R"
        addr = sum(1 << i for i in range(4) if rec.at(f"v(a{i})", t) > vh)
        out.append((t, op, addr, rec.at("v(ready)", t) > vh))
    return out


def sleeps(rec, vdd):
    """[(start, end)] in s of each interval with S_REQ high."""
    vh = vdd / 2
    name = s_req(rec)
    rises = rec.crossings(name, vh, "rise")
    falls = rec.crossings(name, vh, "fall")
    out = []
    for r in rises:
        f = [x for x in falls if x > r]
        out.append((r, f[0] if f else None))
    return out


def match(reads, words):
    """Pair the expected words with the reads that happened, keeping both in
    order and pairing as many as possible (a longest common subsequence of
    addresses): the host holds reads back, it never reorders them. Returns
    ([(word, read or None)], [reads not expected])."""
    n, m = len(words), len(reads)
    best = [[0] * (m + 1) for _ in range(n + 1)]
    for i in range(n - 1, -1, -1):
        for j in range(m - 1, -1, -1):
            if words[i] == reads[j][2]:
                best[i][j] = best[i + 1][j + 1] + 1
            else:
                best[i][j] = max(best[i + 1][j], best[i][j + 1])
    pairs, extra, i, j = [], [], 0, 0
    while i < n:
        if j < m and words[i] == reads[j][2] and best[i][j] == best[i + 1][j + 1] + 1:
            pairs.append((words[i], reads[j]))
            i, j = i + 1, j + 1
        elif j < m and best[i][j + 1] >= best[i + 1][j]:
            extra.append(reads[j])
            j += 1
        else:
            pairs.append((words[i], None))
            i += 1
    return pairs, extra + reads[j:]


def read_errors(rec, vdd, reads, words):
    """Wrong real bits over the expected reads; a missing read counts all its
    real bits, and an unexpected read is still checked."""
    pairs, extra = match(reads, words)
    wrong = 0
    for w, r in pairs:
        if r is None:
            wrong += len(P.real_bits(w))
            continue
        q = logic.read_word(rec, r[0] + SAMPLE * 1e-9, vdd)
        wrong += logic.compare(q, P.checkerboard(w), P.real_bits(w))
    for t, _, a, _ in extra:
        q = logic.read_word(rec, t + SAMPLE * 1e-9, vdd)
        wrong += logic.compare(q, P.checkerboard(a), P.real_bits(a))
    return wrong


def wake_time(rec, vdd, release, first):
    """ns from the release of S to the last Q crossing of the first read, or
    None unless it is word 15 and every bit changed to its right value."""
    if first is None:
        return None
    t0, op, addr, _ = first
    if op != "R" or addr != P.FAR_WORD:
        return None
    t1 = t0 + SAMPLE * 1e-9
    want = P.checkerboard(addr)
    before = logic.read_word(rec, t0, vdd)
    after = logic.read_word(rec, t1, vdd)
    last = None
    for b in range(P.BITS):
        bit = (want >> b) & 1
        if after[b] != bit or before[b] != 1 - bit:
            return None
        cross = rec.crossings(f"v(q{b})", vdd / 2, after=t0, before=t1)
        if not cross:
            return None
        last = cross[-1] if last is None else max(last, cross[-1])
    return (last - release) * 1e9


def stored_extremes(rec, vdd, release):
    """(lowest '1', highest '0') of the stored nodes from the release of S to
    WAKE_WINDOW after it; None where no node of that state was probed."""
    names = [n for n in rec.names if logic.is_stored_node(n)]
    end = min(release + WAKE_WINDOW * 1e-9, rec.t[-1])
    inside = (rec.t >= release) & (rec.t <= end)
    ones, zeros = [], []
    for n in names:
        v = rec[n][inside]
        if rec.at(n, release) > vdd / 2:
            ones.append(float(v.min()))
        else:
            zeros.append(float(v.max()))
    return (min(ones) if ones else None), (max(zeros) if zeros else None)


def blocked_runs(rec, vdd, acc):
    """[(op, address, first edge s, last edge s, 'wake' or 'reset')] of the
    blocked accesses, joined into runs on consecutive edges; WaveError unless
    they are exactly the runs of BLOCKED_RUNS, each ending at the edge after
    which READY rises."""
    vh = vdd / 2
    ticks = edges(rec, vdd)
    index = {t: i for i, t in enumerate(ticks)}
    runs = []
    for t, op, addr, legal in acc:
        if legal:
            continue
        last = runs[-1] if runs else None
        if last and last[0] == op and last[1] == addr and index[t] == index[last[3]] + 1:
            runs[-1] = (op, addr, last[2], t)
        else:
            runs.append((op, addr, t, t))
    out = []
    for op, addr, t0, t1 in runs:
        where = f"blocked {op} of word {addr} at {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns"
        i = index[t1]
        if i + 1 >= len(ticks) or rec.at("v(ready)", ticks[i + 1]) <= vh:
            raise wave.WaveError(f"{rec.path}: {where}: READY is not high at the next edge")
        if rec.at(s_req(rec), t1) > vh:
            kind = "wake"
        elif rec.crossings("v(rst_n)", vh, "rise", after=t1 - PERIOD * 1e-9, before=t1):
            kind = "reset"
        else:
            raise wave.WaveError(f"{rec.path}: {where}: its last edge is neither a wake edge "
                                 "nor the first edge after a reset")
        out.append((op, addr, t0, t1, kind))
    found = sorted((op, kind) for op, _, _, _, kind in out)
    if found != sorted(BLOCKED_RUNS):
        raise wave.WaveError(f"{rec.path}: blocked runs {found}, the bench presents "
                             f"{sorted(BLOCKED_RUNS)}")
    return out


def held(rec, vdd, start, end):
    """Q bits that were no logic level at start (s), or crossed or changed
    level from there to end."""
    before = logic.read_word(rec, start, vdd)
    after = logic.read_word(rec, end, vdd)
    return {b for b in range(P.BITS)
            if before[b] is None or after[b] != before[b]
            or rec.crossings(f"v(q{b})", vdd / 2, after=start, before=end)}


def cleared(rec, vdd, start, end):
    """Q bits that were not 0 at start or end (s) or crossed between them."""
    before = logic.read_word(rec, start, vdd)
    after = logic.read_word(rec, end, vdd)
    return {b for b in range(P.BITS)
            if before[b] != 0 or after[b] != 0
            or rec.crossings(f"v(q{b})", vdd / 2, after=start, before=end)}


def reset_pulse(rec, vdd, t0, t1):
    """(fall, release) in s of the RST_N pulse inside a reset run from t0
    to t1; WaveError unless RST_N falls after the run's first edge."""
    vh = vdd / 2
    release = rec.crossings("v(rst_n)", vh, "rise", after=t1 - PERIOD * 1e-9, before=t1)[0]
    falls = rec.crossings("v(rst_n)", vh, "fall", before=release)
    if not falls or falls[-1] <= t0:
        raise wave.WaveError(f"{rec.path}: the blocked run at {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns "
                             "has no edge before the fall of RST_N")
    return falls[-1], release


def blocked_errors(rec, vdd, acc):
    """Bits changed by the blocked accesses.

    A blocked read at a wake counts every Q bit that crossed or changed
    level from BEFORE ns before its run to SAMPLE ns after it. Around a
    reset Q must hold from BEFORE ns before the run to the fall of RST_N,
    and be 0 without a crossing from the release of RST_N to SAMPLE ns
    after the run, because the reset clears it; a bit that fails either
    counts once. A blocked write counts the real bits that the next legal
    read of its word gets wrong, or all of them if there is none.
    """
    wrong = 0
    for op, addr, t0, t1, kind in blocked_runs(rec, vdd, acc):
        start, end = t0 - BEFORE * 1e-9, t1 + SAMPLE * 1e-9
        if op == "R" and kind == "wake":
            wrong += len(held(rec, vdd, start, end))
            continue
        if op == "R":
            fall, release = reset_pulse(rec, vdd, t0, t1)
            wrong += len(held(rec, vdd, start, fall) | cleared(rec, vdd, release, end))
            continue
        later = [a for a in acc if a[3] and a[0] > t1 and a[1] == "R" and a[2] == addr]
        if not later:
            wrong += len(P.real_bits(addr))
            continue
        q = logic.read_word(rec, later[0][0] + SAMPLE * 1e-9, vdd)
        wrong += logic.compare(q, P.checkerboard(addr), P.real_bits(addr))
    return wrong


def reset_current(rec, vdd, release):
    """Mean current (uA) delivered by VDD from PARKED_START after the
    release of RST_N to PARKED_STOP before the next rising edge, where the
    clock is low and ISO parks the macro; None unless ISO is high
    throughout."""
    vh = vdd / 2
    rises = rec.crossings("v(clk)", vh, "rise", after=release)
    if not rises:
        raise wave.WaveError(f"{rec.path}: no rising edge after the release of RST_N")
    t0, t1 = release + PARKED_START * 1e-9, rises[0] - PARKED_STOP * 1e-9
    if t1 <= t0:
        raise wave.WaveError(f"{rec.path}: the edge at {rises[0] * 1e9:.2f} ns follows the "
                             "release of RST_N too closely")
    iso = rec[ISO]
    inside = (rec.t >= t0) & (rec.t <= t1)
    lowest = min([rec.at(ISO, t0), rec.at(ISO, t1)] + list(iso[inside]))
    charge = -rec.integral("i(vdd)", t0, t1)
    if lowest <= vh:
        return None
    return charge / (t1 - t0) * 1e6


def figures(rec):
    """The bench's figures as an ordered dict; WaveError when an event the
    figures rest on is missing.

    The first sleep must last 1 us and the second holds an RST_N pulse.
    errors counts the reads between the wake and the second sleep,
    reset_errors those between the reset's release and the third sleep.
    reset_idd_ua is taken in the low phase after that release, where ISO
    still parks the macro. The array holds a checkerboard, which no legal
    access rewrites.
    """
    vdd = logic.supply(rec)
    vh = vdd / 2
    acc = accesses(rec, vdd)
    slp = sleeps(rec, vdd)
    if len(slp) != SLEEPS:
        raise wave.WaveError(f"{rec.path}: S_REQ rose {len(slp)} times, the bench sleeps {SLEEPS} times")
    (s1, e1), (s2, e2), (s3, _) = slp[0], slp[1], slp[2]
    if e1 is None or e2 is None:
        raise wave.WaveError(f"{rec.path}: S_REQ never fell after the first or second sleep")
    sleep_ns = (e1 - s1) * 1e9
    if sleep_ns < MIN_SLEEP_NS:
        raise wave.WaveError(f"{rec.path}: the first sleep lasted {sleep_ns:.1f} ns, under 1 us")
    rst_low = rec.crossings("v(rst_n)", vh, "fall", after=s2, before=e2)
    rst_high = rec.crossings("v(rst_n)", vh, "rise", after=rst_low[0]) if rst_low else []
    if not rst_low or not rst_high or rst_high[0] > s3:
        raise wave.WaveError(f"{rec.path}: no RST_N pulse inside the second sleep")
    released = rst_high[0]

    legal_reads = [a for a in acc if a[3] and a[1] == "R"]
    wake_reads = [a for a in legal_reads if e1 < a[0] < s2]
    reset_reads = [a for a in legal_reads if released < a[0] < s3]
    pairs, _ = match(wake_reads, WAKE_WORDS)
    first = wake_reads[0] if wake_reads else None
    if pairs[0][1] is not first:
        first = None    # the first read after the wake is not the expected word 15
    out = {
        "errors": read_errors(rec, vdd, wake_reads, WAKE_WORDS),
        "wake_ns": wake_time(rec, vdd, e1, first),
        "reset_errors": read_errors(rec, vdd, reset_reads, RESET_WORDS),
        "blocked_errors": blocked_errors(rec, vdd, acc),
        "reset_idd_ua": reset_current(rec, vdd, released),
        "sleep_ns": sleep_ns,
    }
    q1, q0 = stored_extremes(rec, vdd, e1)
    out["wake_q1_min_v"] = q1
    out["wake_q0_max_v"] = q0
    return out


FORMATS = {"errors": "{:d}", "reset_errors": "{:d}", "blocked_errors": "{:d}",
           "latches_uncleared": "{:d}"}


def main():
    try:
        rec = wave.read(wave.run_dir() / RECORD)
        found = figures(rec)
        releases = rec.crossings("v(rst_n)", logic.supply(rec) / 2, "rise")
        found["latches_uncleared"] = latch.figure(wave.run_dir() / latch.RECORD, releases)
    except wave.WaveError as e:
        print(f"sleep measure failed: {e}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if value is not None:
            wave.figure(name, value, FORMATS.get(name, "{:.6g}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
