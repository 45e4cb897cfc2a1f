"""Tests of measure/snm.py, the post of the snm bench."""

from pathlib import Path

import numpy as np
import pytest

from measure import snm

# snm_*.txt: closed-form curves sampled at 5 mV, 0.9 V
CASES = Path(__file__).parent / "cases"


def hold(name):
    return snm.hold_snm(snm.read_record(CASES / name))


# known answers
# Ideal inverters: half A high up to 0.300 V and low from 0.305 V, half B high
# up to 0.500 V and low from 0.505 V. Lobe where A lies above B: its square
# is bounded by A's trip and by 0.9 V less B's trip, min(0.300, 0.395) plus
# the 0.5 mV that the 5 mV linear step adds (0.300525 V, worked out along the
# step); the other lobe: min(0.9 - 0.305, 0.500) + 0.000525. The smaller
# wins in either order of the halves.

def test_steps_known_answer():
    m, one, other = hold("snm_steps_a.txt")
    assert one == pytest.approx(0.300525, abs=2e-5)
    assert other == pytest.approx(0.500525, abs=2e-5)
    assert m == pytest.approx(0.300525, abs=2e-5)


def test_steps_swapped_halves_same_answer():
    m, one, other = hold("snm_steps_b.txt")
    assert one == pytest.approx(0.500525, abs=2e-5)
    assert other == pytest.approx(0.300525, abs=2e-5)
    assert m == pytest.approx(0.300525, abs=2e-5)


def test_gain_one_has_no_margin():
    # both curves the line q = 0.9 - qb: the lobes close, the margin is 0
    m, _, _ = hold("snm_gain1.txt")
    assert abs(m) < 1e-6


def brute_force(xa, fa, xb, fb):
    """Largest axis-aligned square in each lobe, by search (slow, independent).

    Curve A: y = fa(x); curve B mirrored: x = fb(y). A square with lower-left
    corner (x0, y0) and side s lies under A and right of B (one lobe) when
    y0 + s <= A(x0 + s) and x0 >= B(y0); over A and left of B (the other)
    when y0 >= A(x0) and x0 + s <= B(y0 + s).
    """
    A = lambda x: np.interp(x, xa, fa)
    B = lambda y: np.interp(y, xb, fb)
    grid = np.linspace(0, 0.9, 301)
    sides = np.linspace(0, 0.9, 1801)
    best1 = best2 = 0.0
    for x0 in grid:
        for y0 in grid:
            if x0 >= B(y0):
                ok = sides[(y0 + sides <= A(x0 + sides))]
                best1 = max(best1, ok.max(initial=0.0))
            if y0 >= A(x0):
                ok = sides[(x0 + sides <= B(y0 + sides))]
                best2 = max(best2, ok.max(initial=0.0))
    return best1, best2


def test_smooth_curves_against_search():
    cols = snm.read_record(CASES / "snm_tanh.txt")
    m, one, other = snm.hold_snm(cols)
    b1, b2 = brute_force(cols["v(ina)"], cols["v(qa)"], cols["v(inb)"], cols["v(qb)"])
    assert one == pytest.approx(b1, abs=3e-3)
    assert other == pytest.approx(b2, abs=3e-3)
    # unequal lobes: half A trips 50 mV lower, so its lobe is the smaller
    assert one < other - 0.03
    assert m == pytest.approx(min(b1, b2), abs=3e-3)


# inputs that must fail

@pytest.mark.parametrize("case", [
    "snm_garbled.txt",    # a field that is not a number
    "snm_no_qb.txt",      # a column missing
    "snm_follower.txt",   # half B does not invert
    "snm_missing.txt",    # no file
])
def test_bad_input_fails(case, capsys):
    assert snm.main([str(CASES / case)]) != 0
    assert " = " not in capsys.readouterr().out


def test_main_prints_mv(capsys):
    assert snm.main([str(CASES / "snm_steps_b.txt")]) == 0
    lines = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(lines["hold_sleep_mv"]) == pytest.approx(300.5, abs=0.1)
