"""Standby bench post, and the check of the array's sleep current against its make-up."""
import re
import sys

import numpy as np

from measure import wave

RECORD = "standby.txt"
WINDOW_SHARE = 0.25     # mean over the end of the quiet stretch
DRIFT_PCT = 1.0         # largest change between the window's halves
LUMPED_COLUMNS = 14     # columns 0-13 carry lumped loads on WBL and WBLB
LUMPED_STACKS = 2 * LUMPED_COLUMNS
REAL_CELLS = 60
BITS = 256
# The state mix of the real cells (q = 1 draws 2 % more than q = 0 at ff),
# the S gate edge current that the leak bench counts and VDDARRAY does not
# (0.14 %), and DRIFT_PCT come to under 3 %; a block on the wrong pin moves
# 45 nA or more, half the array figure at ff.
TOLERANCE = 0.05


def lumped_names():
    return [f"@n.xm.xtop.xarr.xl{line}{col}{dev}.nsg13_lv_nmos[ide]"
            for col in range(LUMPED_COLUMNS) for line in ("wbl", "wblb") for dev in ("a", "s")]


def column(cols, name, path):
    if name not in cols:
        raise wave.WaveError(f"{path}: no column {name}")
    return cols[name]


def trapezoid_mean(t, y, t0, t1):
    """Time-weighted mean of y between the first time point at or after t0 and t1.

    With trapezoidal integration the capacitive part of a source's current
    rings from point to point; only its trapezoidal integral, the charge the
    integrator moved, is right, so no point may be read alone.
    """
    keep = (t >= t0) & (t <= t1)
    if keep.sum() < 3:
        raise wave.WaveError(f"fewer than 3 points between {t0:g} and {t1:g} s")
    tw, yw = t[keep], y[keep]
    return float(np.trapezoid(yw, tw) / (tw[-1] - tw[0]))


def measure(cols, path=RECORD):
    """Figures of one standby record, as an ordered dict."""
    t = column(cols, "time", path)
    if len(t) < 3 or np.any(np.diff(t) <= 0):
        raise wave.WaveError(f"{path}: time is not increasing")
    t1 = float(t[-1])
    t0 = t1 - WINDOW_SHARE * (t1 - t[0])
    window = t >= t0

    vdd = float(np.median(column(cols, "vdd", path)[window]))
    if not 0.5 < vdd < 2.0:
        raise wave.WaveError(f"{path}: VDD of {vdd:g} V is not a supply of this macro")
    vdda = column(cols, "vdda", path)[window]
    if np.any(np.abs(vdda - vdd) > 1e-3 * vdd):
        raise wave.WaveError(f"{path}: VDDARRAY is not at VDD in the window")

    # asleep and quiet over the whole window
    low = {"clk": "the clock runs", "ready": "READY is high", "xm.xtop.sb": "SB is high"}
    high = {"xm.park": "PARK is low", "xm.s_req": "S_REQ is low", "xm.xtop.s": "S is low"}
    for name, what in low.items():
        if np.max(column(cols, name, path)[window]) > 0.1 * vdd:
            raise wave.WaveError(f"{path}: {what} in the window")
    for name, what in high.items():
        if np.min(column(cols, name, path)[window]) < 0.9 * vdd:
            raise wave.WaveError(f"{path}: {what} in the window")

    # ngspice's branch current flows into the source's + terminal
    periphery = -column(cols, "vdd#branch", path)
    array = -column(cols, "vdda#branch", path)
    lumped = sum(column(cols, name, path) for name in lumped_names())

    out = {
        "periphery_sleep_na": trapezoid_mean(t, periphery, t0, t1) * 1e9,
        "array_sleep_na": trapezoid_mean(t, array, t0, t1) * 1e9,
        "lumped_na": trapezoid_mean(t, lumped, t0, t1) * 1e9,
    }
    out["lumped_stack_pa"] = out["lumped_na"] * 1e3 / LUMPED_STACKS
    tm = 0.5 * (t0 + t1)
    first = trapezoid_mean(t, periphery + array, t0, tm)
    second = trapezoid_mean(t, periphery + array, tm, t1)
    out["drift_pct"] = (second - first) / second * 100.0
    if abs(out["drift_pct"]) > DRIFT_PCT:
        raise wave.WaveError(f"{path}: not settled, {out['drift_pct']:.2f} % between the window's halves")
    for name in ("periphery_sleep_na", "array_sleep_na", "lumped_na"):
        if out[name] <= 0:
            raise wave.WaveError(f"{path}: {name} is not positive")
    return out


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """{name: value} of the 'name = number' lines of a post's log. Other lines
    are the post's remarks; a line with '=' that does not parse, a value that
    is not a finite number or a name given twice is refused."""
    try:
        text = open(path).read()
    except OSError as e:
        raise wave.WaveError(f"{path}: {e.strerror}") from None
    out = {}
    for n, line in enumerate(text.splitlines(), start=1):
        if "=" not in line:
            continue
        m = FIGURE.match(line)
        if not m:
            raise wave.WaveError(f"{path}:{n}: not a figure: {line.strip()[:60]!r}")
        try:
            value = float(m.group(2))
        except ValueError:
            raise wave.WaveError(f"{path}:{n}: not a number: {m.group(2)!r}") from None
        if not np.isfinite(value):
            raise wave.WaveError(f"{path}:{n}: not finite")
        if m.group(1) in out:
            raise wave.WaveError(f"{path}:{n}: {m.group(1)} given twice")
        out[m.group(1)] = value
    return out


def need(figs, name, path):
    if name not in figs:
        raise wave.WaveError(f"{path}: no figure {name}")
    return figs[name]


def makeup(standby, leak, standby_path="standby", leak_path="leak"):
    """Expected array current, its error and the macro's whole sleep current."""
    periphery = need(standby, "periphery_sleep_na", standby_path)
    array = need(standby, "array_sleep_na", standby_path)
    lumped = need(standby, "lumped_na", standby_path)
    # the array's real cells are the drawn tile's extraction
    bit_pa = need(leak, "tile_bit_pa", leak_path)
    if bit_pa <= 0 or lumped <= 0 or array <= 0:
        raise wave.WaveError("a sleep current that is not positive")
    expected = REAL_CELLS * bit_pa * 1e-3 + lumped
    error = (array - expected) / expected
    return {
        "array_expected_na": expected,
        "array_error_pct": error * 100.0,
        "macro_sleep_na": periphery + BITS * bit_pa * 1e-3,
        "within": abs(error) <= TOLERANCE,
    }


def main_makeup(standby_path, leak_path):
    try:
        out = makeup(read_figures(standby_path), read_figures(leak_path), standby_path, leak_path)
    except wave.WaveError as e:
        print(f"standby makeup failed: {e}", file=sys.stderr)
        return 1
    for name in ("array_expected_na", "array_error_pct", "macro_sleep_na"):
        wave.figure(name, out[name])
    if not out["within"]:
        print(f"standby makeup failed: the array figure is {out['array_error_pct']:+.1f} % off "
              f"its make-up (tolerance {TOLERANCE * 100:g} %)", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if argv and argv[0] == "makeup":
        if len(argv) != 3:
            print("usage: python3 -m measure.standby makeup STANDBY_LOG LEAK_LOG", file=sys.stderr)
            return 2
        return main_makeup(argv[1], argv[2])
    if argv:
        print("usage: python3 -m measure.standby [makeup STANDBY_LOG LEAK_LOG]", file=sys.stderr)
        return 2
    path = wave.run_dir() / RECORD
    try:
        out = measure(wave.columns(path), path)
    except wave.WaveError as e:
        print(f"standby measure failed: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        wave.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
