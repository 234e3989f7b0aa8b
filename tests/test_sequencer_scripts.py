import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_bench  # noqa: E402
import sequencer_flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sequencer"


def flow_tree(tmp_path, drc=None, antenna=None, route_log=None):
    """A flow work folder holding the given case files under the flow's names."""
    reports = tmp_path / "reports" / sequencer_flow.STAGE
    logs = tmp_path / "logs" / sequencer_flow.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((drc, reports / "5_route_drc.rpt"),
                         (antenna, reports / "drt_antennas.log"),
                         (route_log, logs / "5_2_route.log")):
        if case == "":
            target.write_text("")
        elif case is not None:
            shutil.copy(CASES / case, target)
    return tmp_path


# Route violations

def test_clean_route(tmp_path):
    work = flow_tree(tmp_path, drc="", antenna="", route_log="route_log_clean.log")
    assert sequencer_flow.route_violations(work) == 0


def test_violations_add_drc_and_antenna(tmp_path):
    work = flow_tree(tmp_path, drc="route_drc_two.rpt", antenna="antenna_one.log",
                     route_log="route_log_three.log")
    # Log counts 3 DRC and 1 antenna net, the report 2 entries: the larger DRC count is taken
    assert sequencer_flow.route_violations(work) == 4


def test_larger_drc_count_from_report(tmp_path):
    work = flow_tree(tmp_path, drc="route_drc_two.rpt", antenna="", route_log="route_log_clean.log")
    assert sequencer_flow.route_violations(work) == 2


def test_missing_drc_report_fails(tmp_path):
    work = flow_tree(tmp_path, antenna="", route_log="route_log_clean.log")
    with pytest.raises(sequencer_flow.FlowError, match="5_route_drc.rpt"):
        sequencer_flow.route_violations(work)


def test_missing_antenna_report_fails(tmp_path):
    work = flow_tree(tmp_path, drc="", route_log="route_log_clean.log")
    with pytest.raises(sequencer_flow.FlowError, match="drt_antennas.log"):
        sequencer_flow.route_violations(work)


def test_garbled_drc_report_fails(tmp_path):
    work = flow_tree(tmp_path, drc="timing_slow.log", antenna="", route_log="route_log_clean.log")
    with pytest.raises(sequencer_flow.FlowError, match="no violation could be read"):
        sequencer_flow.route_violations(work)


def test_route_log_without_antenna_count_fails(tmp_path):
    work = flow_tree(tmp_path, drc="", antenna="", route_log="route_log_no_antenna.log")
    with pytest.raises(sequencer_flow.FlowError, match="ANT-0002"):
        sequencer_flow.route_violations(work)


def test_antenna_report_against_clean_log_fails(tmp_path):
    work = flow_tree(tmp_path, drc="", antenna="antenna_one.log", route_log="route_log_clean.log")
    with pytest.raises(sequencer_flow.FlowError, match="drt_antennas.log"):
        sequencer_flow.route_violations(work)


# Slack

def test_slack_known_answer():
    slack = sequencer_flow.parse_slack((CASES / "timing_slow.log").read_text(), "case")
    assert slack == {"setup": 0.816, "hold": 1.405}


def test_slack_keeps_sign_in_either_order():
    slack = sequencer_flow.parse_slack((CASES / "timing_reversed.log").read_text(), "case")
    assert slack == {"setup": 2.5, "hold": -0.052}


def test_unconstrained_slack_fails():
    with pytest.raises(sequencer_flow.FlowError, match="no path was timed"):
        sequencer_flow.parse_slack((CASES / "timing_unconstrained.log").read_text(), "case")


def test_missing_hold_slack_fails():
    with pytest.raises(sequencer_flow.FlowError, match="min"):
        sequencer_flow.parse_slack((CASES / "timing_no_hold.log").read_text(), "case")


# Bench figures

def test_bench_figures_known_answer():
    figures = sequencer_bench.parse_figures((CASES / "bench_output.log").read_text(), "case")
    assert figures == {"checks": 81032, "failures": 1427, "unknown_outputs": 3}


def test_bench_without_unknown_count_fails():
    with pytest.raises(sequencer_bench.BenchError, match="unknown_outputs"):
        sequencer_bench.parse_figures((CASES / "bench_no_unknown.log").read_text(), "case")


def test_bench_without_checks_fails():
    with pytest.raises(sequencer_bench.BenchError, match="no checks"):
        sequencer_bench.parse_figures((CASES / "bench_no_checks.log").read_text(), "case")


def test_bench_on_missing_design_fails(tmp_path):
    with pytest.raises(sequencer_bench.BenchError, match="not found"):
        sequencer_bench.run_bench(tmp_path / "absent.v", tmp_path, "absent")
