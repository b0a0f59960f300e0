"""Loop model tests in Icarus."""

import math
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))

import run_model  # noqa: E402
from bitstream.decoder import (F_CLOCKS, INPUT_CLOCKS, INPUT_WEIGHT, P_WEIGHTS,  # noqa: E402
                               VREF, decode)
from bitstream.ideal_loop import B, frame_bits, quantization_bound, simulate  # noqa: E402

BOUND = quantization_bound()

# Error weight of integrator 1 per clock, in volts of VF - VS per volt of input sample
CLOCK_WEIGHTS = np.concatenate([np.full(INPUT_CLOCKS, 1.0 / F_CLOCKS),
                                np.array(P_WEIGHTS) / (INPUT_WEIGHT * F_CLOCKS)])

# Frames compared with the ideal loop: diff, common, comparator offset
IDEAL_CASES = [
    (0.3, 0.0, 0.0),
    (-0.3, 0.0, 0.0),
    (0.0, 0.0, 0.0),
    (0.1234, 0.1, 0.0),
    (0.0, 0.3, 0.0),
    (-0.2, -0.15, 0.0),
    (0.2, 0.05, 0.013),
    (-0.4567, 0.0, -0.007),
    (0.6, 0.0, 0.02),
    (-0.6, 0.0, -0.02),
]


@pytest.fixture
def progress(capsys):
    def report(text):
        with capsys.disabled():
            print(f"\n  {text}", end="")
    return report


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    return run_model.compile_bench(tmp_path_factory.mktemp("model"))


def one_frame(image, progress, **parameters):
    frames = run_model.run_bench(image, parameters, log=progress)
    assert len(frames) == 1
    return frames[0]


def levels(diff, common):
    return common + diff / 2, common - diff / 2


def decoded(bits):
    return decode([int(bit) for bit in bits]).diff_v


def integrator1_shift(bits, vf, vs, gain_db=math.inf, swing_v=math.inf):
    """Decoded shift that a finite-gain, clipped integrator 1 gives along these bits.

    The trajectory of V1 is rebuilt from the bits with
    V[n+1] = V[n] (1 + 1/A) / (1 + (1 + b)/A) + b x[n] / (1 + (1 + b)/A),
    and each clock's departure from V[n] + b x[n] is carried to VF - VS
    through its decoder weight.
    """
    inverse_gain = 10.0 ** (-gain_db / 20.0)
    leak = (1 + inverse_gain) / (1 + (1 + B) * inverse_gain)
    weight = B / (1 + (1 + B) * inverse_gain)

    v1 = 0.0
    shift = 0.0
    for clock, bit in enumerate(bits):
        sample = vf if clock < F_CLOCKS else -vs if clock < INPUT_CLOCKS else 0.0
        step = sample - VREF * (2 * int(bit) - 1)
        following = min(max(leak * v1 + weight * step, -swing_v), swing_v)
        shift += CLOCK_WEIGHTS[clock] * (following - (v1 + B * step)) / B
        v1 = following
    return shift


# Ideal parameters against the ideal loop

@pytest.mark.parametrize("diff, common, offset", IDEAL_CASES)
def test_ideal_bits_match_ideal_loop(image, diff, common, offset, progress):
    parameters = {"diff": diff, "common": common}
    if offset:
        parameters["comparator_offset_v"] = offset
    printed, dout, bits = one_frame(image, progress, **parameters)

    vf, vs = levels(diff, common)
    expected = frame_bits(vf, vs, offset)
    progress(f"diff {diff:+.4f} V, common {common:+.3f} V, offset {offset * 1e3:+.0f} mV: "
             f"decoded {decoded(bits):+.6f} V, DOUT {dout}")
    assert printed == diff
    assert bits == expected


def test_sweep_matches_ideal_loop(image, progress):
    frames = run_model.run_bench(image, {"sweep": 7}, log=progress)
    diffs = [diff for diff, _, _ in frames]
    assert diffs[0] == -0.3 and diffs[-1] == pytest.approx(0.3, abs=1e-15)
    assert np.allclose(np.diff(diffs), 0.1)
    for diff, _, bits in frames:
        assert bits == frame_bits(*levels(diff, 0.0)), f"diff {diff}"


def test_gap_only_holds(image, progress):
    reference = frame_bits(*levels(0.2468, 0.1))
    for gap in (0, 63):
        _, _, bits = one_frame(image, progress, diff=0.2468, common=0.1, gap=gap)
        progress(f"gap {gap}: bits {'match' if bits == reference else 'differ'}")
        assert bits == reference


