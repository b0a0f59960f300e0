"""Frame run helper tests."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import frame_runs  # noqa: E402


def test_frame_body_is_inlined_with_its_sources():
    print("checking that the frame body's nested include is inlined")
    text = frame_runs.inline_benches(frame_runs.project_text("benches/include/frame_body.spice"))
    assert ".include" not in text
    assert "xslice " in text and "tran " in text


def test_error_lines_are_found():
    print("checking the log lines that void a frame")
    assert frame_runs.error_line("doAnalyses: TRAN:  Timestep too small; time = 1e-6")
    assert frame_runs.error_line("Error: measure  idda  failed")
    assert frame_runs.error_line("tran simulation(s) aborted")
    assert not frame_runs.error_line("OSDI(debug) n.x1: WARNING: V(i1,c) voltage is greater than specified by vmax")
    assert not frame_runs.error_line("power_mw = 0.96")


def test_step_stop_is_told_from_other_errors():
    print("checking that only a step stop moves down the ladder")
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 7.1296e-06, timestep = 1.25e-22: cause unrecorded.\n" \
              "tran simulation(s) aborted\nError: measure  sum_p1_p  find(AT) : out of interval\n"
    assert frame_runs.judge_log(stopped) == pytest.approx(7.1296e-06)
    assert frame_runs.judge_log("power_mw = 1.03\n") is None
    with pytest.raises(frame_runs.BenchError):
        frame_runs.judge_log("Error: unknown subckt: xslice\n")


def test_deck_gets_the_step_and_the_input(tmp_path, monkeypatch):
    print("checking the written deck's step control and input")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    path = frame_runs.write_deck(str(tmp_path), "benches/frame.sp", {"diff": 0.3, "common": 0}, "0.07n")
    text = open(path).read()
    assert ".csparam tmax = 0.07n" in text
    assert ".csparam tmax = 0.2n" not in text
    assert ".param diff = 0.3" in text
    assert ".include cells/" not in text and ".include benches/" not in text


def test_every_rung_is_written(tmp_path, monkeypatch):
    print("checking that every rung of the ladder sets its step")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    for number, step in enumerate(frame_runs.STEP_LADDER):
        for deck in ("benches/frame.sp", "benches/wake.sp"):
            text = open(frame_runs.write_deck(str(tmp_path / str(number)), deck, {}, step)).read()
            assert f".csparam tmax = {step}" in text


def test_deck_without_step_line_fails(tmp_path, monkeypatch):
    print("checking that a deck without its step line fails")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    with pytest.raises(frame_runs.BenchError):
        frame_runs.write_deck(str(tmp_path), "benches/bias_start.sp", {}, "0.1n")


def test_run_report(capsys):
    print("checking the report of a frame run")
    run = frame_runs.FrameRun("attempt2", "window_step_max_ns = 0.1032\npower_mw = 1\n", 2, 12.345)
    frame_runs.report_run(run, "plus_")
    printed = capsys.readouterr().out
    assert "plus_attempts = 2" in printed
    assert "plus_cpu_minutes = 12.35" in printed
    assert "plus_window_step_max_ns = 0.1032" in printed


def test_run_report_needs_the_window_step():
    print("checking that a run without its window step fails")
    with pytest.raises(frame_runs.BenchError):
        frame_runs.report_run(frame_runs.FrameRun("attempt1", "power_mw = 1\n", 1, 3.0))


def test_figures_are_read():
    print("checking the figures read from a log")
    found = frame_runs.figures("power_mw = 1.0348\nsum_cm_mv = 354.62\nnoise line\nmeas = \n")
    assert found == {"power_mw": 1.0348, "sum_cm_mv": 354.62}


def test_missing_environment_fails(monkeypatch):
    print("checking that a missing header fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(frame_runs.BenchError):
        frame_runs.write_deck("/tmp/frame_runs_test", "benches/frame.sp", {}, "0.1n")


def decimator_levels(code, strobe=(0, 1, 0), supply=1.2):
    """Deck figures for a DOUT code and DVALID levels."""
    bits = code & 0x3FFF
    printed = {name: supply * level for name, level in zip(("dvalid_before", "dvalid_level", "dvalid_after"), strobe)}
    printed.update({f"dout_level{bit}": supply * ((bits >> bit) & 1) for bit in range(14)})
    return printed


@pytest.mark.parametrize("code", [4096, -4096, 5, -1234, 8191, -8192, 0])
def test_decimator_code_is_read(code):
    print(f"checking that DOUT {code} is read in two's complement")
    assert frame_runs.decimator_output(decimator_levels(code), 1.2) == code


@pytest.mark.parametrize("strobe", [(1, 1, 0), (0, 0, 0), (0, 1, 1)])
def test_decimator_strobe_must_be_one_clock(strobe):
    print(f"checking that DVALID {strobe} fails")
    with pytest.raises(frame_runs.BenchError):
        frame_runs.decimator_output(decimator_levels(77, strobe), 1.2)


def test_decimator_level_between_rails_fails():
    print("checking that a DOUT bit at mid-rail fails")
    printed = decimator_levels(77)
    printed["dout_level3"] = 0.6
    with pytest.raises(frame_runs.BenchError):
        frame_runs.decimator_output(printed, 1.2)


def test_decimator_missing_bit_fails():
    print("checking that a missing DOUT bit fails")
    printed = decimator_levels(77)
    del printed["dout_level13"]
    with pytest.raises(frame_runs.BenchError):
        frame_runs.decimator_output(printed, 1.2)


def sign_off_layout(tmp_path, monkeypatch, bench, header_lines, cells=".subckt slice a b\n.ends slice\n"):
    """A sign-off run's folders for one bench, with its header and netlist."""
    work = tmp_path / "spec" / bench / "tt"
    work.mkdir(parents=True)
    header = work / "header.spice"
    header.write_text("\n".join(header_lines) + "\n")
    netlist = work / "cells.spice"
    netlist.write_text(f"* The cells of bench {bench}\n" + cells)
    monkeypatch.setenv("SIGNOFF_DIR", str(work))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return work


