"""ngspice wrdata records and the waveform operations the measures share."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A record that is missing, garbled or lacks what a measure needs."""


class Record:
    """Columns of one wrdata file, by lower-case vector name."""

    def __init__(self, names, data, path="<record>"):
        self.path = str(path)
        self.names = [n.lower() for n in names]
        self.data = data
        if self.names[0] != "time":
            raise WaveError(f"{self.path}: first column is {self.names[0]!r}, not time")
        t = data[:, 0]
        if len(t) < 2 or np.any(np.diff(t) < 0):
            raise WaveError(f"{self.path}: time is not increasing")

    @property
    def t(self):
        return self.data[:, 0]

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        try:
            return self.data[:, self.names.index(name.lower())]
        except ValueError:
            raise WaveError(f"{self.path}: no vector {name!r}") from None

    def at(self, name, time):
        """Linear interpolation of a vector at `time` (s), inside the record only."""
        t = self.t
        if not (t[0] <= time <= t[-1]):
            raise WaveError(f"{self.path}: {time:g} s is outside the record")
        return float(np.interp(time, t, self[name]))

    def crossings(self, name, level, edge="both", after=None, before=None):
        """Times where `name` crosses `level` (linear interpolation);
        edge 'rise', 'fall' or 'both'; limited to [after, before] if given."""
        y = self[name] - level
        t = self.t
        s = np.sign(y)
        # a sample exactly on the level takes the sign of the one before it
        for i in range(1, len(s)):
            if s[i] == 0:
                s[i] = s[i - 1]
        idx = np.nonzero(s[:-1] * s[1:] < 0)[0]
        out = []
        for i in idx:
            rising = y[i + 1] > y[i]
            if edge == "rise" and not rising or edge == "fall" and rising:
                continue
            tc = t[i] + (t[i + 1] - t[i]) * (0 - y[i]) / (y[i + 1] - y[i])
            if after is not None and tc < after:
                continue
            if before is not None and tc > before:
                continue
            out.append(float(tc))
        return out

    def integral(self, name, t0, t1):
        """Trapezoidal integral of a vector from t0 to t1 (s)."""
        if not (self.t[0] <= t0 < t1 <= self.t[-1]):
            raise WaveError(f"{self.path}: window {t0:g}..{t1:g} s is outside the record")
        grid = np.union1d(self.t[(self.t > t0) & (self.t < t1)], [t0, t1])
        return float(np.trapezoid(np.interp(grid, self.t, self[name]), grid))


def table(path):
    """(names, rows) of a wrdata file: the header's vector names and a float
    array with one row per line; WaveError if missing, empty or garbled.

    The deck writes with wr_singlescale and wr_vecnames; anything else is
    refused, never read as zero.
    """
    p = Path(path)
    if not p.is_file():
        raise WaveError(f"{p}: missing")
    lines = p.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{p}: empty or cut short")
    names = lines[0].split()
    rows = []
    for n, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise WaveError(f"{p}:{n}: {len(words)} fields, header has {len(names)}")
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise WaveError(f"{p}:{n}: not a number: {line.strip()[:60]!r}") from None
        if not all(math.isfinite(x) for x in row):
            raise WaveError(f"{p}:{n}: not finite")
        rows.append(row)
    return names, np.array(rows)


def columns(path, rename=str.lower):
    """{rename(name): column} of a wrdata file, the first column of a name
    kept where wrdata repeats one (its scale); WaveError as table()."""
    names, data = table(path)
    cols = {}
    for j, name in enumerate(names):
        cols.setdefault(rename(name), data[:, j])
    return cols


def read(path):
    """Read one wrdata record of a transient; WaveError if missing, empty or
    garbled, or if its first column is not an increasing time."""
    names, data = table(path)
    return Record(names, data, path)


def run_dir():
    """The bench's run folder: $SIGNOFF_DIR, else the current directory."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def figure(name, value, fmt="{:.6g}"):
    """Print one figure as signoff reads it."""
    print(f"{name} = {fmt.format(value)}")


def post(name, record, measure):
    """A bench's measure on its record in the run folder, or None after
    printing why it failed."""
    try:
        return measure(read(run_dir() / record))
    except WaveError as e:
        print(f"{name} measure failed: {e}", file=sys.stderr)
        return None
