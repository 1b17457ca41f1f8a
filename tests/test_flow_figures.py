# ============================================================================
# test_flow_figures.py  known-answer tests of the flow figures
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "flow"))
from figures import FigureError, count_drc, figures, read_corner  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "flow" / "figures.py"

# Excerpt of a detailed router report stopped after its first iteration
DRC_THREE = (
    "violation type: Short\n"
    "\tsrcs: net:count\\[0\\] net:rx_en_sync \n"
    "\tbbox = (22.6250, 20.1600) - (22.9150, 20.3000) on Layer met1\n"
    "violation type: Short\n"
    "\tsrcs: net:awake net:count\\[5\\] \n"
    "\tbbox = (19.9400, 26.2800) - (20.0800, 26.4200) on Layer met1\n"
    "violation type: Metal Spacing\n"
    "\tsrcs: net:_040_ net:_041_ \n"
    "\tbbox = (36.9250, 37.5000) - (36.9600, 37.6400) on Layer met1\n"
)
LOG_THREE = (
    "[INFO DRT-0199]   Number of violations = 12.\n"
    "    Completing 100% with 3 violations.\n"
    "[INFO DRT-0199]   Number of violations = 3.\n"
)
LOG_ZERO = "[INFO DRT-0199]   Number of violations = 0.\n"


def corner(folder, name, setup, hold, antenna=0):
    path = folder / f"{name}.txt"
    path.write_text(
        f"setup_slack_ns = {setup}\nhold_slack_ns = {hold}\nantenna_nets = {antenna}\n"
    )
    return path


def route(folder, report, log):
    (folder / "drc.rpt").write_text(report)
    (folder / "route.log").write_text(log)
    return folder / "drc.rpt", folder / "route.log"


def values(lines):
    return dict(line.split(" = ") for line in lines)


# ---------------------------------------------------------------- routing
def test_drc_counts_markers(tmp_path):
    assert count_drc(*route(tmp_path, DRC_THREE, LOG_THREE)) == 3


def test_drc_empty_report_is_zero(tmp_path):
    assert count_drc(*route(tmp_path, "", LOG_ZERO)) == 0


def test_drc_report_and_log_must_agree(tmp_path):
    with pytest.raises(FigureError, match="lists 3 violations"):
        count_drc(*route(tmp_path, DRC_THREE, LOG_ZERO))


def test_drc_garbled_report(tmp_path):
    with pytest.raises(FigureError, match="unexpected line"):
        count_drc(*route(tmp_path, DRC_THREE + "3 violations\n", LOG_THREE))


def test_drc_log_without_count(tmp_path):
    with pytest.raises(FigureError, match="no violation count"):
        count_drc(*route(tmp_path, "", "[INFO DRT-0180] Post processing.\n"))


def test_drc_missing_report(tmp_path):
    (tmp_path / "route.log").write_text(LOG_ZERO)
    with pytest.raises(FigureError, match="cannot read"):
        count_drc(tmp_path / "drc.rpt", tmp_path / "route.log")


# ---------------------------------------------------------------- corners
def test_corner_values(tmp_path):
    got = read_corner(corner(tmp_path, "slow", 1.25, -0.5, 2))
    assert got == {"setup_slack_ns": 1.25, "hold_slack_ns": -0.5, "antenna_nets": 2}


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\n", "missing antenna_nets"),
    ("setup_slack_ns = abc\nhold_slack_ns = 0.2\nantenna_nets = 0\n", "not a number"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 1e30\nantenna_nets = 0\n", "no constrained path"),
    ("setup_slack_ns = nan\nhold_slack_ns = 0.2\nantenna_nets = 0\n", "no constrained path"),
    ("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.2\nantenna_nets = 0\n",
     "given twice"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nantenna_nets = 0\nwns = 0\n", "unexpected line"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nantenna_nets = -1\n", "negative"),
    ("", "missing"),
])
def test_corner_garbled(tmp_path, text, message):
    path = tmp_path / "slow.txt"
    path.write_text(text)
    with pytest.raises(FigureError, match=message):
        read_corner(path)


# ---------------------------------------------------------------- worst over corners
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_in_both_orders(tmp_path, order):
    drc, log = route(tmp_path, DRC_THREE, LOG_THREE)
    paths = {
        "slow": corner(tmp_path, "slow", -0.3, 0.4, 0),
        "fast": corner(tmp_path, "fast", 1.5, 0.05, 2),
    }
    lines, notes = figures(drc, log, [paths[name] for name in order])
    assert values(lines) == {
        "violations": "5",
        "setup_slack_ns": "-0.3000",
        "hold_slack_ns": "0.0500",
    }
    assert "worst setup at slow, worst hold at fast" in notes


def test_worst_setup_and_hold_swapped(tmp_path):
    drc, log = route(tmp_path, "", LOG_ZERO)
    paths = [corner(tmp_path, "slow", 2.0, -0.2, 1), corner(tmp_path, "fast", 0.7, 0.9, 0)]
    lines, notes = figures(drc, log, paths)
    assert values(lines) == {
        "violations": "1",
        "setup_slack_ns": "0.7000",
        "hold_slack_ns": "-0.2000",
    }
    assert "worst setup at fast, worst hold at slow" in notes


# ---------------------------------------------------------------- command
def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True)


def test_command_prints_three_lines(tmp_path):
    drc, log = route(tmp_path, "", LOG_ZERO)
    result = run("--drc", drc, "--route-log", log,
                 corner(tmp_path, "slow", 1.38, 0.38), corner(tmp_path, "fast", 1.81, 0.11))
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "violations = 0",
        "setup_slack_ns = 1.3800",
        "hold_slack_ns = 0.1100",
    ]


def test_command_fails_on_missing_corner(tmp_path):
    drc, log = route(tmp_path, "", LOG_ZERO)
    result = run("--drc", drc, "--route-log", log,
                 corner(tmp_path, "slow", 1.38, 0.38), tmp_path / "fast.txt")
    assert result.returncode != 0
    assert result.stdout == ""
