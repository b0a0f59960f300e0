"""Capture and frame decode tests."""

import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import frame_runs  # noqa: E402
import generate_cases  # noqa: E402
from bitstream.capture import (CaptureError, capture, capture_file,  # noqa: E402
                           read_waveform)
from bitstream.decoder import BitstreamError, decode, parse_bits  # noqa: E402

with open(os.path.join(CASES, "expected.json")) as _stream:
    EXPECTED = json.load(_stream)
BOUND = EXPECTED["bound_v"]
VDDD = EXPECTED["waveforms"]["vddd"]
KNOWN_CASE = EXPECTED["waveforms"]["case"]
KNOWN_BITS = open(os.path.join(CASES, f"{KNOWN_CASE}.bits")).read().strip()
KNOWN_DIFF = EXPECTED["frames"][KNOWN_CASE]["diff_v"]


@pytest.fixture
def progress(capsys):
    def report(text):
        with capsys.disabled():
            print(f"\n  {text}", end="")
    return report


def case_path(name):
    return os.path.join(CASES, name)


def write_waveform(path, data):
    path.write_text(generate_cases.waveform_text(data))
    return path


# Known waveform

def test_known_waveform(progress):
    time, _, _, _ = read_waveform(case_path("frame_known.txt"))
    steps = set(round(step * 1e12) for step in (time[1:] - time[:-1]))
    bits = capture_file(case_path("frame_known.txt"), VDDD)
    decoded = decode(parse_bits(bits)).diff_v
    progress(f"{len(time)} points, {len(steps)} distinct steps, decoded {decoded:+.6f} V")
    assert len(steps) > 100
    assert bits == KNOWN_BITS
    assert decoded == pytest.approx(KNOWN_DIFF, abs=BOUND)


def test_known_waveform_without_gap(tmp_path, progress):
    bits = [int(c) for c in KNOWN_BITS]
    path = write_waveform(tmp_path / "frame.txt", generate_cases.waveform(bits, gap=0))
    captured = capture_file(path, VDDD)
    progress("gap of 0 clocks captured")
    assert captured == KNOWN_BITS


def test_low_supply_threshold(tmp_path, progress):
    bits = [int(c) for c in KNOWN_BITS]
    data = generate_cases.waveform(bits)
    data[:, 1:] *= 1.08 / VDDD
    path = write_waveform(tmp_path / "frame.txt", data)
    progress("vddd 1.08 V waveform captured at 0.54 V")
    assert capture_file(path, 1.08) == KNOWN_BITS


def test_falling_edge_gives_other_answer(progress):
    # Invert CLK so its rising edges fall where the real falling edges are
    time, clock, y, bitvalid = read_waveform(case_path("frame_known.txt"))
    swapped = capture(time, VDDD - clock, y, bitvalid, VDDD)
    decoded = decode(parse_bits(swapped)).diff_v
    progress(f"falling-edge capture decodes {decoded:+.6f} V against {KNOWN_DIFF:+.6f} V")
    assert swapped != KNOWN_BITS
    assert abs(decoded - KNOWN_DIFF) > 100 * BOUND


# Broken waveforms

def test_227_valid_bits_fail(progress):
    with pytest.raises(CaptureError, match="227 valid bits") as caught:
        capture_file(case_path("frame_227.txt"), VDDD)
    progress(str(caught.value))


def test_garbled_waveform_fails(progress):
    with pytest.raises(CaptureError, match="not a number") as caught:
        capture_file(case_path("frame_garbled.txt"), VDDD)
    progress(str(caught.value))


def test_midlevel_y_fails(progress):
    with pytest.raises(CaptureError, match="metastable") as caught:
        capture_file(case_path("frame_midlevel.txt"), VDDD)
    progress(str(caught.value))


