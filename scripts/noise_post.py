"""Noise estimate of a conversion from .noise through the decimator weights."""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.decoder import p_weight  # noqa: E402

BOLTZMANN = 1.380649e-23
TCLK = 1 / 14.8e6
CS = 1.5e-12
CI = 4.5e-12
# Summing-node parasitic: OTA1 input gates, switch junctions and wiring
CP = 0.3e-12
WINDOW = 40
GAP = 8
P_CLOCKS = 148
# Above this the weighting is replaced by its mean, the sum of squared weights
F_FINE = 150e6
FINE_POINTS = 60000


class NoiseError(Exception):
    pass


def read_spectrum(path):
    if not os.path.exists(path):
        raise NoiseError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        if len(header) < 2 or "frequency" not in header[0].lower():
            raise NoiseError(f"{path} has no frequency header")
        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(fields[0]), float(fields[1])])
            except (ValueError, IndexError) as error:
                raise NoiseError(f"{path}:{number}: unparsed line {line.strip()!r}") from error
    data = np.array(rows)
    if len(data) < 20:
        raise NoiseError(f"{path} holds only {len(data)} points")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise NoiseError(f"{path} holds a negative or non-finite density")
    return data[:, 0], data[:, 1]


def transfer_weights():
    """Decoded-value weight of an error on integrator 1 at each transfer."""
    times, weights = [], []
    for clock in range(WINDOW):
        times.append(clock)
        weights.append(1 / WINDOW)
    for clock in range(WINDOW):
        times.append(WINDOW + GAP + clock)
        weights.append(1 / WINDOW)
    for m in range(P_CLOCKS):
        times.append(2 * WINDOW + GAP + m)
        weights.append(p_weight(m) / (10878 * WINDOW))
    return np.array(times) * TCLK, np.array(weights)


def weighting(frequency, times, weights, chunk=4000):
    result = np.empty(len(frequency))
    for start in range(0, len(frequency), chunk):
        part = frequency[start:start + chunk]
        phase = np.exp(-2j * np.pi * np.outer(part, times))
        result[start:start + chunk] = np.abs(phase @ weights) ** 2
    return result


def estimate(frequency, density, temperature):
    # Refer the phi2 output density to the input
    referral = CI * (CS + CP) / (CS * (CS + CI + CP))
    input_density = (density * referral) ** 2
    times, weights = transfer_weights()
    sum_squares = float(np.sum(weights ** 2))

    # Transfer noise below F_FINE through the frame weighting
    low = max(frequency[0], 1.0)
    grid = np.concatenate([np.logspace(math.log10(low), 5, 2000), np.linspace(1e5, F_FINE, FINE_POINTS)])
    log_density = np.interp(np.log(grid), np.log(frequency), np.log(input_density))
    shaped = np.exp(log_density) * weighting(grid, times, weights)
    transfer_low = np.trapezoid(shaped, grid)

    # Transfer noise above F_FINE at the mean weighting
    above = frequency >= F_FINE
    transfer_high = np.trapezoid(input_density[above], frequency[above]) * sum_squares if above.sum() > 1 else 0.0

    # Sampling noise of every phi1, differential
    sampling = 2 * BOLTZMANN * temperature / CS * sum_squares
    return transfer_low, transfer_high, sampling


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise NoiseError("SIGNOFF_DIR is not set")
    temperature_text = os.environ.get("SIGNOFF_TEMP")
    if not temperature_text:
        raise NoiseError("SIGNOFF_TEMP is not set")
    temperature = float(temperature_text) + 273.15
    frequency, density = read_spectrum(os.path.join(directory, "noise.txt"))
    print(f"read {len(frequency)} points from {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")
    transfer_low, transfer_high, sampling = estimate(frequency, density, temperature)
    total = transfer_low + transfer_high + sampling
    print(f"transfer_low_uv = {math.sqrt(transfer_low) * 1e6:.3f}")
    print(f"transfer_high_uv = {math.sqrt(transfer_high) * 1e6:.3f}")
    print(f"sampling_uv = {math.sqrt(sampling) * 1e6:.3f}")
    print(f"noise_uv = {math.sqrt(total) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
