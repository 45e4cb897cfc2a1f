"""Tests of tools/seq_flow.py: the router's count, the timing sessions'
slacks, and a flow that fails or leaves no report."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import seq_flow  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROUTE = (CASES / "seq_flow_route.log").read_text()
STA = (CASES / "seq_flow_sta_slow.log").read_text()


def test_route_takes_the_last_iteration():
    # 14 after the first iteration, 0 after the second
    assert seq_flow.route_violations(ROUTE) == 0


def test_route_last_iteration_in_the_other_order():
    text = ROUTE.replace("Number of violations = 14.", "Number of violations = 0.", 1)
    text = text.replace("Number of violations = 0.\n[INFO DRT-0267] cpu time = 00:00:00, "
                        "elapsed time = 00:00:00, memory = 574.85",
                        "Number of violations = 3.\n[INFO DRT-0267] cpu time = 00:00:00, "
                        "elapsed time = 00:00:00, memory = 574.85")
    assert seq_flow.route_violations(text) == 3


@pytest.mark.parametrize("text", [
    ROUTE.replace("Number of violations = 0.", "Number of violations = many."),
    ROUTE.replace("[INFO DRT-0199]", "[INFO DRT-0999]"),
    ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""),
    "",
])
def test_route_garbled_or_unfinished_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(text)


def test_slacks_known_answer():
    assert seq_flow.slacks(STA) == (pytest.approx(3.2083), pytest.approx(0.3344))


def test_negative_slack_keeps_its_sign():
    text = STA.replace("hold_slack = 0.3344", "hold_slack = -0.0520")
    assert seq_flow.slacks(text)[1] == pytest.approx(-0.052)


@pytest.mark.parametrize("text", [
    STA.replace("hold_slack = 0.3344", "hold_slack = INF"),
    STA.replace("setup_slack = 3.2083\n", ""),
    STA + "setup_slack = 3.2083\n",
    STA.replace("setup_slack", "Warning: There is 1 unconstrained endpoint.\nsetup_slack"),
    "[ERROR STA-0356] read_spef failed\n" + STA,
    "",
])
def test_slacks_garbled_missing_or_warned_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.slacks(text)


def fake_flow(tmp_path, monkeypatch, recipe):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"%:\n\t@{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))


def test_flow_that_fails(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "exit 2")
    with pytest.raises(seq_flow.FlowError, match="exited with"):
        seq_flow.run(tmp_path / "run")


def test_flow_that_leaves_no_report(tmp_path, monkeypatch):
    fake_flow(tmp_path, monkeypatch, "true")
    with pytest.raises(seq_flow.FlowError, match="no file .*6_report.log"):
        seq_flow.run(tmp_path / "run")


def test_no_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(seq_flow.FlowError, match="FLOW_HOME"):
        seq_flow.run(tmp_path / "run")
    assert seq_flow.main(["seq_flow.py", str(tmp_path / "run")]) == 1