def test_run_frames_compiles_once(tmp_path, progress):
    messages = []
    first = run_model.run_frames(tmp_path, {"ota1_gain_db": math.inf}, log=messages.append, diff=0.3)
    first_steps = len(messages)
    second = run_model.run_frames(tmp_path, {"ota2_swing_v": math.inf}, log=messages.append, diff=0.3)
    progress(f"second run: {messages[first_steps]}")
    assert messages[0].startswith("compiling")
    assert messages[first_steps].startswith("using the compiled testbench")
    assert first == second
    assert first[0].bits == frame_bits(*levels(0.3, 0.0))


# Decimator against the decoder

def test_dout_matches_decoder(image, progress):
    frames = run_model.run_bench(image, {"sweep": 9, "common": 0.05}, log=progress)
    for diff, common, offset in IDEAL_CASES:
        frames += run_model.run_bench(image, {"diff": diff, "common": common,
                                              "comparator_offset_v": offset}, log=progress)
    codes = set()
    for diff, dout, bits in frames:
        expected = decode([int(bit) for bit in bits]).dout
        assert dout == expected, f"diff {diff}: decimator {dout}, decoder {expected}"
        codes.add(dout)
    progress(f"{len(frames)} frames agree, codes from {min(codes)} to {max(codes)}")
    assert {-8192, 8191} <= codes


def test_reference_scales_the_code(image, progress):
    _, _, bits = one_frame(image, progress, diff=0.3, vref=0.66)
    expected = 0.3 * VREF / 0.66
    progress(f"vref 0.66 V: decoded {decoded(bits):+.6f} V, expected {expected:+.6f} V")
    assert decoded(bits) == pytest.approx(expected, abs=2 * BOUND)


# Finite OTA1 gain

@pytest.mark.parametrize("diff, common",
                         [(0.3, 0.0), (-0.3, 0.0), (0.0, 0.0), (0.0, 0.3), (0.1, -0.1)])
def test_ota1_gain_shift_follows_leakage(image, diff, common, progress):
    gain_db = 40.0
    _, _, bits = one_frame(image, progress, diff=diff, common=common, ota1_gain_db=gain_db)

    shift = decoded(bits) - diff
    predicted = integrator1_shift(bits, *levels(diff, common), gain_db=gain_db)
    progress(f"diff {diff:+.2f} V, common {common:+.2f} V at {gain_db:.0f} dB: "
             f"shift {shift * 1e6:+.1f} uV, predicted {predicted * 1e6:+.1f} uV")
    assert abs(predicted) > 0.3e-3
    assert shift == pytest.approx(predicted, rel=0.15, abs=2 * BOUND)


def test_ota1_gain_shrinks_the_span(image, progress):
    gain_db = 40.0
    span = {}
    for parameters in ({}, {"ota1_gain_db": gain_db}):
        low = decoded(one_frame(image, progress, diff=-0.3, **parameters)[2])
        high = decoded(one_frame(image, progress, diff=0.3, **parameters)[2])
        span[bool(parameters)] = high - low

    # Estimate a gain error of -b/A
    # V1 loses about b/A of itself per clock, and its mean over F and S is near b u.
    estimate = -B * 10 ** (-gain_db / 20)
    error = span[True] / span[False] - 1
    progress(f"gain error at {gain_db:.0f} dB: {error * 100:+.3f} %,"
             f" estimate {estimate * 100:+.3f} %")
    assert 1.5 * estimate < error < 0.75 * estimate


# Swing limits

def test_ota1_swing_clips(image, progress):
    swing_v = 0.22
    peaks = {diff: np.abs(simulate(*levels(diff, 0.0)).v1).max() for diff in (-0.3, 0.3)}
    assert peaks[-0.3] < swing_v < peaks[0.3]

    # Keep the bits while the peak stays inside the limit
    _, _, bits = one_frame(image, progress, diff=-0.3, ota1_swing_v=swing_v)
    assert bits == frame_bits(*levels(-0.3, 0.0))

    # Lose charge where the peak goes beyond it
    _, _, bits = one_frame(image, progress, diff=0.3, ota1_swing_v=swing_v)
    shift = decoded(bits) - 0.3
    predicted = integrator1_shift(bits, *levels(0.3, 0.0), swing_v=swing_v)
    progress(f"limit {swing_v} V, peak {peaks[0.3]:.3f} V: shift {shift * 1e6:+.1f} uV, "
             f"predicted {predicted * 1e6:+.1f} uV")
    assert predicted < -0.5e-3
    assert shift == pytest.approx(predicted, rel=0.15, abs=2 * BOUND)


