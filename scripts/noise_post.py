"""Noise estimate of a conversion from .noise through the decimator weights."""

import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bitstream.decoder import p_weight  # noqa: E402

BOLTZMANN = 1.380649e-23
TCLK = 1 / 14.8e6
# Nominal Cs and Ci; the bench reads each corner's Cs from a lone MIM capacitor of Cs's size, and Ci
# scales with it, since both are MIM capacitors
CS = 1.5e-12
CI = 4.5e-12
# Summing-node parasitic: OTA1 input gates, chopper and switch junctions, wiring
CP = 0.3e-12
WINDOW = 40
GAP = 8
P_CLOCKS = 148
# Above this the weighting is replaced by its mean, the sum of squared weights
F_FINE = 150e6
# Below this OTA1's noise is read at the summing nodes, whose voltage sets the charge that a
# transfer takes. Below about 1 kHz the operating-point holds and the off switches' leakage raise
# V1's noise gain above the transfer's, so V1 would overstate the low band.
F_SPLIT = 1e5
FINE_POINTS = 30000

# Device groups by instance path
# The merged extraction names OTA1's devices xota1_<device> inside the core.
OTA1 = re.compile(r"xinteg1\.xota1[._]")
# OTA1's devices that its chopper reaches: the input pair, the sinks, the PMOS tops, the gain
# boosters, each of which holds one fold node, and the input, fold and top chopper switches. The
# rest of OTA1, its cascodes, the booster chopper and the bias, enters every transfer with the
# same sign and goes through the plain weights.
CHOPPED = re.compile(r"xinteg1\.xota1[._](xmip|xmin|xmsp|xmsm|xmtp|xmtm|xmb[a-z]+|xch[ift]\d)\.")
# Switches that are off in phi2 and reach the summing nodes, the reset switches directly and the
# top-plate switches through the phi2 switch. Every noise part of theirs is a current there.
SUMMING_SWITCHES = re.compile(r"xinteg1\.x(ri|t1)[pn]\.")
# Gate-tunnelling and junction shot noise parts, which are currents wherever they sit
CURRENT_PARTS = ("_igs", "_igd", "_ibs", "_ibd")
class NoiseError(Exception):
    pass


def read_raw(path):
    """Read an ASCII rawfile; return the vector names and one column a vector."""
    if not os.path.exists(path):
        raise NoiseError(f"{path} is missing")
    with open(path) as stream:
        lines = stream.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not an ASCII rawfile") from error

    # Names are tab separated, because a name may hold spaces
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 4:
            raise NoiseError(f"{path}: unparsed variable line {line!r}")
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError as error:
            raise NoiseError(f"{path}: unparsed value line {line!r}") from error
    if len(numbers) != count * points:
        raise NoiseError(f"{path}: {len(numbers)} values, expected {count} x {points}")
    data = np.array(numbers).reshape(points, count)
    if points < 20:
        raise NoiseError(f"{path} holds only {points} points")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise NoiseError(f"{path} holds a negative or non-finite density")
    if names[0] != "frequency" or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: the first vector is not an increasing frequency")
    return names, data


def read_table(path, first):
    """Read a wrdata file with vector names; return the header and the columns."""
    if not os.path.exists(path):
        raise NoiseError(f"{path} is missing")
    with open(path) as stream:
        header = stream.readline().split()
        if len(header) < 2 or first not in header[0].lower():
            raise NoiseError(f"{path} has no {first} header")
        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise NoiseError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise NoiseError(f"{path}:{number}: unparsed line {line.strip()!r}") from error
    data = np.array(rows)
    if len(data) < 20:
        raise NoiseError(f"{path} holds only {len(data)} points")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] < 0):
        raise NoiseError(f"{path} holds a negative or non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: frequency does not increase strictly")
    return header, data


def device_totals(names):
    """Map each per-device total to its parts: a part is named TOTAL_PART."""
    totals = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parts = [other for other, candidate in enumerate(names) if candidate.startswith(name + "_")]
        if parts:
            totals[index] = parts
    return totals


