import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("openroad_run", ROOT / "flow" / "openroad" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

SLOW = """\
Startpoint: cmp (input port clocked by clk)
           6.69   slack (MET)
setup_slack_ns = 6.6913
hold_slack_ns = 0.3288
"""

DRC = """\
violation type: Short
\tsrcs: net:net5 net:VDD
\tbbox = (64.7300, 21.4550) - (64.9050, 21.5650) on Layer Metal1
violation type: Metal Spacing
\tsrcs: inst:_273_ net:net5
\tcomment: same net
\tbbox = (64.7300, 21.1600) - (64.9050, 21.2750) on Layer Metal1
"""

ROUTER_LOG = """\
[INFO DRT-0199]   Number of violations = 176.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
"""


def test_reads_both_slacks():
    assert run.read_slacks(SLOW) == {"setup_slack_ns": 6.6913, "hold_slack_ns": 0.3288}
    assert run.read_slacks("setup_slack_ns = -1.5e-01\nhold_slack_ns = -0.020\n") == {
        "setup_slack_ns": -0.15, "hold_slack_ns": -0.02}


@pytest.mark.parametrize("text", [
    "",
    "hold_slack_ns = 0.3\n",
    "setup_slack_ns = 1.0\n",
    "setup_slack_ns = INF\nhold_slack_ns = 0.3\n",
    "setup_slack_ns = \nhold_slack_ns = 0.3\n",
    "setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.3\n",
    "setup_slack_ns = 1.0\nhold_slack_ns = 0.3 ns\n",
    "setup_slack_ns = 1000000043329398871556523614962693701632.0000\nhold_slack_ns = 0.3\n",
])
def test_missing_garbled_or_untimed_slack_fails(text):
    with pytest.raises(run.FlowError):
        run.read_slacks(text)


def test_counts_violations():
    assert run.count_violations(DRC) == 2
    assert run.count_violations("") == 0
    assert run.count_violations("\n") == 0


@pytest.mark.parametrize("text", [
    "\tsrcs: net:net5\n",
    "violation type: Short\nnet5 shorted to VDD\n",
    "violation type:\n",
    "Number of violations = 0\n",
])
def test_garbled_drc_report_fails(text):
    with pytest.raises(run.FlowError):
        run.count_violations(text)


def test_router_count_is_the_last_one():
    assert run.last_router_count(ROUTER_LOG) == 2
    with pytest.raises(run.FlowError):
        run.last_router_count("[INFO DRT-0199]   Number of violations = many.\n")


def test_route_violations_come_from_the_final_layout():
    two = DRC
    assert run.route_violations(two, ROUTER_LOG, two) == 2
    assert run.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n", "") == 0
    assert run.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n", two) == 2


@pytest.mark.parametrize("router_log, final", [
    ("[INFO DRT-0199]   Number of violations = 3.\n", DRC),
    ("", DRC),
    (ROUTER_LOG, ""),
])
def test_disagreeing_route_counts_fail(router_log, final):
    with pytest.raises(run.FlowError):
        run.route_violations(DRC, router_log, final)


def test_worst_takes_each_figure_from_its_own_corner():
    slow = {"setup_slack_ns": 6.7, "hold_slack_ns": 0.33}
    fast = {"setup_slack_ns": 8.5, "hold_slack_ns": 0.11}
    expected = {"setup_slack_ns": 6.7, "hold_slack_ns": 0.11}
    assert run.worst([slow, fast]) == expected
    assert run.worst([fast, slow]) == expected
    assert run.worst([{"setup_slack_ns": -0.2, "hold_slack_ns": 0.1},
                      {"setup_slack_ns": 0.1, "hold_slack_ns": -0.3}]) == {"setup_slack_ns": -0.2, "hold_slack_ns": -0.3}


def test_no_corner_fails():
    with pytest.raises(run.FlowError):
        run.worst([])


def test_failed_or_stuck_tool_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.run(["false"], tmp_path / "false.log", {}, 10)
    with pytest.raises(run.FlowError):
        run.run(["sleep", "10"], tmp_path / "sleep.log", {}, 0.2)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    work = tmp_path / "openroad"
    monkeypatch.setattr(run, "WORK", work)
    monkeypatch.setattr(run, "LOCK", work / "run.lock")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert run.main() == 1
    assert capsys.readouterr().out == ""
