# ------------------------------------------------------------------------------
# test_flow_figures.py    Known answers for the controller flow figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

FLOW = os.path.join(os.path.dirname(__file__), "..", "flow")
sys.path.insert(0, FLOW)
import figures  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRC_ITER0 = os.path.join(CASES, "flow_drc_iter0.rpt")
LOG_ITER0 = os.path.join(CASES, "flow_route_iter0.log")
LOG_CLEAN = os.path.join(CASES, "flow_route_clean.log")
SLOW = os.path.join(CASES, "flow_timing_slow.txt")
FAST = os.path.join(CASES, "flow_timing_fast.txt")


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------- routing

def test_router_report_after_first_iteration():
    assert figures.route_violations(DRC_ITER0, LOG_ITER0) == 66


def test_clean_route_has_an_empty_report(tmp_path):
    empty = write(tmp_path, "drc.rpt", "")
    assert figures.route_violations(empty, LOG_CLEAN) == 0


def test_report_and_log_must_agree(tmp_path):
    empty = write(tmp_path, "drc.rpt", "")
    with pytest.raises(figures.FlowError, match="gives 66"):
        figures.route_violations(empty, LOG_ITER0)
    with pytest.raises(figures.FlowError, match="holds 66"):
        figures.route_violations(DRC_ITER0, LOG_CLEAN)


def test_missing_router_report(tmp_path):
    with pytest.raises(figures.FlowError, match="cannot read"):
        figures.route_violations(str(tmp_path / "none.rpt"), LOG_CLEAN)


def test_garbled_router_report(tmp_path):
    text = open(DRC_ITER0).read().replace("violation type: Short", "violation tpye: Short", 1)
    with pytest.raises(figures.FlowError, match="not a violation record"):
        figures.route_violations(write(tmp_path, "drc.rpt", text), LOG_ITER0)


def test_unfinished_routing(tmp_path):
    text = open(LOG_CLEAN).read().replace("Complete detail routing.", "")
    empty = write(tmp_path, "drc.rpt", "")
    with pytest.raises(figures.FlowError, match="did not complete"):
        figures.route_violations(empty, write(tmp_path, "route.log", text))


# ---------------------------------------------------------------- timing

def test_corner_reports():
    slow = figures.read_timing(SLOW)
    fast = figures.read_timing(FAST)
    assert slow == {"corner": "slow", "setup_slack_ns": 9.637, "hold_slack_ns": 0.3113,
                    "constraint_errors": 0, "electrical_violations": 0}
    assert fast["setup_slack_ns"] == 9.8524
    assert fast["hold_slack_ns"] == 0.1023


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_worse_corner_in_either_order(order):
    # setup is worse at slow and hold at fast, so a swapped pick shows
    worst = figures.worst_timing([figures.read_timing(path) for path in order])
    assert worst["setup_slack_ns"] == 9.637
    assert worst["hold_slack_ns"] == 0.1023


def test_negative_slack_is_the_worse(tmp_path):
    text = open(FAST).read().replace("0.1023", "-0.0500")
    fast = figures.read_timing(write(tmp_path, "fast.txt", text))
    worst = figures.worst_timing([figures.read_timing(SLOW), fast])
    assert worst["hold_slack_ns"] == -0.05


def test_both_corners_required():
    slow = figures.read_timing(SLOW)
    with pytest.raises(figures.FlowError, match="not"):
        figures.worst_timing([slow])
    with pytest.raises(figures.FlowError, match="not"):
        figures.worst_timing([slow, slow])


@pytest.mark.parametrize("old, new, message", [
    ("0.3113", "0.31x3", "not a number"),
    ("0.3113", "1e+30", "no path was timed"),
    ("0.3113", "nan", "no path was timed"),
    ("constraint_errors     = 0", "constraint_errors     = 2", "constraint error"),
    ("corner                = slow", "corner                = typ", "unknown corner"),
    ("hold_slack_ns         = 0.3113\n", "", "no hold_slack_ns"),
    ("hold_slack_ns", "hold slack", "unexpected line"),
])
def test_garbled_timing(tmp_path, old, new, message):
    text = open(SLOW).read()
    assert old in text
    with pytest.raises(figures.FlowError, match=message):
        figures.read_timing(write(tmp_path, "slow.txt", text.replace(old, new)))


# ---------------------------------------------------------------- command

def run(*arguments):
    return subprocess.run([sys.executable, os.path.join(FLOW, "figures.py"), *arguments],
                          capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    empty = write(tmp_path, "drc.rpt", "")
    result = run(empty, LOG_CLEAN, FAST, SLOW)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n") == [
        "route_violations      = 0",
        "setup_slack_ns        = 9.6370",
        "hold_slack_ns         = 0.1023",
        "electrical_violations = 0",
        "",
    ]


def test_command_fails_on_a_missing_report(tmp_path):
    empty = write(tmp_path, "drc.rpt", "")
    result = run(empty, LOG_CLEAN, SLOW, str(tmp_path / "timing_fast.txt"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_without_arguments():
    assert run().returncode != 0