def group_spectra(names, data):
    """Split the output noise into OTA1 inside and outside its chopper, summing-node current
    and other sources."""
    if "onoise_spectrum" not in names:
        raise NoiseError("the spectrum has no onoise_spectrum vector")
    total = data[:, names.index("onoise_spectrum")]
    frequency = data[:, 0]
    power = {key: np.zeros_like(frequency) for key in ("chopped", "unchopped", "current", "plain")}
    totals = device_totals(names)
    if not totals:
        raise NoiseError("the spectrum holds no per-device vector")
    for index, parts in totals.items():
        name = names[index]
        device = name[len("onoise_"):]
        whole = data[:, index] ** 2
        if SUMMING_SWITCHES.search(device):
            power["current"] += whole
            continue

        # Split the current parts off, the rest follows the device's group
        current = sum((data[:, part] ** 2 for part in parts if names[part][len(name):] in CURRENT_PARTS),
                      np.zeros_like(frequency))
        power["current"] += current
        if CHOPPED.search(device):
            key = "chopped"
        elif OTA1.search(device):
            key = "unchopped"
        else:
            key = "plain"
        power[key] += np.maximum(whole - current, 0.0)

    # The groups must add up to the total, or a device was missed or counted twice
    summed = sum(power.values())
    mismatch = float(np.max(np.abs(summed - total ** 2) / np.maximum(total ** 2, 1e-300)))
    if mismatch > 0.02:
        raise NoiseError(f"per-device noise differs from the total by {mismatch:.1%}")
    return frequency, {key: np.sqrt(value) for key, value in power.items()}


def transfer_weights():
    """Transfer times and decoded-value weights of an error on integrator 1."""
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
    return np.array(times, dtype=float), np.array(weights)


def chopper_signs(times):
    """OTA1's chopper toggles once a clock, gap clocks included."""
    return np.where(np.asarray(times).astype(int) % 2 == 0, 1.0, -1.0)


_PHASES = {}


def phases(frequency):
    """exp(-j 2 pi f t) at every transfer and at the start of the first interval, cached."""
    key = (len(frequency), float(frequency[0]), float(frequency[-1]))
    if key not in _PHASES:
        times, _ = transfer_weights()
        seconds = np.concatenate([[times[0] - 3], times]) * TCLK
        if len(_PHASES) >= 4:
            _PHASES.clear()
        _PHASES[key] = np.exp(-2j * np.pi * np.outer(frequency, seconds)).astype(np.complex64)
    return _PHASES[key]


def weighting(frequency, weights):
    """Squared magnitude of the weights' transform at each frequency."""
    matrix = phases(frequency)[:, 1:]
    return np.abs(matrix @ weights.astype(np.complex64)).astype(float) ** 2


def current_weighting(frequency, weights, cs=CS):
    """Squared transform of the frame's charge weighting.

    Charge that reaches the summing node before transfer k stays on Ci and counts as an input
    error of that transfer, so the weighting holds w_k from the previous transfer to this one.
    """
    matrix = phases(frequency)
    intervals = (matrix[:, :-1] @ weights.astype(np.complex64)) - (matrix[:, 1:] @ weights.astype(np.complex64))
    omega = 2 * np.pi * np.asarray(frequency)
    times, _ = transfer_weights()
    lengths = np.diff(np.concatenate([[times[0] - 3], times])) * TCLK
    with np.errstate(divide="ignore", invalid="ignore"):
        result = np.abs(intervals / (1j * omega)) ** 2
    result = np.where(omega == 0.0, float(np.dot(lengths, weights)) ** 2, result)
    return result / cs ** 2


def integrate_shaped(frequency, density, weight_function, weights):
    """Integrate a density through a weighting, fine below F_FINE and at the mean above."""
    low = max(frequency[0], 1.0)
    grid = np.concatenate([np.logspace(math.log10(low), 5, 2000), np.linspace(1e5, F_FINE, FINE_POINTS)])
    safe = np.maximum(density, 1e-300)
    shaped = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(safe))) * weight_function(grid, weights)
    above = frequency >= F_FINE
    band = np.linspace(F_FINE, 2 * F_FINE, 4001)
    mean = float(np.mean(weight_function(band, weights)))
    tail = np.trapezoid(density[above], frequency[above]) * mean if above.sum() > 1 else 0.0
    return float(np.trapezoid(shaped, grid)), float(tail)


def v1_referral(cs=CS):
    """Input-referred volts per volt of phi2 noise at V1, for a sampling capacitor cs.

    Ci scales with Cs, since both are MIM capacitors.
    """
    ci = CI * cs / CS
    return ci * (cs + CP) / (cs * (cs + ci + CP))


