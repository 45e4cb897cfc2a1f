"""Sleep leakage per bit of ss_bitcell against ref_6t, the post of benches/leak.sp."""

import os
import sys

import numpy as np

from measure import wave

FILE = "leak.txt"

# copy tag -> (cell, state)
COPIES = {
    "ss1": ("ss", "ss_q1"),
    "ss0": ("ss", "ss_q0"),
    "rf1": ("ref", "ref_q1"),
    "rf0": ("ref", "ref_q0"),
}
# lines by source name v<line>_<copy>
SUPPLIES = {"ss": ("dd", "s"), "ref": ("dd",)}
HELD_LOW = {"ss": ("sb", "wwl", "rwl", "wbl", "wblb", "rbl"), "ref": ("wl", "bl", "blb")}
RAIL = "ss"  # the VSS source of each copy
SHOW = {"dd": "vdd", "ss": "vss"}  # names of the rails in the figures

# drawn tile, checkerboard
TILE = "tile"
SUPPLIES[TILE] = ("dd", "s")
HELD_LOW[TILE] = ("sb", "wwl0", "rwl0", "wwl1", "rwl1",
                  "wbl0", "rbl0", "wblb0", "wbl1", "rbl1", "wblb1")
TILE_STATES = {"xc00": 1, "xc01": 0, "xc10": 0, "xc11": 1}

# devices by instance path
DEVICES = {
    "ss": [(h + "." + d, "pmos") for h in ("xa", "xb") for d in ("xp1", "xp2", "xp3")]
    + [(h + "." + d, "nmos") for h in ("xa", "xb")
       for d in ("xn1", "xn2", "xn3", "xa1", "xa2", "xa3")]
    + [("xr1", "nmos"), ("xr2", "nmos")],
    "ref": [("xp1", "pmos"), ("xp2", "pmos"),
            ("xn1", "nmos"), ("xn2", "nmos"), ("xa1", "nmos"), ("xa2", "nmos")],
}
TERMINALS = ("ige", "ide", "ise")

# current through each stack at its rail or line end
STACKS = {
    "ss": {
        "xa_pu": [("xa.xp1", "ise", +1)], "xa_pd": [("xa.xn3", "ise", -1)],
        "xa_acc": [("xa.xa3", "ise", -1)],
        "xb_pu": [("xb.xp1", "ise", +1)], "xb_pd": [("xb.xn3", "ise", -1)],
        "xb_acc": [("xb.xa3", "ise", -1)],
        "rd_rbl": [("xr1", "ide", -1)], "rd_vss": [("xr2", "ise", -1)],
    },
    "ref": {
        "pu1": [("xp1", "ise", +1)], "pu2": [("xp2", "ise", +1)],
        "pd1": [("xn1", "ise", -1)], "pd2": [("xn2", "ise", -1)],
        "ac1": [("xa1", "ise", -1)], "ac2": [("xa2", "ise", -1)],
    },
}


class LeakError(Exception):
    """The record cannot give the figures."""


def vector_name(name):
    """ngspice's name of a vector: i(vx) is vx#branch, v(n) is n."""
    name = name.lower()
    if name.startswith("i(") and name.endswith(")"):
        return name[2:-1] + "#branch"
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    return name


def read_record(path):
    """Columns of a wrdata file with vector names, as {name: array}."""
    try:
        cols = wave.columns(path, vector_name)
    except wave.WaveError as e:
        raise LeakError(str(e)) from e
    if "time" not in cols:
        raise LeakError(f"{path}: no time column")
    return cols


def window_mean(t, y):
    """Time-weighted mean of y over the second half of the record."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if np.any(np.diff(t) <= 0) or t[-1] <= t[0]:
        raise LeakError("time does not increase")
    t0 = 0.5 * (t[0] + t[-1])
    k = np.searchsorted(t, t0, side="right")
    tw = np.concatenate(([t0], t[k:]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[k:]))
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (tw[-1] - tw[0]))


def column(cols, name):
    if name not in cols:
        raise LeakError(f"no column {name}")
    return cols[name]


def source(cols, line, copy):
    """Mean branch current i(V<line>_<copy>), into the source's + terminal."""
    return window_mean(cols["time"], column(cols, f"v{line}_{copy}#branch"))


def device_current(cols, copy, dev, kind, term):
    """Mean current into terminal term (ige, ide, ise) of a device.

    PSP reports a PMOS's terminal currents with the sign flipped.
    """
    name = f"@n.x{copy}.{dev}.nsg13_lv_{kind}[{term}]"
    sign = -1.0 if kind == "pmos" else 1.0
    return sign * window_mean(cols["time"], column(cols, name))


def tile_node(cols, cell):
    """Storage node q of one cell of the tile, by either name."""
    for name in (f"x{TILE}.{cell}.q", f"x{TILE}.{cell}_q"):
        if name in cols:
            return cols[name]
    raise LeakError(f"no column x{TILE}.{cell}.q")


