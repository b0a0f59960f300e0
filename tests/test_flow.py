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


RESET_OUTPUT = """\
flow_bench clear_flops {count}
flow_bench recovery begin
Startpoint: sequencer.synchroniser.clear$_DFF_PP1_
Endpoint: decimator.third[4]$_DFF_PP0_
Path Type: max
  67.5676   64.4100   library {recovery} time
            {recovery_slack}   slack (MET)
flow_bench recovery end
flow_bench removal begin
Startpoint: sequencer.synchroniser.clear$_DFF_PP1_
Endpoint: sequencer.chop$_DFF_PP0_
Path Type: min
   0.2100    0.1900   library {removal} time
            {removal_slack}   slack (MET)
flow_bench removal end
"""


def reset_output(count=1, recovery="recovery", removal="removal", recovery_slack="61.2040",
                 removal_slack="0.8120"):
    return RESET_OUTPUT.format(count=count, recovery=recovery, removal=removal,
                               recovery_slack=recovery_slack, removal_slack=removal_slack)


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


def test_reset_slacks_known_answer():
    print("checking recovery and removal slack of the synchronised clear")
    assert flow_bench.parse_reset_slacks(reset_output()) == (61.204, 0.812)


def test_reset_slacks_keep_order_and_sign():
    print("checking unequal recovery and removal slacks, one of them missed")
    text = reset_output(recovery_slack="-0.3000", removal_slack="5.5000")
    assert flow_bench.parse_reset_slacks(text) == (-0.3, 5.5)
    text = reset_output(recovery_slack="5.5000", removal_slack="-0.3000")
    assert flow_bench.parse_reset_slacks(text) == (5.5, -0.3)


@pytest.mark.parametrize("count", [0, 2, "x"])
def test_clear_flop_not_found_once_fails(count):
    print(f"checking timing output that finds {count} clear flops")
    with pytest.raises(BenchError, match="instead of one"):
        flow_bench.parse_reset_slacks(reset_output(count=count))


def test_reset_path_ending_in_setup_fails():
    print("checking a worst path from the clear that ends in a setup check")
    with pytest.raises(BenchError, match="no recovery check"):
        flow_bench.parse_reset_slacks(reset_output(recovery="setup"))


def test_missing_removal_report_fails():
    print("checking timing output that stops before the removal report")
    text = reset_output().split("flow_bench removal begin")[0]
    with pytest.raises(BenchError, match="0 removal reports"):
        flow_bench.parse_reset_slacks(text)


def test_reset_report_without_paths_fails():
    print("checking a recovery report that found no path")
    text = reset_output().replace("            61.2040   slack (MET)\n", "No paths found.\n")
    with pytest.raises(BenchError, match="0 slacks"):
        flow_bench.parse_reset_slacks(text)


@pytest.mark.parametrize("slack", ["abc", "1e+30", "nan"])
def test_unreadable_reset_slack_fails(slack):
    print(f"checking that a removal slack of {slack!r} is refused")
    with pytest.raises(BenchError, match="removal slack"):
        flow_bench.parse_reset_slacks(reset_output(removal_slack=slack))


def test_sta_script_times_the_clear_from_its_flop():
    print("checking that the timing script reports from the clear flop alone")
    script = flow_bench.sta_script("slow.lib", "6_final.v", "6_final.spef", "constraint.sdc")
    assert "report_checks -path_delay max -from $clear_flops" in script
    assert "report_checks -path_delay min -from $clear_flops" in script
    assert "[synchroniser_flop clear]" in script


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
