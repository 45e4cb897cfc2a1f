"""Cleared state of the periphery's latches, read off the sleep bench's latch record (R5-7)."""
import math
from pathlib import Path

from measure import program as P
from measure.wave import WaveError

RECORD = "latch.txt"
BAND = 0.25    # share of the supply a storage node may lie from its cleared rail

# storage pairs at their cleared levels (1 = VDD, 0 = VSS), no stack middle nodes
PAIRS = []
for c in range(P.BITS):
    PAIRS += [((f"xm.xtop.xwd{c}.m", 0), (f"xm.xtop.xwd{c}.m2", 1)),
              ((f"xm.xtop.xwd{c}.a", 0), (f"xm.xtop.xwd{c}.b", 1))]
for c in range(P.BITS):
    PAIRS.append(((f"xm.xtop.xrs{c}.x", 1), (f"xm.xtop.xrs{c}.y", 0)))
for one, zero in [("cex", "cel"), ("welb", "wel"), ("acx", "accl")] + [(f"a{i}x", f"a{i}y") for i in range(4)]:
    PAIRS.append(((f"xm.xtop.xctl.{one}", 1), (f"xm.xtop.xctl.{zero}", 0)))
NODES = {name: level for pair in PAIRS for name, level in pair}


def read(path):
    """(vdd, [(time, {name: volts})]) of a latch record, one entry per
    sample with ISO and every node of NODES; WaveError if the record is
    missing or garbled, or a sample was not taken while ISO was high."""
    p = Path(path)
    if not p.is_file():
        raise WaveError(f"{p}: missing")
    vdd, samples = None, []
    for n, line in enumerate(p.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        where = f"{p}:{n}"
        # a failed meas prints its name with no value
        if len(words) != 2:
            raise WaveError(f"{where}: not a name and a value: {line.strip()[:60]!r}")
        name = words[0].lower()
        try:
            value = float(words[1])
        except ValueError:
            raise WaveError(f"{where}: not a number: {line.strip()[:60]!r}") from None
        if not math.isfinite(value):
            raise WaveError(f"{where}: not finite")
        if name == "vdd":
            if vdd is not None or samples:
                raise WaveError(f"{where}: vdd given twice or after a sample")
            vdd = value
        elif name == "sample":
            samples.append((value, {}))
        elif not samples:
            raise WaveError(f"{where}: {name} before the first sample")
        elif name != "iso" and name not in NODES:
            raise WaveError(f"{where}: {name} is not a latch node")
        elif name in samples[-1][1]:
            raise WaveError(f"{where}: {name} repeated in the sample at {samples[-1][0]:g} s")
        else:
            samples[-1][1][name] = value

    if vdd is None:
        raise WaveError(f"{p}: no vdd line")
    if not 0.5 < vdd < 2.0:
        raise WaveError(f"{p}: vdd of {vdd:g} V is not a supply of this macro")
    for i, (time, values) in enumerate(samples):
        missing = [name for name in ["iso", *NODES] if name not in values]
        if missing:
            raise WaveError(f"{p}: the sample at {time:g} s lacks {len(missing)} nodes, "
                            f"{missing[0]} first")
        if values["iso"] <= vdd / 2:
            raise WaveError(f"{p}: ISO is low ({values['iso']:g} V) in the sample at {time:g} s")
        if i and time <= samples[i - 1][0]:
            raise WaveError(f"{p}: the sample at {time:g} s is out of time order")
    return vdd, samples


def uncleared(vdd, samples):
    """Latches with a node more than BAND x vdd from its cleared rail,
    summed over the samples."""
    count = 0
    for _, values in samples:
        for pair in PAIRS:
            if any(abs(values[name] - level * vdd) > BAND * vdd for name, level in pair):
                count += 1
    return count


def figure(path, releases):
    """latches_uncleared of the record at `path`; WaveError unless it holds
    exactly one sample after each release of RST_N (s) in `releases`,
    before the next one."""
    vdd, samples = read(path)
    if len(samples) != len(releases):
        raise WaveError(f"{path}: {len(samples)} samples for {len(releases)} releases of RST_N")
    ends = list(releases[1:]) + [math.inf]
    for (time, _), start, end in zip(samples, releases, ends):
        if not start < time < end:
            raise WaveError(f"{path}: the sample at {time:g} s does not follow the release "
                            f"of RST_N at {start:g} s")
    return uncleared(vdd, samples)