def check_states(cols):
    """The stored states must have held to the end of the record."""
    vdd = column(cols, "vdd_ss1")[-1]
    if vdd <= 0:
        raise LeakError("supply not positive")
    for copy in COPIES:
        q = column(cols, f"x{copy}.q")[-1]
        want_high = copy.endswith("1")
        if (q > 0.5 * vdd) != want_high:
            raise LeakError(f"copy {copy}: stored state lost (q = {q:.3g} V)")
    for cell, state in TILE_STATES.items():
        q = tile_node(cols, cell)[-1]
        if (q > 0.5 * vdd) != bool(state):
            raise LeakError(f"tile cell {cell}: stored state lost (q = {q:.3g} V)")


def copy_currents(cols, copy):
    """Delivered current, held-low lines and VSS of one copy, in A."""
    cell = TILE if copy == TILE else COPIES[copy][0]
    out = {}
    for line in SUPPLIES[cell]:
        out["delivered_" + SHOW.get(line, line)] = -source(cols, line, copy)
    for line in HELD_LOW[cell] + (RAIL,):
        out["into_" + SHOW.get(line, line)] = source(cols, line, copy)
    total = sum(v for k, v in out.items() if k.startswith("delivered_"))
    taken = sum(v for k, v in out.items() if k.startswith("into_"))
    out["total"] = total
    out["unaccounted"] = total - taken
    return out


def has_devices(cols, copy):
    return any(name.startswith(f"@n.x{copy}.") for name in cols)


def device_table(cols, copy, stacks=None):
    """Gate current of each device and current of each stack of one copy, in A.

    stacks: a map like STACKS[cell] for a cell drawn otherwise (tools/leak_sweep.py).
    """
    cell, _ = COPIES[copy]
    stacks = STACKS[cell] if stacks is None else stacks
    gates = {}
    for dev, kind in DEVICES[cell]:
        for term in TERMINALS:  # every terminal present, or the table is garbled
            column(cols, f"@n.x{copy}.{dev}.nsg13_lv_{kind}[{term}]")
        gates[dev] = device_current(cols, copy, dev, kind, "ige")
    kinds = dict(DEVICES[cell])
    through = {
        name: sum(sign * device_current(cols, copy, dev, kinds[dev], term)
                  for dev, term, sign in ends)
        for name, ends in stacks.items()
    }
    return gates, through


def figures(cols, stacks=None):
    """All figures, as an ordered list of (name, value): pA, and the ratio.

    A bit's leakage is what VDD and S deliver, mean over both states. What
    leaves into the held-low lines and VSS is printed beside it and never
    added again (DR-5). The tile's figure is a quarter of its own.

    stacks: {cell: map like STACKS[cell]} for cells drawn otherwise.
    """
    stacks = stacks or {}
    check_states(cols)
    pa = 1e12
    out = []
    per_copy = {copy: copy_currents(cols, copy) for copy in COPIES}
    tile = copy_currents(cols, TILE)
    for copy, cur in list(per_copy.items()) + [(TILE, tile)]:
        if cur["total"] <= 0:
            raise LeakError(f"copy {copy}: delivered current not positive")
    bit = {}
    for cell in ("ss", "ref"):
        states = [c for c in COPIES if COPIES[c][0] == cell]
        bit[cell] = sum(per_copy[c]["total"] for c in states) / len(states)
    out.append(("ratio", bit["ss"] / bit["ref"]))
    out.append(("ss_bit_pa", bit["ss"] * pa))
    out.append(("tile_bit_pa", tile["total"] / len(TILE_STATES) * pa))
    out.append(("ref_bit_pa", bit["ref"] * pa))
    for copy, cur in per_copy.items():
        state = COPIES[copy][1]
        out.append((f"{state}_pa", cur["total"] * pa))
        for key, val in cur.items():
            if key != "total":
                out.append((f"{state}_{key}_pa", val * pa))
    for copy in COPIES:
        if not has_devices(cols, copy):
            continue
        state = COPIES[copy][1]
        gates, through = device_table(cols, copy, stacks.get(COPIES[copy][0]))
        for name, val in through.items():
            out.append((f"{state}_stack_{name}_pa", val * pa))
        for dev, val in gates.items():
            out.append((f"{state}_{dev.replace('.', '_')}_ig_pa", val * pa))
        out.append((f"{state}_gate_sum_pa", sum(abs(v) for v in gates.values()) * pa))
    out.append((f"{TILE}_pa", tile["total"] * pa))
    for key, val in tile.items():
        if key != "total":
            out.append((f"{TILE}_{key}_pa", val * pa))
    return out


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, FILE) if not argv else argv[0]
    try:
        figs = figures(read_record(path))
    except LeakError as e:
        print(f"leak: {e}", file=sys.stderr)
        return 1
    print("leak: mean over the second half of the record; currents in pA;")
    print("leak: delivered_*: from VDD and S; into_*: leaving into a held-low line or VSS")
    for name, val in figs:
        print(f"{name} = {val + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
