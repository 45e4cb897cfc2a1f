import pytest

from measure import corner_table as ct

SPECS = {"access": ("max", 15, "ns", False), "snm": ("min", 60, "mV", False)}


def rec(row, where, value):
    return {"row": row, "where": where, "value": str(value)}


def test_worst_picks_by_sense_in_both_orders():
    assert ct.worst([3.0, 5.0], "max") == ct.worst([5.0, 3.0], "max") == 5.0
    assert ct.worst([300.0, 200.0], "min") == ct.worst([200.0, 300.0], "min") == 200.0


def test_by_corner_groups_samples_and_supplies():
    records = [rec("access", "ss", 3.0), rec("access", "tt vdd=0.8", 5.5), rec("access", "tt", 0.9),
               rec("snm", "ff temp=85 vdd=0.9 sample 2", 320), rec("snm", "ff temp=-20 vdd=0.9 sample 1", 400)]
    table = ct.by_corner(records, SPECS)
    assert table == {"access": {"ss": 3.0, "tt": 5.5}, "snm": {"ff": 320.0}}


def test_rst_lists_rows_and_run():
    text = ct.rst({"access": {"ss": 3.014}}, SPECS, "R8")
    assert "run R8" in text and "access" in text and "<= 15 ns" in text and "3.014" in text
    assert "snm" not in text


@pytest.mark.parametrize("bad", [
    rec("access", "nokit", 1.0),
    rec("other", "tt", 1.0),
    rec("access", "tt", "fast"),
    {"row": "access"},
])
def test_bad_record_fails(bad):
    with pytest.raises(ct.TableError):
        ct.by_corner([bad], SPECS)


def test_rows_read_from_configuration(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('[[spec]]\nname = "a"\nfigure = "x.y"\nmax = 3\nunit = "ns"\n'
                 '[[spec]]\nname = "b"\nfigure = "x.z"\nmin = 0\nstretch = true\n')
    assert ct.rows([p]) == {"a": ("max", 3, "ns", False), "b": ("min", 0, "", True)}


def test_rows_without_a_bound_or_file_fail(tmp_path):
    p = tmp_path / "c.toml"
    p.write_text('[[spec]]\nname = "a"\nfigure = "x.y"\n')
    with pytest.raises(ct.TableError):
        ct.rows([p])
    with pytest.raises(ct.TableError):
        ct.rows([tmp_path / "none.toml"])
