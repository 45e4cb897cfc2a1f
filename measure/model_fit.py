"""Stage fit of the read access for the macro's model (doc/model.rst)."""
import numpy as np
from scipy.stats import linregress

from measure import leak, logic

BITLINES = ("v(rbl0)", "v(rbl1)")
OUTPUTS = ("v(q0)", "v(q1)")
FIT_POINTS = 101
PARAMETERS = ("t_decode_ns", "t_onset_ns", "v_precharge", "v_trip",
              "discharge_v_per_ns", "t_sense_ns", "leak_bit_pa")


class FitError(Exception):
    """A record that the fit cannot use."""


def _first(xs, what, rec):
    if not xs:
        raise FitError(f"{rec.path}: {what}")
    return xs[0]


def decoder_delay(rec):
    """CLK rising 50 % to RWL15 rising 50 %, ns."""
    vdd = logic.supply(rec)
    t_clk = _first(rec.crossings("v(clk)", vdd / 2, "rise"), "CLK never rises", rec)
    t_rwl = _first(rec.crossings("v(rwl15)", vdd / 2, "rise", after=t_clk),
                   "RWL15 does not rise after CLK", rec)
    return (t_rwl - t_clk) * 1e9


def fall_time(fit, level):
    """Time (ns after RWL's 50 % point) at which a fitted fall reaches level."""
    return fit["t_onset_ns"] + (fit["v_precharge"] - level) / fit["discharge_v_per_ns"]


def fit_bitline(rec, name, v_end):
    """Straight-line fit of one bitline's fall, by least squares on a uniform
    grid from where it has fallen a tenth of the way to v_end, to where it
    first reaches v_end; the level before the fall is RBL at RWL15's 10 %
    point. Times in ns from RWL15's 50 % point."""
    vdd = logic.supply(rec)
    t_ref = _first(rec.crossings("v(rwl15)", vdd / 2, "rise"), "RWL15 never rises", rec)
    t_start = _first(rec.crossings("v(rwl15)", 0.1 * vdd, "rise"), "RWL15 never rises", rec)
    v_pre = rec.at(name, t_start)
    if not v_pre > v_end:
        raise FitError(f"{rec.path}: {name} is at {v_pre:.3g} V before the read, below {v_end:.3g} V")
    t_top = _first(rec.crossings(name, v_pre - 0.1 * (v_pre - v_end), "fall", after=t_start),
                   f"{name} does not fall", rec)
    t_end = _first(rec.crossings(name, v_end, "fall", after=t_top),
                   f"{name} does not fall through {v_end:.3g} V", rec)
    grid = np.linspace(t_top, t_end, FIT_POINTS)
    y = np.interp(grid, rec.t, rec[name])
    t = (grid - t_ref) * 1e9
    line = linregress(t, y)
    rate = -line.slope
    if not rate > 0:
        raise FitError(f"{rec.path}: {name}: fitted fall of {rate:.3g} V/ns")
    residual = y - (line.intercept + line.slope * t)
    return {"t_onset_ns": float((line.intercept - v_pre) / rate), "discharge_v_per_ns": float(rate),
            "v_precharge": float(v_pre), "rms_mv": float(np.sqrt(np.mean(residual ** 2)) * 1e3)}


def slowest_bitline(rec, v_end):
    """The fit of the bitline that reaches v_end last."""
    fits = [fit_bitline(rec, name, v_end) for name in BITLINES]
    return max(fits, key=lambda fit: fall_time(fit, v_end))


def sense_trip(rec):
    """(v_trip, t_sense_ns): RBL where SN rises through 50 %, and the time
    from there to Q rising through 50 %."""
    vdd = logic.supply(rec)
    t_sn = _first(rec.crossings("v(xrs.sn)", vdd / 2, "rise"), "SN never rises", rec)
    t_q = _first(rec.crossings("v(q)", vdd / 2, "rise", after=t_sn), "Q does not rise after SN", rec)
    v_trip = rec.at("v(rbl)", t_sn)
    if not 0 < v_trip < vdd:
        raise FitError(f"{rec.path}: trip at {v_trip:.3g} V, outside the supply")
    return v_trip, (t_q - t_sn) * 1e9


def path_access(rec):
    """CLK rising 50 % to the later Q bit rising 50 %, ns; None if a bit was
    not 0 at the edge or is not 1 at the end of the record (a failed read)."""
    vdd = logic.supply(rec)
    t_clk = _first(rec.crossings("v(clk)", vdd / 2, "rise"), "CLK never rises", rec)
    last = None
    for name in OUTPUTS:
        if logic.level(rec.at(name, t_clk), vdd) != 0 or logic.level(rec[name][-1], vdd) != 1:
            return None
        t_q = rec.crossings(name, vdd / 2, "rise", after=t_clk)
        if not t_q:
            return None
        last = t_q[0] if last is None else max(last, t_q[0])
    return (last - t_clk) * 1e9


def access_time(params):
    """The model's access time from its parameters, ns."""
    bitline = params["t_onset_ns"] + (params["v_precharge"] - params["v_trip"]) / params["discharge_v_per_ns"]
    return params["t_decode_ns"] + bitline + params["t_sense_ns"]


def error_pct(model_ns, transistor_ns):
    """Magnitude of the model's error against the transistors, %."""
    if not transistor_ns > 0:
        raise FitError(f"transistor access of {transistor_ns} ns")
    return abs(model_ns - transistor_ns) / transistor_ns * 100


def leak_bit_pa(path):
    """The extracted tile's per-bit sleep leakage from a leak bench record, pA."""
    try:
        figures = dict(leak.figures(leak.read_record(path)))
    except leak.LeakError as e:
        raise FitError(f"{path}: {e}") from None
    return figures["tile_bit_pa"]


def write_params(path, params, corner):
    """The model's parameter file: one 'name value' line each."""
    missing = [n for n in PARAMETERS if n not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# sram16x16 model at corner {corner}, fitted by measure/model_fit.py"]
    lines += [f"{name} {params[name]:.6g}" for name in PARAMETERS]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} of a parameter file, as the model reads it."""
    out = {}
    try:
        text = open(path).read()
    except OSError as e:
        raise FitError(f"{path}: {e}") from None
    for n, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in PARAMETERS or words[0] in out:
            raise FitError(f"{path}:{n}: not a parameter line: {line.strip()!r}")
        try:
            out[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path}:{n}: not a number: {words[1]!r}") from None
    missing = [p for p in PARAMETERS if p not in out]
    if missing:
        raise FitError(f"{path}: parameters missing: {', '.join(missing)}")
    return out

