"""Tests of the project's own rule measure (layout/rules.py) on layouts drawn here."""
import klayout.db as db
import pytest

from layout import rules

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def gds(tmp_path, boxes, name="case.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def verdict(path, capsys):
    code = rules.main(["rules.py", path])
    return code, capsys.readouterr().out


def tie(x):
    """A contacted P+ substrate tie, 0.3 um wide, with its left edge at x."""
    return [(ACTIV, (x, 0, x + 0.3, 1)), (PSD, (x - 0.03, -0.03, x + 0.33, 1.03)),
            (CONT, (x + 0.07, 0.42, x + 0.23, 0.58))]


# latch-up: N+ Activ from x = 0 to 1, a tie 19 or 21 um beyond its right end
@pytest.mark.parametrize("gap,code", [(19.0, 0), (21.0, 1)])
def test_tie_reach(tmp_path, capsys, gap, code):
    path = gds(tmp_path, [(ACTIV, (0, 0, 1, 1))] + tie(1 + gap))
    result, out = verdict(path, capsys)
    assert result == code
    assert ("lies beyond 20 um" in out) == bool(code)


def test_tie_on_the_left_counts_the_same(tmp_path, capsys):
    path = gds(tmp_path, [(ACTIV, (30, 0, 31, 1))] + tie(30 - 21.3))
    assert verdict(path, capsys)[0] == 1
    path = gds(tmp_path, [(ACTIV, (30, 0, 31, 1))] + tie(30 - 19.3), "near.gds")
    assert verdict(path, capsys)[0] == 0


def test_every_part_of_a_long_area_must_be_in_reach(tmp_path, capsys):
    # the strip starts 1 um from the tie and ends 25 um from it: beyond 20.3 um is out of reach
    path = gds(tmp_path, [(ACTIV, (1.3, 0, 25.3, 1))] + tie(0))
    result, out = verdict(path, capsys)
    assert result == 1
    assert "(20.300, 0.000; 25.300, 1.000)" in out


def test_area_in_nwell_or_without_contacted_tie(tmp_path, capsys):
    inside = gds(tmp_path, [(ACTIV, (0, 0, 1, 1)), (NWELL, (-1, -1, 2, 2))], "inside.gds")
    assert verdict(inside, capsys)[0] == 0
    bare = [(ACTIV, (2, 0, 2.3, 1)), (PSD, (1.97, -0.03, 2.33, 1.03))]
    uncontacted = gds(tmp_path, [(ACTIV, (0, 0, 1, 1))] + bare, "bare.gds")
    assert verdict(uncontacted, capsys)[0] == 1


# wide lines: a 0.4 um Metal1 line (wide) and a 0.2 um neighbour above it
def metal1_pair(tmp_path, gap, run, wide=0.4):
    return gds(tmp_path, [(METAL1, (0, 0, 5, wide)), (METAL1, (1, wide + gap, 1 + run, wide + gap + 0.2))])


@pytest.mark.parametrize("gap,run,code", [(0.21, 1.2, 1), (0.23, 1.2, 0), (0.21, 0.8, 0)])
def test_metal1_wide_space(tmp_path, capsys, gap, run, code):
    result, out = verdict(metal1_pair(tmp_path, gap, run), capsys)
    assert result == code
    assert ("M1.e: Metal1 0.210 um" in out) == bool(code)


def test_metal1_narrow_line_is_not_wide(tmp_path, capsys):
    assert verdict(metal1_pair(tmp_path, 0.19, 2.0, wide=0.3), capsys)[0] == 0


def test_metal1_neighbour_below_counts_the_same(tmp_path, capsys):
    path = gds(tmp_path, [(METAL1, (0, 0, 5, 0.4)), (METAL1, (1, -0.41, 2.2, -0.21))])
    assert verdict(path, capsys)[0] == 1


@pytest.mark.parametrize("gap,run,code", [(0.23, 1.2, 1), (0.25, 1.2, 0), (0.23, 0.8, 0)])
def test_metal2_wide_space(tmp_path, capsys, gap, run, code):
    path = gds(tmp_path, [(METAL2, (0, 0, 5, 0.5)), (METAL2, (1, 0.5 + gap, 1 + run, 0.7 + gap))])
    result, out = verdict(path, capsys)
    assert result == code
    assert ("M2.e: Metal2 0.230 um" in out) == bool(code)


# 10 um lines: 0.6 um beside a line wider than 10 um over a run above 10 um
@pytest.mark.parametrize("layer,gap,run,code", [
    (METAL2, 0.5, 12, 1), (METAL2, 0.61, 12, 0), (METAL2, 0.5, 9, 0),
    (METAL1, 0.5, 12, 1), (METAL1, 0.61, 12, 0), (METAL1, 0.5, 9, 0)])
def test_ten_micron_space(tmp_path, capsys, layer, gap, run, code):
    path = gds(tmp_path, [(layer, (0, 0, 30, 11)), (layer, (2, 11 + gap, 2 + run, 11.5 + gap))])
    result, out = verdict(path, capsys)
    assert result == code
    assert ("beside a line wider than 10 um" in out) == bool(code)


@pytest.mark.parametrize("content", [None, b"", b"not a stream file\n", b"\x00\x06\x00\x02\x02\x58garbage"])
def test_missing_or_garbled_input_fails(tmp_path, capsys, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    assert verdict(str(path), capsys)[0] != 0


def test_empty_layout_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("top")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert verdict(str(path), capsys)[0] != 0
