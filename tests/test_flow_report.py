import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402

CORNER = """constraint_problems = 0
setup_slack_ns = 1597.6326
hold_slack_ns = 0.1355
antenna_violations = 0
"""

DRC_REPORT = """violation type: Short
\tsrcs: net:_0412_ net:_0413_
\tbbox = ( 40.1, 52.3 ) - ( 40.3, 52.5 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_0102_ PIN/VDD
\tbbox = ( 12.0, 7.6 ) - ( 12.2, 7.7 ) on Layer Metal1
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 289 violations.
[INFO DRT-0199]   Number of violations = 289.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with {last} violations.
[INFO DRT-0199]   Number of violations = {last}.
"""


def corner(**changes):
    figures = run_flow.read_figures(CORNER, run_flow.CORNER_FIGURES)
    return figures | changes


# CORNER RESULTS

def test_read_figures_known_answer():
    figures = run_flow.read_figures(CORNER + "note = text\n", run_flow.CORNER_FIGURES)
    assert figures == {"constraint_problems": 0, "setup_slack_ns": 1597.6326, "hold_slack_ns": 0.1355,
                       "antenna_violations": 0}


@pytest.mark.parametrize("text", [
    CORNER.replace("hold_slack_ns = 0.1355\n", ""),
    CORNER.replace("0.1355", "nan"),
    CORNER.replace("0.1355", "INF"),
    CORNER.replace("0.1355", "0.13.5"),
    CORNER.replace("0.1355", ""),
    CORNER + "setup_slack_ns = 2.0\n",
    "",
])
def test_read_figures_refuses_garbled_results(text):
    with pytest.raises(FlowError):
        run_flow.read_figures(text, run_flow.CORNER_FIGURES)


# WORST OF TWO CORNERS

@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_combine_takes_the_worst_in_either_order(first, second):
    corners = {first: corner(setup_slack_ns=12.5, hold_slack_ns=0.4, antenna_violations=0),
               second: corner(setup_slack_ns=30.0, hold_slack_ns=-0.05, antenna_violations=3)}
    assert run_flow.combine(corners) == {"setup_slack_ns": 12.5, "hold_slack_ns": -0.05, "antenna_violations": 3}


@pytest.mark.parametrize("changes", [
    {"setup_slack_ns": 1e30},
    {"hold_slack_ns": -1e30},
    {"constraint_problems": 1},
    {"antenna_violations": 1.5},
    {"antenna_violations": -1},
])
def test_combine_refuses_untimed_or_odd_corners(changes):
    with pytest.raises(FlowError):
        run_flow.combine({"slow": corner(), "fast": corner(**changes)})


def test_combine_refuses_no_corner():
    with pytest.raises(FlowError):
        run_flow.combine({})


# ROUTING DRC

def test_route_violations_counts_markers():
    assert run_flow.route_violations(DRC_REPORT, ROUTE_LOG.format(last=2)) == 2


def test_route_violations_clean_router_leaves_empty_report():
    assert run_flow.route_violations("", ROUTE_LOG.format(last=0)) == 0


@pytest.mark.parametrize("report, log", [
    ("", ROUTE_LOG.format(last=2)),
    (DRC_REPORT, ROUTE_LOG.format(last=0)),
    ("", ""),
    ("", "[INFO DRT-0199]   Number of violations = many.\n"),
])
def test_route_violations_refuses_disagreement_or_no_count(report, log):
    with pytest.raises(FlowError):
        run_flow.route_violations(report, log)


# WHOLE SCRIPT

def test_script_fails_without_the_flow(tmp_path):
    environment = os.environ | {"FLOW_HOME": str(tmp_path / "absent")}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--out", str(tmp_path / "run")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout and "error:" in done.stderr


@pytest.mark.parametrize("recipe, said", [("@true", "6_final.odb"), ("@false", "make exited with 2")])
def test_script_fails_when_the_flow_fails_or_leaves_no_design(tmp_path, recipe, said):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    environment = os.environ | {"FLOW_HOME": str(home)}
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), "--out", str(tmp_path / "run")],
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout and said in done.stderr
