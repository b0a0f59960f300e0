"""Decoder and ideal loop tests."""

import filecmp
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)

import generate_cases  # noqa: E402
from bitstream import ideal_loop  # noqa: E402
from bitstream.decoder import (BitstreamError, FULL_SCALE, decode,  # noqa: E402
                           decode_file, parse_bits)

with open(os.path.join(CASES, "expected.json")) as _stream:
    EXPECTED = json.load(_stream)
BOUND = EXPECTED["bound_v"]
FRAMES = EXPECTED["frames"]


@pytest.fixture
def progress(capsys):
    def report(text):
        with capsys.disabled():
            print(f"\n  {text}", end="")
    return report


def case_path(name):
    return os.path.join(CASES, name)


def run_decoder(*arguments):
    return subprocess.run([sys.executable, "-m", "bitstream.decoder", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


# Known bitstreams

@pytest.mark.parametrize("name", sorted(FRAMES))
def test_known_bitstream_within_bound(name, progress):
    case = FRAMES[name]
    result = decode_file(case_path(f"{name}.bits"))
    error = result.diff_v - case["diff_v"]
    progress(f"{name}: decoded {result.diff_v:+.6f} V, error {error * 1e6:+.2f} uV")
    assert abs(error) <= BOUND


@pytest.mark.parametrize("name", sorted(FRAMES))
def test_error_matches_final_v3(name, progress):
    # The decode error must equal -V3 after the last transfer, scaled, if bits and weights line up
    case = FRAMES[name]
    result = decode_file(case_path(f"{name}.bits"))
    error = result.diff_v - case["diff_v"]
    progress(f"{name}: error {error * 1e6:+.3f} uV, from V3 {case['expected_error_v'] * 1e6:+.3f} uV")
    assert error == pytest.approx(case["expected_error_v"], abs=1e-12)


def test_one_bit_shift_is_seen(progress):
    bits = open(case_path("diff_p0p3.bits")).read().strip()
    shifted = bits[1:] + bits[-1]
    moved = decode(parse_bits(shifted)).diff_v - 0.3
    progress(f"one clock early: error {moved * 1e3:+.3f} mV")
    assert abs(moved) > 100 * BOUND


def test_offset_effect_stays_small(progress):
    for name in ("diff_p0p6_offset_p20", "diff_p0p6_offset_m20",
                 "diff_m0p6_offset_p20", "diff_m0p6_offset_m20"):
        error = FRAMES[name]["expected_error_v"]
        progress(f"{name}: {error * 1e6:+.2f} uV")
        assert abs(error) <= BOUND


def test_fresh_simulation_matches_cases(progress):
    for name, case in FRAMES.items():
        bits = ideal_loop.frame_bits(case["vf"], case["vs"], case["offset"])
        assert bits == open(case_path(f"{name}.bits")).read().strip(), name

        # Check the search's array decoder against the decoder
        array = ideal_loop.simulate(case["vf"], case["vs"], case["offset"]).bits
        assert ideal_loop.decode_array(array) == pytest.approx(decode(parse_bits(bits)).diff_v,
                                                               abs=1e-15)
    progress(f"{len(FRAMES)} frames agree with tests/cases")


# Sign and swap

def test_swapping_f_and_s_flips_sign(progress):
    first = decode_file(case_path("swap_fs_a.bits")).diff_v
    second = decode_file(case_path("swap_fs_b.bits")).diff_v
    progress(f"F/S swapped: {first:+.6f} V and {second:+.6f} V")
    assert first == pytest.approx(0.2, abs=BOUND)
    assert second == pytest.approx(-0.2, abs=BOUND)
    assert first + second == pytest.approx(0.0, abs=2 * BOUND)


def test_swapping_f_and_s_on_the_model(progress):
    for vf, vs in ((0.3, -0.3), (0.27, 0.01), (-0.12, 0.21)):
        forward = decode(parse_bits(ideal_loop.frame_bits(vf, vs))).diff_v
        backward = decode(parse_bits(ideal_loop.frame_bits(vs, vf))).diff_v
        progress(f"VF {vf:+.2f} VS {vs:+.2f}: {forward:+.6f} V, swapped {backward:+.6f} V")
        assert forward == pytest.approx(vf - vs, abs=BOUND)
        assert backward == pytest.approx(vs - vf, abs=BOUND)


# Unclipped value and DOUT clip

# The frames at +-0.31 V decode 2.8 uV inside, just under the half code at 4232.5
@pytest.mark.parametrize("name, volts, dout, clipped", [
    ("diff_p0p31", 0.31, 4232, False),
    ("diff_m0p31", -0.31, -4232, False),
    ("diff_p0p6", 0.6, 8191, True),
    ("diff_m0p6", -0.6, -8192, False),
])
def test_unclipped_value_and_dout(name, volts, dout, clipped, progress):
    result = decode_file(case_path(f"{name}.bits"))
    progress(f"{name}: {result.diff_v:+.6f} V, DOUT {result.dout}, clipped {result.clipped}")
    assert result.diff_v == pytest.approx(volts, abs=BOUND)
    assert result.dout == dout
    assert result.clipped == clipped


def test_dout_rounding_and_limits(progress):
    from bitstream.decoder import dout_code
    progress("DOUT at chosen D values")
    assert dout_code(0) == (0, False)
    assert dout_code(FULL_SCALE) == (8191, True)
    assert dout_code(-FULL_SCALE) == (-8192, False)
    assert dout_code(-2 * FULL_SCALE) == (-8192, True)
    half_lsb = FULL_SCALE // 16384
    assert dout_code(half_lsb)[0] == 0
    assert dout_code(half_lsb + 1)[0] == 1
    assert dout_code(-half_lsb - 1)[0] == -1


def test_command_line_writes_json(tmp_path, progress):
    out = tmp_path / "result.json"
    completed = run_decoder(case_path("diff_m0p3.bits"), "--json", str(out))
    progress(f"command line exit {completed.returncode}")
    assert completed.returncode == 0, completed.stderr
    result = json.loads(out.read_text())
    assert result["bits"] == 228
    assert result["diff_v"] == pytest.approx(-0.3, abs=BOUND)
    assert "dout = -4096" in completed.stdout


# Broken bitstreams

@pytest.mark.parametrize("name, message", [
    ("truncated.bits", "227 bits"),
    ("garbled.bits", "garbled"),
    ("empty.bits", "empty"),
])
def test_broken_bitstream_raises(name, message, progress):
    with pytest.raises(BitstreamError, match=message) as caught:
        decode_file(case_path(name))
    progress(f"{name}: {caught.value}")


@pytest.mark.parametrize("name", ["truncated.bits", "garbled.bits", "empty.bits"])
def test_broken_bitstream_command_line(name, tmp_path, progress):
    out = tmp_path / "result.json"
    completed = run_decoder(case_path(name), "--json", str(out))
    progress(f"{name}: exit {completed.returncode}, {completed.stderr.strip()}")
    assert completed.returncode != 0
    assert "error" in completed.stderr
    assert not out.exists()


def test_stale_result_removed_on_failure(tmp_path, progress):
    out = tmp_path / "result.json"
    out.write_text('{"diff_v": 0.3}\n')
    completed = run_decoder(case_path("truncated.bits"), "--json", str(out))
    progress(f"stale result present after failure: {out.exists()}")
    assert completed.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("0" * 229, "229 bits"),
    ("01" * 114 + " ", "garbled"),
    ("01" * 57 + "\n" + "01" * 57, "garbled"),
    ("\n", "empty"),
])
def test_parse_rejects(text, message, progress):
    with pytest.raises(BitstreamError, match=message):
        parse_bits(text)
    progress(f"rejected: {message}")


def test_missing_file_raises(tmp_path, progress):
    with pytest.raises(BitstreamError, match="cannot read"):
        decode_file(tmp_path / "absent.bits")
    progress("missing file rejected")


# Generated cases and the coefficient search

def test_cases_are_reproducible(tmp_path, progress):
    generate_cases.generate(str(tmp_path))
    names = sorted(name for name in os.listdir(tmp_path))
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, names, shallow=False)
    progress(f"{len(match)} generated files match tests/cases")
    assert not mismatch and not errors


def test_search_returns_design(progress):
    design, runs = ideal_loop.search(log=lambda text: progress(text))
    assert design == ideal_loop.DESIGN
    assert all(result.passed for _, result in runs)