def test_frame_key_reads_what_sets_the_frame(tmp_path, monkeypatch):
    print("checking that the frame key ignores comments and the repeated input, and nothing else")
    corner = [".lib models.lib mos_tt", ".temp 27"]
    sign_off_layout(tmp_path, monkeypatch, "frame", ["* tt common=0.0 diff=-0.3"] + corner +
                    [".param common=0.0", ".param diff=-0.3"])
    from_frame = frame_runs.frame_key("benches/frame.sp", {"diff": -0.3, "common": 0.0})
    sign_off_layout(tmp_path, monkeypatch, "gain", ["* tt"] + corner)
    assert frame_runs.frame_key("benches/frame.sp", {"diff": -0.3, "common": 0}) == from_frame
    assert frame_runs.frame_key("benches/frame.sp", {"diff": 0.3, "common": 0}) != from_frame
    assert frame_runs.frame_key("benches/wake.sp", {}) != from_frame
    sign_off_layout(tmp_path, monkeypatch, "model", ["* tt"] + corner[:1] + [".temp 85"])
    assert frame_runs.frame_key("benches/frame.sp", {"diff": -0.3, "common": 0}) != from_frame
    sign_off_layout(tmp_path, monkeypatch, "wake", ["* tt"] + corner, ".subckt slice a c\n.ends slice\n")
    assert frame_runs.frame_key("benches/frame.sp", {"diff": -0.3, "common": 0}) != from_frame


def test_frame_key_refuses_a_header_that_sets_another_input(tmp_path, monkeypatch):
    print("checking that a header input unlike the bench's fails")
    sign_off_layout(tmp_path, monkeypatch, "frame", ["* tt", ".param diff=0.3"])
    with pytest.raises(frame_runs.BenchError):
        frame_runs.frame_key("benches/frame.sp", {"diff": -0.3, "common": 0})


