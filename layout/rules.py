"""The project's own measure of LU.b and the wide-line spacing rules of SG13G2: python3 layout/rules.py GDS [TOP]"""
import math
import sys

import klayout.db as db

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
TIE_REACH = 20.0

# (rule, layer, (number, datatype), wider than, space, parallel run above), um
WIDE = [("M1.e", "Metal1", (8, 0), 0.3, 0.22, 1.0)]
WIDE += [(f"M{n}.e", f"Metal{n}", layer, 0.39, 0.24, 1.0)
         for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))]
WIDE += [(f"M{n}.f", f"Metal{n}", layer, 10.0, 0.6, 10.0)
         for n, layer in ((1, (8, 0)), (2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))]
WIDE += [("TM2.bR", "TopMetal2", (134, 0), 5.0, 5.0, 50.0)]


class Unreadable(Exception):
    pass


def read(path, top=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as problem:
        raise Unreadable(f"{path}: {problem}") from None
    tops = [layout.cell(index) for index in layout.each_top_cell()]
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise Unreadable(f"{path} holds no cell {top}")
        return layout, cell
    if len(tops) != 1:
        raise Unreadable(f"{path} holds {len(tops)} top cells; name one")
    if tops[0].bbox().empty():
        raise Unreadable(f"{path}: {tops[0].name} is empty")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def where(layout, box):
    um = layout.dbu
    return f"({box.left * um:.3f}, {box.bottom * um:.3f}; {box.right * um:.3f}, {box.top * um:.3f})"


def latch_up(layout, cell):
    """LU.b: every part of N+ Activ outside NWell lies within 20 um of a contacted P+ tie outside NWell."""
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(region(layout, cell, CONT))
    if nplus.is_empty():
        return [], "LU.b: no N+ Activ outside NWell"

    # a 256-gon inside the 20 um circle, so a reach is never overstated (by at most 2 nm)
    steps = 256
    radius = TIE_REACH / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                                  round(radius * math.sin(2 * math.pi * k / steps))) for k in range(steps)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    beyond = nplus - reach
    findings = [f"LU.b: N+ Activ at {where(layout, part.bbox())} lies beyond {TIE_REACH:g} um of every substrate tie"
                for part in beyond.each()]
    summary = f"LU.b: {nplus.count()} N+ areas, {ties.count()} substrate ties, {len(findings)} parts beyond {TIE_REACH:g} um"
    return findings, summary


def wide_spacing(layout, cell):
    """Space beside lines wider than a limit, over parallel runs longer than a limit."""
    findings, summaries = [], []
    for rule, name, layer, width, space, run in WIDE:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            summaries.append(f"{rule}: no {name}")
            continue
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            summaries.append(f"{rule}: no {name} line wider than {width:g} um")
            continue
        pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Projection, None,
                                       round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            gap = pair.distance() * layout.dbu
            findings.append(f"{rule}: {name} {gap:.3f} um beside a line wider than {width:g} um at "
                            f"{where(layout, pair.bbox())}, under {space:g} um over a run above {run:g} um")
        summaries.append(f"{rule}: {name} lines wider than {width:g} um, {pairs.count()} spaces under {space:g} um")
    return findings, summaries


def check(path, top=None):
    layout, cell = read(path, top)
    lu_findings, lu_summary = latch_up(layout, cell)
    wide_findings, wide_summaries = wide_spacing(layout, cell)
    return lu_findings + wide_findings, [lu_summary, *wide_summaries]


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [TOP]", file=sys.stderr)
        return 2
    try:
        findings, summaries = check(argv[1], argv[2] if len(argv) == 3 else None)
    except Unreadable as problem:
        print(f"rules: can't read {problem}", file=sys.stderr)
        return 2
    for line in summaries + findings:
        print(line)
    print(f"rules: {len(findings)} violations" if findings else "rules: no violation")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
