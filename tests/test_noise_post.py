"""Noise estimate tests."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import noise_post  # noqa: E402

REFERRAL = noise_post.CI * (noise_post.CS + noise_post.CP) / (noise_post.CS * (noise_post.CS + noise_post.CI + noise_post.CP))


def write_spectrum(path, frequency, density):
    with open(path, "w") as stream:
        stream.write("frequency onoise_spectrum\n")
        for f, d in zip(frequency, density):
            stream.write(f"{f:.6e} {d:.6e}\n")


def test_weights_sum_to_plan_values():
    print("checking the DC weight and the sum of squares")
    _, weights = noise_post.transfer_weights()
    assert len(weights) == 228
    assert weights.sum() == pytest.approx(2 + 529396 / 435120, rel=1e-9)
    assert np.sum(weights ** 2) == pytest.approx((80 + 29.0) / 1600, rel=0.02)


def test_white_density_gives_mean_weighting():
    print("checking a white density against Parseval")
    frequency = np.logspace(0, 10, 401)
    density = np.full_like(frequency, 10e-9)
    low, high, _ = noise_post.estimate(frequency, density, 300.0)
    _, weights = noise_post.transfer_weights()
    expected = (10e-9 * REFERRAL) ** 2 * np.sum(weights ** 2) * (frequency[-1] - 1.0)
    assert low + high == pytest.approx(expected, rel=0.03)


def test_low_frequency_density_gives_dc_weight():
    print("checking a density below 1 kHz against the squared DC weight")
    frequency = np.logspace(0, 10, 401)
    density = np.where(frequency < 1e3, 1e-6, 1e-15)
    low, high, _ = noise_post.estimate(frequency, density, 300.0)
    _, weights = noise_post.transfer_weights()
    band = np.trapezoid(np.where(frequency < 1e3, (1e-6 * REFERRAL) ** 2, 0.0), frequency)
    assert low + high == pytest.approx(band * weights.sum() ** 2, rel=0.05)
    assert weights.sum() ** 2 > 2 * np.sum(weights ** 2)


def test_sampling_noise_scales_with_temperature():
    print("checking the sampling term at two temperatures")
    frequency = np.logspace(0, 10, 101)
    density = np.full_like(frequency, 1e-12)
    cold = noise_post.estimate(frequency, density, 233.15)[2]
    hot = noise_post.estimate(frequency, density, 358.15)[2]
    assert hot / cold == pytest.approx(358.15 / 233.15)
    assert math.sqrt(hot) * 1e6 == pytest.approx(math.sqrt(2 * 1.380649e-23 * 358.15 / 1.5e-12 * 109 / 1600) * 1e6, rel=0.02)


def test_missing_and_garbled_spectra_fail(tmp_path):
    print("checking missing and garbled spectra")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_spectrum(str(tmp_path / "absent.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency onoise_spectrum\n1 2\nx y\n")
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_spectrum(str(garbled))
    negative = tmp_path / "negative.txt"
    write_spectrum(str(negative), np.logspace(0, 3, 30), np.full(30, -1.0))
    with pytest.raises(noise_post.NoiseError):
        noise_post.read_spectrum(str(negative))