def fake_ladder(calls, fail=False):
    """A ladder that writes a finished run's files instead of simulating."""
    def ladder(folder, deck_name, params, label):
        calls.append(folder)
        if fail:
            raise frame_runs.BenchError("every step limit stopped")
        work = os.path.join(folder, "attempt1")
        os.makedirs(work)
        for name in frame_runs.SHARED_FILES:
            with open(os.path.join(work, name), "w") as stream:
                stream.write(f"{name} of {folder}\nwindow_step_max_ns = 0.1\n")
        return frame_runs.FrameRun(work, "window_step_max_ns = 0.1\n", 1, 30.0)
    return ladder


def test_same_frame_runs_once_in_a_sign_off(tmp_path, monkeypatch, capsys):
    print("checking that a second bench reads the first bench's frame")
    calls = []
    monkeypatch.setattr(frame_runs, "run_ladder", fake_ladder(calls))
    corner = ["* tt", ".temp 27"]
    first_work = sign_off_layout(tmp_path, monkeypatch, "frame", corner)
    first = frame_runs.run_frame(str(first_work), "benches/frame.sp", {"diff": -0.3, "common": 0}, "first")
    second_work = sign_off_layout(tmp_path, monkeypatch, "gain", corner)
    second = frame_runs.run_frame(str(second_work / "minus"), "benches/frame.sp", {"diff": -0.3, "common": 0.0}, "second")
    assert calls == [str(first_work)]
    assert not first.shared and second.shared
    assert second.work == str(second_work / "minus" / "shared")
    assert open(os.path.join(second.work, "frame.txt")).read().startswith(f"frame.txt of {first_work}\n")
    assert (second.attempts, second.cpu_minutes) == (1, 30.0)
    frame_runs.report_run(second)
    assert "shared = 1" in capsys.readouterr().out


def test_other_frames_are_not_shared(tmp_path, monkeypatch):
    print("checking that another input or a run outside a sign-off runs its own frame")
    calls = []
    monkeypatch.setattr(frame_runs, "run_ladder", fake_ladder(calls))
    work = sign_off_layout(tmp_path, monkeypatch, "frame", ["* tt"])
    frame_runs.run_frame(str(work / "minus"), "benches/frame.sp", {"diff": -0.3, "common": 0}, "minus")
    frame_runs.run_frame(str(work / "plus"), "benches/frame.sp", {"diff": 0.3, "common": 0}, "plus")
    assert len(calls) == 2
    alone = tmp_path / "alone"
    alone.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(alone))
    frame_runs.run_frame(str(alone), "benches/frame.sp", {"diff": -0.3, "common": 0}, "alone")
    assert len(calls) == 3


def test_failed_frame_fails_its_sharers(tmp_path, monkeypatch):
    print("checking that a bench waiting on a failed frame fails too")
    calls = []
    monkeypatch.setattr(frame_runs, "run_ladder", fake_ladder(calls, fail=True))
    work = sign_off_layout(tmp_path, monkeypatch, "frame", ["* tt"])
    for name in ("first", "second"):
        with pytest.raises(frame_runs.BenchError):
            frame_runs.run_frame(str(work / name), "benches/frame.sp", {"diff": -0.3, "common": 0}, name)
    assert len(calls) == 1


def test_transient_runs_at_a_lower_priority(tmp_path, monkeypatch):
    print("checking that a frame's ngspice runs niced, so the short benches get the cores first")
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nnice > niceness.txt\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    work = tmp_path / "work"
    work.mkdir()
    code, _ = frame_runs.run_ngspice("frame.sp", str(work))
    assert code == 0
    expected = min(os.nice(0) + frame_runs.FRAME_NICENESS, 19)
    assert int((work / "niceness.txt").read_text()) == expected
