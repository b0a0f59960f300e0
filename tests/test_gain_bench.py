"""Gain bench helper tests."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import gain_bench  # noqa: E402


def test_frame_body_is_inlined_with_its_sources():
    print("checking that the frame body's nested include is inlined")
    text = gain_bench.inline_benches(gain_bench.project_text("benches/include/frame_body.spice"))
    assert ".include" not in text
    assert "xslice " in text and "tran " in text


def test_error_lines_are_found():
    print("checking the log lines that void a frame")
    assert gain_bench.error_line("doAnalyses: TRAN:  Timestep too small; time = 1e-6")
    assert gain_bench.error_line("Error: measure  idda  failed")
    assert gain_bench.error_line("tran simulation(s) aborted")
    assert not gain_bench.error_line("OSDI(debug) n.x1: WARNING: V(i1,c) voltage is greater than specified by vmax")
    assert not gain_bench.error_line("power_mw = 0.96")


def test_missing_environment_fails(monkeypatch):
    print("checking that a missing header fails")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(gain_bench.BenchError):
        gain_bench.write_deck("/tmp/gain_bench_test", 0.3)
