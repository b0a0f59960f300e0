"""Model bench: block figures, a transistor frame and the loop model."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from frame_runs import (FIGURE_LINE, ROOT, BenchError, decode_checked, environment, error_line,  # noqa: E402
                        figures, project_text, report_run, run_frame)

sys.path.insert(0, ROOT)

from bitstream.decoder import decode, parse_bits  # noqa: E402
from model.run_model import run_frames  # noqa: E402

DIFF = 0.3
SWEEP_POINTS = 61
SWEEP_SPAN = 0.6
FULL_SCALE_SPAN = 1.2

# OTA ramps, driven past the output limits
RAMP_PEAK = 1.3
RAMP_LINE = re.compile(r"^\.param\s+vpeak\s*=", re.IGNORECASE)
PERIOD = 67.57e-9
SAMPLE_PHASE = 65e-9
FALLING = (4.2e-6, 9.0e-6)
CENTER_HALF_WIDTH = 0.1
WINDOW = 0.2
STEP = 0.05
LIMIT_GAIN_DB = 20.0
OTA_COLUMNS = 14

OTAS = {"ota1": ("benches/ota1_dc.sp", "ota1_dc.txt"), "ota2": ("benches/ota2_dc.sp", "ota2_dc.txt")}
COMPARATOR = "benches/comparator.sp"


def write_block_deck(folder, deck_name, ramp_peak=None):
    """Deck of a block bench on the corner's header and netlist."""
    body = project_text(deck_name).splitlines()[1:]
    if ramp_peak is not None:
        ramps = [index for index, line in enumerate(body) if RAMP_LINE.match(line)]
        if len(ramps) != 1:
            raise BenchError(f"{deck_name} sets vpeak {len(ramps)} times, not once")
        body[ramps[0]] = f".param vpeak = {ramp_peak}"
    lines = [f"Model block bench from {deck_name}",
             f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "bench.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines + body) + "\n")
    return path


def run_block(folder, deck_name, ramp_peak=None):
    deck = write_block_deck(folder, deck_name, ramp_peak)
    print(f"model: running {deck_name} in {folder}", flush=True)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as stream:
        text = stream.read()
    errors = [line.strip() for line in text.splitlines() if error_line(line) and not FIGURE_LINE.match(line.strip())]
    if code != 0 or errors:
        raise BenchError(f"{deck_name}: ngspice exit code {code}; " + " | ".join(errors[:3]))
    return text


def load_ramp(path):
    """Differential output and input of an OTA ramp, sampled once a clock on the falling pass."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: cannot read ({error})") from error
    if data.shape[1] != 2 * OTA_COLUMNS or data.shape[0] < 100:
        raise BenchError(f"{path} has shape {data.shape}, expected {2 * OTA_COLUMNS} columns")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: time does not increase or a value is not finite")
    first = int(np.ceil((FALLING[0] - SAMPLE_PHASE) / PERIOD))
    last = int(np.floor((min(FALLING[1], time[-1]) - SAMPLE_PHASE) / PERIOD))
    instants = np.arange(first, last + 1) * PERIOD + SAMPLE_PHASE
    output = np.interp(instants, time, data[:, 1]) - np.interp(instants, time, data[:, 3])
    error = np.interp(instants, time, data[:, 5]) - np.interp(instants, time, data[:, 7])
    return output, error


def window_slope(output, error, low, high):
    chosen = (output >= low) & (output <= high)
    if chosen.sum() < 5:
        return None
    return abs(np.polyfit(error[chosen], output[chosen], 1)[0])


def ota_figures(output, error):
    """DC gain at the balanced output, and the output limit where the gain falls to 20 dB."""
    gain = window_slope(output, error, -CENTER_HALF_WIDTH, CENTER_HALF_WIDTH)
    if gain is None or gain <= 1.0:
        raise BenchError("the ramp gives no gain at the balanced output")
    floor = 10 ** (LIMIT_GAIN_DB / 20)

    # Walk out from the middle on each side
    limits = []
    for side in (1.0, -1.0):
        reach = 0.0
        while True:
            low, high = sorted((side * reach, side * (reach + WINDOW)))
            slope = window_slope(output, error, low, high)
            if slope is None:
                raise BenchError(f"the ramp ends at {side * reach:+.3f} V with the gain still above {LIMIT_GAIN_DB} dB")
            if slope < floor:
                break
            reach += STEP
        if reach == 0.0:
            raise BenchError(f"the gain is below {LIMIT_GAIN_DB} dB right beside the balanced output")
        limits.append(reach - STEP + WINDOW / 2)
    return 20 * np.log10(gain), min(limits)


def block_parameters(work):
    parameters = {}
    for name, (deck, table) in OTAS.items():
        folder = os.path.join(work, name)
        run_block(folder, deck, RAMP_PEAK)
        gain_db, swing = ota_figures(*load_ramp(os.path.join(folder, table)))
        parameters[f"{name}_gain_db"] = gain_db
        parameters[f"{name}_swing_v"] = swing

    # Comparator offset
    # The bench's offset is positive when INP must exceed INN, and the model adds its offset to
    # the summer's output, so the sign turns over.
    text = run_block(os.path.join(work, "comparator"), COMPARATOR)
    printed = figures(text)
    if "offset_mv" not in printed or printed.get("sign_errors", 1) != 0:
        raise BenchError("the comparator bench gave no offset or decided a 1 mV input wrongly")
    parameters["comparator_offset_v"] = -printed["offset_mv"] * 1e-3
    return parameters


def transistor_frame(work):
    run = run_frame(os.path.join(work, "frame"), "benches/frame.sp", {"diff": DIFF, "common": 0}, f"{DIFF:+.1f} V frame")
    result, _ = decode_checked(run.work, run.text)
    return result.diff_v, run


def decoded(frame):
    return decode(parse_bits(frame.bits)).diff_v


def integral_nonlinearity(inputs, outputs):
    """Largest distance from the line through the end points, in ppm of the full-scale span."""
    inputs = np.asarray(inputs)
    outputs = np.asarray(outputs)
    line = outputs[0] + (outputs[-1] - outputs[0]) * (inputs - inputs[0]) / (inputs[-1] - inputs[0])
    return float(np.max(np.abs(outputs - line)) / FULL_SCALE_SPAN * 1e6)


def agreement(model_value, transistor_value):
    if transistor_value == 0.0:
        raise BenchError("the transistor frame decoded exactly zero")
    return abs(model_value - transistor_value) / abs(transistor_value) * 100


def main():
    work = environment("SIGNOFF_DIR")

    # Run the frame beside the block benches
    with ThreadPoolExecutor(max_workers=2) as pool:
        frame_job = pool.submit(transistor_frame, work)
        block_job = pool.submit(block_parameters, work)
        parameters = block_job.result()
        transistor_value, run = frame_job.result()
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    report_run(run, "frame_")
    print(f"transistor_mv = {transistor_value * 1e3:.4f}")

    # Run the model at the frame's input and over the sweep
    model_folder = os.path.join(work, "model")
    single = run_frames(model_folder, parameters, diff=DIFF)
    if len(single) != 1:
        raise BenchError(f"the model gave {len(single)} frames for one input")
    model_value = decoded(single[0])
    inputs = np.linspace(-SWEEP_SPAN / 2, SWEEP_SPAN / 2, SWEEP_POINTS)
    sweep = run_frames(model_folder, parameters, sweep=SWEEP_POINTS)
    if len(sweep) != SWEEP_POINTS:
        raise BenchError(f"the model sweep gave {len(sweep)} frames, expected {SWEEP_POINTS}")
    sweep_inputs = np.array([frame.diff for frame in sweep])
    if np.max(np.abs(sweep_inputs - inputs)) > 1e-6:
        raise BenchError("the model sweep ran other inputs than -0.3 V to +0.3 V in even steps")

    print(f"model_mv = {model_value * 1e3:.4f}")
    print(f"agreement_pct = {agreement(model_value, transistor_value):.4f}")
    print(f"sweep_points = {SWEEP_POINTS}")
    print(f"inl_ppm = {integral_nonlinearity(inputs, [decoded(frame) for frame in sweep]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