def test_small_ota1_swing_breaks_the_loop(image, progress):
    for diff in (-0.3, 0.3):
        _, _, bits = one_frame(image, progress, diff=diff, ota1_swing_v=0.1)
        progress(f"limit 0.1 V at {diff:+.1f} V: decoded {decoded(bits):+.4f} V")
        assert abs(decoded(bits) - diff) > 0.1


def test_ota2_swing_clips(image, progress):
    frame = simulate(*levels(0.3, 0.0))
    peak = max(np.abs(frame.v2).max(), np.abs(frame.v3).max())
    ideal = frame_bits(*levels(0.3, 0.0))
    for swing_v, clipped in ((0.08, False), (0.03, True)):
        _, _, bits = one_frame(image, progress, diff=0.3, ota2_swing_v=swing_v)
        outcome = "differ" if bits != ideal else "match"
        progress(f"limit {swing_v} V, peak {peak:.3f} V: bits {outcome}")
        assert (swing_v < peak) == clipped
        assert (bits != ideal) == clipped


# Failures

def test_missing_image_fails(tmp_path):
    with pytest.raises(run_model.ModelError, match="no compiled testbench"):
        run_model.run_bench(tmp_path / "model_tb.vvp", {"diff": 0.1})


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module model_tb;\n    initial $display(\n")
    with pytest.raises(run_model.ModelError, match="iverilog failed"):
        run_model.compile_bench(tmp_path / "build", sources=[broken])
    assert not (tmp_path / "build" / run_model.IMAGE).exists()


def test_missing_dvalid_fails(tmp_path):
    # Compile a copy of the decimator whose strobe never rises
    decimator = (run_model.ROOT / "rtl" / "decimator.sv").read_text()
    stuck = tmp_path / "decimator.sv"
    stuck.write_text(decimator.replace("dvalid <= 1'b1;", "dvalid <= 1'b0;"))
    assert stuck.read_text() != decimator
    sources = [stuck if path.name == "decimator.sv" else path for path in run_model.SOURCES]
    image = run_model.compile_bench(tmp_path / "build", sources=sources, log=lambda text: None)
    with pytest.raises(run_model.ModelError, match="no dvalid"):
        run_model.run_bench(image, {"diff": 0.1}, log=lambda text: None)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(run_model.ModelError, match="cannot run iverilog"):
        run_model.compile_bench(tmp_path / "build")


@pytest.mark.parametrize("parameters, message", [
    ({"ota1_gain_db": "fast"}, "not a number"),
    ({"ota2_swing_v": "0.2V"}, "not a number"),
    ({"ota1_swing_v": -0.4}, "must be positive"),
    ({"diff": "0.3.1"}, "not a number"),
    ({"gap": 64}, "0 to 63"),
    ({"sweep": 1}, "at least 2 frames"),
])
def test_bad_plusarg_fails(image, parameters, message):
    with pytest.raises(run_model.ModelError, match=message):
        run_model.run_bench(image, parameters, log=lambda text: None)


def test_unknown_parameter_fails(image):
    with pytest.raises(run_model.ModelError, match="unknown parameter"):
        run_model.run_bench(image, {"ota1_gain": 60}, log=lambda text: None)


def test_malformed_output_fails():
    good = "frame diff=0.1 dout=1365 bits=" + "01" * 114
    assert run_model.parse_frames(good + "\n", 1)[0][:2] == (0.1, 1365)
    with pytest.raises(run_model.ModelError, match="2 frame lines, expected 3"):
        run_model.parse_frames(f"{good}\n{good}\n", 3)
    with pytest.raises(run_model.ModelError, match="0 frame lines"):
        run_model.parse_frames("loop_model: vref=0.6\n", 1)
    with pytest.raises(run_model.ModelError, match="227 characters"):
        run_model.parse_frames(good[:-1], 1)
    with pytest.raises(run_model.ModelError, match="expected 228 of 0 and 1"):
        run_model.parse_frames(good[:-1] + "x", 1)
    with pytest.raises(run_model.ModelError, match="malformed frame line"):
        run_model.parse_frames(good.replace("dout=1365", "dout=x"), 1)
    with pytest.raises(run_model.ModelError, match="malformed diff"):
        run_model.parse_frames(good.replace("diff=0.1", "diff=0.1.2"), 1)