def test_midlevel_bitvalid_fails(tmp_path, progress):
    time, clock, y, bitvalid = read_waveform(case_path("frame_known.txt"))
    bitvalid = bitvalid.copy()
    bitvalid[len(bitvalid) // 2:] = 0.5 * VDDD
    with pytest.raises(CaptureError, match="BITVALID") as caught:
        capture(time, clock, y, bitvalid, VDDD)
    progress(str(caught.value))


def test_split_runs_fail(progress):
    # Move one S bit into the gap, keeping the count at 228
    bits = [int(c) for c in KNOWN_BITS]
    data = generate_cases.waveform(bits)
    clocks, _ = generate_cases.frame_clocks()
    hole = generate_cases.start_of(clocks[60])
    extra = generate_cases.start_of(clocks[40] - 3)
    bitvalid = data[:, 3].copy()
    period = generate_cases.PERIOD
    bitvalid[(data[:, 0] > hole + period / 2 + 1e-9)
             & (data[:, 0] < hole + 1.5 * period)] = 0.0
    bitvalid[(data[:, 0] > extra + period / 2 + 1e-9)
             & (data[:, 0] < extra + 1.5 * period)] = VDDD
    with pytest.raises(CaptureError, match="runs of") as caught:
        capture(data[:, 0], data[:, 1], data[:, 2], bitvalid, VDDD)
    progress(str(caught.value))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(clk) v(y)\n 0 0 0\n 1e-9 1.2 0\n", "header"),
    (" time v(clk) v(y) v(bitvalid)\n 0 0 0 0\n", "too few"),
    (" time v(clk) v(y) v(bitvalid)\n 0 0 0 0\n 1e-9 1.2 0\n", "3 fields"),
    (" time v(clk) v(y) v(bitvalid)\n 1e-9 0 0 0\n 1e-9 1.2 0 0\n", "increase"),
    (" time v(clk) v(y) v(bitvalid)\n 0 0 0 0\n 1e-9 0 0 0\n", "no rising CLK edge"),
])
def test_bad_files_fail(text, message, tmp_path, progress):
    path = tmp_path / "frame.txt"
    path.write_text(text)
    with pytest.raises(CaptureError, match=message):
        capture_file(path, VDDD)
    progress(f"rejected: {message}")


def test_missing_waveform_fails(tmp_path, progress):
    with pytest.raises(CaptureError, match="cannot read"):
        capture_file(tmp_path / "absent.txt", VDDD)
    progress("missing waveform rejected")


# Capture and decode of a finished frame run

def decode_run(directory, vddd=None, monkeypatch=None):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    if vddd is not None:
        monkeypatch.setenv("SIGNOFF_VDDD", str(vddd))
    return frame_runs.decode(str(directory))


def test_frame_run_decodes(tmp_path, monkeypatch, progress):
    shutil.copy(case_path("frame_known.txt"), tmp_path / "frame.txt")
    result = decode_run(tmp_path, VDDD, monkeypatch)
    progress(f"decoded {result.diff_v * 1e3:.4f} mV, DOUT {result.dout}")
    assert result.diff_v == pytest.approx(KNOWN_DIFF, abs=BOUND)
    assert result.dout == 4096
    assert (tmp_path / "frame.bits").read_text().strip() == KNOWN_BITS


def test_frame_run_takes_the_digital_supply(tmp_path, monkeypatch, progress):
    shutil.copy(case_path("frame_known.txt"), tmp_path / "frame.txt")
    with pytest.raises(CaptureError):
        decode_run(tmp_path, VDDD * 2, monkeypatch)
    progress("a digital supply twice the waveform's rejected")


@pytest.mark.parametrize("name", ["frame_227.txt", "frame_garbled.txt", "frame_midlevel.txt", None])
def test_frame_run_decode_fails(name, tmp_path, monkeypatch, progress):
    if name:
        shutil.copy(case_path(name), tmp_path / "frame.txt")
    with pytest.raises((CaptureError, BitstreamError)) as caught:
        decode_run(tmp_path, VDDD, monkeypatch)
    progress(f"{name}: {caught.value}")
    assert not (tmp_path / "frame.bits").exists()
