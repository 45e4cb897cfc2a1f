"""Hold static noise margin in sleep, the post of benches/snm.sp."""

import os
import sys

import numpy as np

from measure import wave

FILE = "snm.txt"
COLUMNS = ("v(ina)", "v(qa)", "v(inb)", "v(qb)")


class SnmError(Exception):
    """The record cannot give the figure."""


def read_record(path):
    """Columns of a wrdata file with vector names, as {name: array}."""
    try:
        cols = wave.columns(path, str.lower)
    except wave.WaveError as e:
        raise SnmError(str(e)) from e
    for name in COLUMNS:
        if name not in cols:
            raise SnmError(f"{path}: no column {name}")
    return cols


def check_vtc(vin, vout, label):
    """A transfer curve must invert across the sweep."""
    span = vin.max() - vin.min()
    if span <= 0:
        raise SnmError(f"{label}: the input does not move")
    lo, hi = vout[np.argmin(vin)], vout[np.argmax(vin)]
    if not (lo > vin.min() + 0.5 * span and hi < vin.min() + 0.5 * span):
        raise SnmError(f"{label}: the curve does not go from high to low")


def rotated(x, y):
    """A curve of points (x, y) as v(u) in axes turned by 45 degrees, u increasing.

    A square in a lobe has opposite corners on the two curves, on a line of
    slope +1, so the gap in v between the curves is its diagonal.
    """
    u = (x - y) / np.sqrt(2.0)
    v = (x + y) / np.sqrt(2.0)
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    keep = np.concatenate(([True], np.diff(u) > 0))
    return u[keep], v[keep]


def lobes(in_a, out_a, in_b, out_b):
    """Largest square side (V) in each lobe of the butterfly.

    Curve A: q = fA(qb), points (x = qb, y = q) = (in_a, out_a).
    Curve B: qb = fB(q), points (x = qb, y = q) = (out_b, in_b).
    Returns (side of the lobe where A lies above B along the diagonal,
    side of the other); a closed lobe gives a negative side.
    """
    ua, va = rotated(np.asarray(in_a, float), np.asarray(out_a, float))
    ub, vb = rotated(np.asarray(out_b, float), np.asarray(in_b, float))
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        raise SnmError("the two curves do not overlap")
    # a fine common grid, with every sample point of both curves inside it
    grid = np.union1d(np.linspace(lo, hi, 4001),
                      np.concatenate((ua[(ua >= lo) & (ua <= hi)], ub[(ub >= lo) & (ub <= hi)])))
    gap = np.interp(grid, ua, va) - np.interp(grid, ub, vb)
    return gap.max() / np.sqrt(2.0), (-gap).max() / np.sqrt(2.0)


def hold_snm(cols):
    """Hold SNM in V: the smaller lobe's largest square."""
    check_vtc(cols["v(ina)"], cols["v(qa)"], "half A")
    check_vtc(cols["v(inb)"], cols["v(qb)"], "half B")
    one, other = lobes(cols["v(ina)"], cols["v(qa)"], cols["v(inb)"], cols["v(qb)"])
    return min(one, other), one, other


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, FILE) if not argv else argv[0]
    try:
        snm, one, other = hold_snm(read_record(path))
    except SnmError as e:
        print(f"snm: {e}", file=sys.stderr)
        return 1
    print(f"lobe_a_mv = {one * 1e3 + 0.0:.2f}")
    print(f"lobe_b_mv = {other * 1e3 + 0.0:.2f}")
    print(f"hold_sleep_mv = {snm * 1e3 + 0.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
