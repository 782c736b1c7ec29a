import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import flow_figures  # noqa: E402


def timing_log(corner, setup, hold, clean="1"):
    return (
        f"constraints_clean {clean}\n"
        "Startpoint: entry_odd[3]$_DFFE_PN0P_\n"
        "                                     -3.751   slack (VIOLATED)\n"
        "tns max -50.023\n"
        f"corner {corner}\n"
        f"setup_slack_ns {setup}\n"
        f"hold_slack_ns {hold}\n"
    )


DRC_TWO = (
    "violation type: Short\n"
    "\tsrcs: net12 net40\n"
    "\tbbox = ( 10.2, 20.3 ) - ( 10.5, 20.6 ) on Layer met1\n"
    "violation type: Metal Spacing\n"
    "\tsrcs: net7 net8\n"
    "\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2\n"
)

ROUTE_LOG = (
    "[INFO DRT-0195] Start 0th optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = 155.\n"
    "[INFO DRT-0195] Start 1st optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = 93.\n"
    "[INFO DRT-0195] Start 2nd optimization iteration.\n"
    "[INFO DRT-0199]   Number of violations = {last}.\n"
    "Total wire length = 21000 um.\n"
)


def test_known_slack():
    slack = flow_figures.parse_timing(timing_log("slow", "-3.7510", "0.9285"), "slow")
    assert slack == {"setup_slack_ns": -3.751, "hold_slack_ns": 0.9285}


def test_worst_is_taken_for_each_check_on_its_own():
    by_corner = {
        "slow": {"setup_slack_ns": -1.5, "hold_slack_ns": 0.9},
        "fast": {"setup_slack_ns": 0.2, "hold_slack_ns": 0.3},
    }
    worst = flow_figures.worst_slack(by_corner)
    assert worst["setup_slack_ns"] == (-1.5, "slow")
    assert worst["hold_slack_ns"] == (0.3, "fast")


def test_worst_in_the_other_order():
    by_corner = {
        "slow": {"setup_slack_ns": 0.2, "hold_slack_ns": 0.3},
        "fast": {"setup_slack_ns": -1.5, "hold_slack_ns": 0.9},
    }
    worst = flow_figures.worst_slack(by_corner)
    assert worst["setup_slack_ns"] == (-1.5, "fast")
    assert worst["hold_slack_ns"] == (0.3, "slow")


def test_missing_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.worst_slack({"slow": {"setup_slack_ns": 1.0, "hold_slack_ns": 1.0}})


def test_log_of_the_other_corner_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_timing(timing_log("fast", "1.0", "1.0"), "slow")


@pytest.mark.parametrize("setup", ["", "nan", "INF", "1e+30", "-1.2.3"])
def test_garbled_or_untimed_slack_fails(setup):
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_timing(timing_log("slow", setup, "0.5"), "slow")


def test_missing_hold_line_fails():
    text = timing_log("slow", "1.0", "0.5").replace("hold_slack_ns 0.5\n", "")
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_timing(text, "slow")


def test_unconstrained_paths_fail():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.parse_timing(timing_log("slow", "1.0", "0.5", clean="0"), "slow")


def test_drc_count_is_the_last_iteration():
    assert flow_figures.route_violations(DRC_TWO, ROUTE_LOG.format(last=2)) == 2
    assert flow_figures.route_violations("", ROUTE_LOG.format(last=0)) == 0


def test_report_and_log_that_disagree_fail():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations(DRC_TWO, ROUTE_LOG.format(last=0))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.route_violations("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_garbled_drc_report_fails():
    with pytest.raises(flow_figures.FlowError):
        flow_figures.count_drc_report("3 violations found\n")


def test_missing_report_fails(tmp_path, capsys):
    slow = tmp_path / "slow.log"
    fast = tmp_path / "fast.log"
    slow.write_text(timing_log("slow", "-0.25", "0.9"))
    fast.write_text(timing_log("fast", "0.1", "0.3"))
    log = tmp_path / "route.log"
    log.write_text(ROUTE_LOG.format(last=0))
    code = flow_figures.main([f"--timing=slow={slow}", f"--timing=fast={fast}",
                              "--drc", str(tmp_path / "absent.rpt"), "--route-log", str(log)])
    assert code == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_figures_printed(tmp_path, capsys):
    slow = tmp_path / "slow.log"
    fast = tmp_path / "fast.log"
    slow.write_text(timing_log("slow", "-0.25", "0.9"))
    fast.write_text(timing_log("fast", "0.1", "0.3"))
    drc = tmp_path / "drc.rpt"
    drc.write_text("")
    log = tmp_path / "route.log"
    log.write_text(ROUTE_LOG.format(last=0))
    code = flow_figures.main([f"--timing=slow={slow}", f"--timing=fast={fast}",
                              "--drc", str(drc), "--route-log", str(log)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "setup_slack_ns = -0.250" in lines
    assert "hold_slack_ns = 0.300" in lines
    assert "route_violations = 0" in lines
