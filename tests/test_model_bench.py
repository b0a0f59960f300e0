"""Model bench figures."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import model_bench  # noqa: E402


def ramp(gain_db, upper, lower=None, peak=1.1, outside_gain=3.0):
    """Output against input of an OTA whose gain holds to its limits and falls to 3 beyond them."""
    lower = upper if lower is None else lower
    gain = 10 ** (gain_db / 20)
    output = np.linspace(-peak, peak, 400)
    inner = np.clip(output, -lower, upper)
    return output, inner / gain + (output - inner) / outside_gain


# The last 0.2 V window above 20 dB is centred up to 0.1 V inside a sharp limit.
TOLERANCE = 0.1


@pytest.mark.parametrize("gain_db, limit", [(70.0, 0.6), (45.0, 0.85)])
def test_gain_and_limit_are_found(gain_db, limit):
    print(f"checking an OTA of {gain_db} dB limited at {limit} V")
    found_gain, found_limit = model_bench.ota_figures(*ramp(gain_db, limit))
    assert found_gain == pytest.approx(gain_db, abs=0.1)
    assert limit - TOLERANCE <= found_limit <= limit


@pytest.mark.parametrize("upper, lower", [(0.8, 0.45), (0.45, 0.8)])
def test_nearer_limit_is_taken(upper, lower):
    print(f"checking limits of +{upper} and -{lower} V")
    found = model_bench.ota_figures(*ramp(70.0, upper, lower))[1]
    assert 0.45 - TOLERANCE <= found <= 0.45


def test_short_ramp_fails():
    print("checking that a ramp that never leaves the linear range fails")
    output, error = ramp(70.0, 2.0, peak=0.5)
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_figures(output, error)


def test_missing_ramp_fails(tmp_path):
    print("checking that a missing or short ramp table fails")
    with pytest.raises(model_bench.BenchError):
        model_bench.load_ramp(str(tmp_path / "none.txt"))
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 1\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.load_ramp(str(short))


def test_integral_nonlinearity_known_answer():
    print("checking INL against a bow of 60 uV in the middle of the sweep")
    inputs = np.linspace(-0.3, 0.3, 61)
    outputs = 1.01 * inputs + 0.002 + 60e-6 * (1 - (inputs / 0.3) ** 2)
    assert model_bench.integral_nonlinearity(inputs, outputs) == pytest.approx(50.0, rel=1e-6)


def test_agreement_is_relative_to_the_transistors():
    print("checking agreement in both orders")
    assert model_bench.agreement(0.3015, 0.3) == pytest.approx(0.5)
    assert model_bench.agreement(0.3, 0.3015) == pytest.approx(0.0015 / 0.3015 * 100)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement(0.3, 0.0)
