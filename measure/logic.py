"""Logic levels read off analog outputs, shared by the whole-macro measures."""
import numpy as np

from measure import program as P
from measure.wave import WaveError

HI = 0.8   # share of the supply above which an output reads 1
LO = 0.2   # share of the supply below which it reads 0; between them it is wrong


def level(v, vdd):
    """1, 0, or None for a level that is neither (counted as an error)."""
    if v >= HI * vdd:
        return 1
    if v <= LO * vdd:
        return 0
    return None


def supply(rec):
    """The supply the bench ran at, from its v(vdd) column (median of the
    record, which the power-up ramp of the first 2 ns does not move)."""
    v = rec["v(vdd)"]
    vdd = float(np.median(v))
    if not 0.5 < vdd < 2.0:
        raise WaveError(f"{rec.path}: v(vdd) of {vdd:g} V is not a supply of this macro")
    return vdd


def read_word(rec, time, vdd):
    """Q0..Q15 at `time` (s) as a list of 1/0/None, bit 0 first."""
    return [level(rec.at(f"v(q{b})", time), vdd) for b in range(P.BITS)]


def compare(word_bits, expected, bits):
    """Number of wrong bits among `bits` (None counts as wrong)."""
    return sum(1 for b in bits if word_bits[b] != (expected >> b) & 1)


def cell_node(rec, cell, node):
    """Column name of a cell's inner node: v(CELL.NODE) on the schematic,
    v(CELL_NODE) where the cell's tile is extracted."""
    for name in (f"v({cell}.{node})", f"v({cell}_{node})"):
        if name in rec.names:
            return name
    raise WaveError(f"{rec.path}: no column for node {node} of {cell}")


def is_stored_node(name):
    """True for a column of a cell's stored node (q or qb), either naming."""
    return name.endswith((".q)", ".qb)", "_q)", "_qb)"))
