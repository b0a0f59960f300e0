"""Flow bench parsing tests."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))

import flow_bench  # noqa: E402
from flow_bench import BenchError  # noqa: E402

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2055 violations.
[INFO DRT-0199]   Number of violations = 2055.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 54.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = {drc}.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found {antenna} net violations.
[INFO ANT-0001] Found {antenna} pin violations.
"""

DRC_ENTRY = """\
violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (1.0600, 385.2400) - (1.3600, 385.4600) on Layer Metal3
"""

STA_OUTPUT = """\
Startpoint: sequencer.state[7]$_DFF_PP0_
            0.1365   slack (MET)
flow_bench setup_slack_ns {setup}
flow_bench hold_slack_ns {hold}
"""


def test_clean_route_counts_zero():
    print("checking a clean route log and an empty DRC report")
    assert flow_bench.route_violations(ROUTE_LOG.format(drc=0, antenna=0), "") == 0


def test_route_adds_drc_and_antenna():
    print("checking that the last DRC count and the last antenna count are added")
    log = ROUTE_LOG.format(drc=2, antenna=3)
    assert flow_bench.route_violations(log, DRC_ENTRY * 2) == 5


def test_route_log_without_count_fails():
    print("checking a route log that stopped before its first iteration")
    with pytest.raises(BenchError, match="violation count"):
        flow_bench.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_route_log_without_antenna_check_fails():
    print("checking a route log without its antenna check")
    with pytest.raises(BenchError, match="antenna"):
        flow_bench.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "")


def test_garbled_last_count_fails():
    print("checking a route log whose last violation count is garbled")
    with pytest.raises(BenchError, match="unreadable violation count"):
        flow_bench.route_violations(ROUTE_LOG.format(drc="many", antenna=0), "")


def test_report_disagreeing_with_log_fails():
    print("checking a DRC report that lists more than the log counts")
    with pytest.raises(BenchError, match="lists 1"):
        flow_bench.route_violations(ROUTE_LOG.format(drc=0, antenna=0), DRC_ENTRY)


def test_missing_report_fails(tmp_path):
    print("checking a report that the flow did not write")
    with pytest.raises(BenchError, match="missing report"):
        flow_bench.read_report(tmp_path / "5_route_drc.rpt")


def test_slacks_known_answer():
    print("checking setup and hold slack as printed by the timing script")
    assert flow_bench.parse_slacks(STA_OUTPUT.format(setup="19.0675", hold="0.3252")) == (19.0675, 0.3252)


def test_negative_slack_keeps_sign():
    print("checking that a hold miss is read as a negative slack")
    setup, hold = flow_bench.parse_slacks(STA_OUTPUT.format(setup="12.5000", hold="-0.0420"))
    assert setup == 12.5
    assert hold == -0.042


@pytest.mark.parametrize("setup, hold", [("abc", "0.1"), ("1e+30", "0.1"), ("nan", "0.1"), ("1.0", "")])
def test_unreadable_or_untimed_slack_fails(setup, hold):
    print(f"checking that setup {setup!r} and hold {hold!r} are refused")
    with pytest.raises(BenchError):
        flow_bench.parse_slacks(STA_OUTPUT.format(setup=setup, hold=hold))


def test_missing_slack_fails():
    print("checking timing output that stops before the hold slack")
    with pytest.raises(BenchError, match="0 hold"):
        flow_bench.parse_slacks("flow_bench setup_slack_ns 1.0\n")


def test_repeated_slack_fails():
    print("checking timing output with two setup slacks")
    text = STA_OUTPUT.format(setup="1.0", hold="0.1") + "flow_bench setup_slack_ns 2.0\n"
    with pytest.raises(BenchError, match="2 setup"):
        flow_bench.parse_slacks(text)


def test_missing_tool_fails(monkeypatch):
    print("checking that a missing tool stops the bench")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(BenchError, match="missing tool"):
        flow_bench.check_tools()


def test_unknown_platform_fails(monkeypatch, tmp_path):
    print("checking that a flow without the kit's platform stops the bench")
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr(flow_bench, "PLATFORM", "nokit")
    monkeypatch.setattr(flow_bench.shutil, "which", lambda tool: "/usr/bin/" + tool)
    with pytest.raises(BenchError, match="nokit"):
        flow_bench.check_tools()


def test_work_folder_follows_signoff_dir(monkeypatch, tmp_path):
    print("checking the work folder with and without SIGNOFF_DIR")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow_bench.work_folder() == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow_bench.work_folder() == flow_bench.ROOT / "build" / "flow"
