#!/usr/bin/env python3
"""OTA1 gain figures from the clocked ramp of benches/ota1_dc.sp."""
import os
import sys

import numpy as np

PERIOD = 67.57e-9
SAMPLE_PHASE = 65e-9
SEGMENT = (4.2e-6, 9.0e-6)
RISING = (1.6e-6, 4.0e-6)
OFFSET_HALF_WIDTH = 0.15
BALANCED_HALF_WIDTH = 0.1
WINDOW = 0.1
SWING = 0.4
COLUMNS = ["outp", "outn", "inp", "inn", "vdda", "vcmo",
           "sinkp", "cascp", "sinkm", "cascm", "topp", "pcascp", "topm", "pcascm"]


def fail(message):
    print(f"ota_gain: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    if not os.path.exists(path):
        fail(f"missing {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{path} is not a numeric table: {error}")
    if data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        fail(f"{path} has shape {data.shape}, expected {2 * len(COLUMNS)} columns")
    time = data[:, 0]
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def sample(time, traces, segment=SEGMENT):
    first = int(np.ceil((segment[0] - SAMPLE_PHASE) / PERIOD))
    last = int(np.floor((min(segment[1], time[-1]) - SAMPLE_PHASE) / PERIOD))
    instants = np.arange(first, last + 1) * PERIOD + SAMPLE_PHASE
    return {name: np.interp(instants, time, trace) for name, trace in traces.items()}


def fit(output, error, low, high):
    chosen = (output >= low) & (output <= high)
    if chosen.sum() < 5:
        fail(f"only {chosen.sum()} samples between {low} and {high} V")
    return np.polyfit(error[chosen], output[chosen], 1)


def slope(output, error, low, high):
    return abs(fit(output, error, low, high)[0])


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    time, traces = load(os.path.join(run_dir, "ota1_dc.txt"))
    points = sample(time, traces)
    output = points["outp"] - points["outn"]
    error = points["inp"] - points["inn"]
    if output.min() > -SWING or output.max() < SWING:
        fail(f"ramp covers {output.min():.3f} to {output.max():.3f} V, not +-{SWING} V")
    print(f"ota_gain: {output.size} clock samples, output {output.min():.3f} to {output.max():.3f} V")

    # gain at the balanced output
    gain = slope(output, error, -BALANCED_HALF_WIDTH, BALANCED_HALF_WIDTH)

    # offset from the two ramp directions
    # The ramp lag adds to the intercept with opposite signs on the two passes, so their mean
    # is the static offset.
    early = sample(time, traces, RISING)
    intercepts = []
    for output_pass, error_pass in ((output, error), (early["outp"] - early["outn"], early["inp"] - early["inn"])):
        line = fit(output_pass, error_pass, -OFFSET_HALF_WIDTH, OFFSET_HALF_WIDTH)
        intercepts.append(-line[1] / line[0])
    offset = np.mean(intercepts)

    # lowest incremental gain over the swing
    centers = np.arange(-SWING + WINDOW / 2, SWING - WINDOW / 2 + 1e-9, WINDOW / 2)
    swing_gain = min(slope(output, error, c - WINDOW / 2, c + WINDOW / 2) for c in centers)

    # stack margins at both swing ends
    margins = []
    for end in (-SWING, SWING):
        k = int(np.argmin(abs(output - end)))
        for side in ("p", "m"):
            out = points["outp" if side == "p" else "outn"][k]
            margins.append(out - points["sink" + side][k] - points["casc" + side][k])
            margins.append(points["vdda"][k] - out - points["top" + side][k] - points["pcasc" + side][k])

    print(f"gain_db = {20 * np.log10(gain):.2f}")
    print(f"swing_gain_db = {20 * np.log10(swing_gain):.2f}")
    print(f"headroom_mv = {1e3 * min(margins):.1f}")
    print(f"offset_mv = {1e3 * offset:.3f}")


if __name__ == "__main__":
    main()