def estimate(frequency, groups, transimpedance, temperature, cs=CS):
    """Return the variance of each term of the decoded value, in V^2, for a sampling capacitor cs."""
    referral = v1_referral(cs)
    times, weights = transfer_weights()
    signs = chopper_signs(times)
    result = {}

    # OTA1 through the chopped weights where its chopper reaches, through the plain ones elsewhere
    density = (groups["chopped"] * referral) ** 2
    result["ota1"] = sum(integrate_shaped(frequency, density, weighting, signs * weights))
    density = (groups["unchopped"] * referral) ** 2
    result["ota1_unchopped"] = sum(integrate_shaped(frequency, density, weighting, weights))

    # Other voltage sources through the plain weights
    density = (groups["plain"] * referral) ** 2
    result["other"] = sum(integrate_shaped(frequency, density, weighting, weights))

    # Summing-node current through its charge over the frame
    if np.any(transimpedance <= 0.0):
        raise NoiseError("the summing-node transimpedance is zero or negative")
    density = (groups["current"] / transimpedance) ** 2
    result["current"] = sum(integrate_shaped(frequency, density,
                                             lambda grid, w: current_weighting(grid, w, cs), weights))

    # Sampling noise of every phi1, differential
    result["sampling"] = 2 * BOLTZMANN * temperature / cs * float(np.sum(weights ** 2))
    return result


def take_low_band(frequency, groups, summing, cs=CS):
    """Replace OTA1's groups below F_SPLIT by their summing-node spectra, in V1's terms.

    A transfer takes Cs (Vbottom - Vsum) from Cs; the charge that Vsum leaves on Ci and the
    parasitic returns in the next transfer, so a slow Vsum is an input error of Vsum itself.
    Dividing by the referral puts it in V1's terms, where estimate() multiplies it back.
    """
    referral = v1_referral(cs)
    low = np.asarray(frequency) < F_SPLIT
    result = dict(groups)
    for key in ("chopped", "unchopped"):
        result[key] = np.where(low, summing[key] / referral, groups[key])
    return result


def read_transimpedance(path, frequency):
    """Return the summing-node transimpedance and the corner's Cs from the AC pass."""
    header, data = read_table(path, "frequency")
    if len(header) != 3:
        raise NoiseError(f"{path}: expected three columns, frequency, the transimpedance and Cs")
    if not np.allclose(data[:, 0], frequency, rtol=1e-6):
        raise NoiseError(f"{path}: its frequencies differ from the noise spectrum's")
    # The lone capacitor's 55 mohm of series resistance is negligible below 100 MHz
    low = (data[:, 0] >= 1e3) & (data[:, 0] <= 1e8)
    if not np.any(low):
        raise NoiseError(f"{path} holds no point from 1 kHz to 100 MHz for Cs")
    cs = float(np.median(data[low, 2]))
    if not 0.5 * CS < cs < 2 * CS:
        raise NoiseError(f"{path}: Cs reads {cs * 1e12:.3f} pF, far from the nominal {CS * 1e12:.2f} pF")
    return data[:, 1], cs


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise NoiseError("SIGNOFF_DIR is not set")
    temperature_text = os.environ.get("SIGNOFF_TEMP")
    if not temperature_text:
        raise NoiseError("SIGNOFF_TEMP is not set")
    temperature = float(temperature_text) + 273.15

    # Read the spectra at V1 and at the summing nodes
    names, data = read_raw(os.path.join(directory, "noise.raw"))
    frequency, groups = group_spectra(names, data)
    print(f"read {len(frequency)} points from {frequency[0]:.3g} Hz to {frequency[-1]:.3g} Hz")
    names, data = read_raw(os.path.join(directory, "noise_sum.raw"))
    summing_frequency, summing = group_spectra(names, data)
    if not np.allclose(summing_frequency, frequency, rtol=1e-6):
        raise NoiseError("the summing-node spectrum's frequencies differ from V1's")
    transimpedance, cs = read_transimpedance(os.path.join(directory, "transimpedance.txt"), frequency)
    print(f"sampling_cap_pf = {cs * 1e12:.4f}")

    groups = take_low_band(frequency, groups, summing, cs)

    # Weight each group
    terms = estimate(frequency, groups, transimpedance, temperature, cs)
    for name, variance in terms.items():
        print(f"{name}_uv = {math.sqrt(variance) * 1e6:.3f}")
    print(f"noise_uv = {math.sqrt(sum(terms.values())) * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
