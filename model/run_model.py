#!/usr/bin/env python3
"""Loop model runner."""

import argparse
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (
    ROOT / "rtl" / "reset_synchroniser.sv",
    ROOT / "rtl" / "sequencer.sv",
    ROOT / "rtl" / "decimator.sv",
    ROOT / "rtl" / "control.sv",
    ROOT / "model" / "loop_model.sv",
    ROOT / "model" / "model_tb.sv",
)
IMAGE = "model_tb.vvp"
FRAME_BITS = 228

# Plusargs of the testbench and of the model
BENCH_PARAMETERS = ("diff", "common", "sweep", "gap")
MODEL_PARAMETERS = ("ota1_gain_db", "ota1_swing_v", "ota2_gain_db", "ota2_swing_v",
                    "comparator_offset_v", "vref")
PARAMETERS = BENCH_PARAMETERS + MODEL_PARAMETERS

FRAME_LINE = re.compile(r"frame diff=(\S+) dout=(-?\d+) bits=(\S*)")


Frame = namedtuple("Frame", "diff dout bits")


class ModelError(RuntimeError):
    pass


def compile_bench(folder, sources=SOURCES, log=print):
    """Compile the testbench into folder and return the path of its image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    if image.exists():
        image.unlink()

    log(f"compiling the loop model testbench into {folder}")
    command = ["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(image)]
    command += [str(path) for path in sources]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except FileNotFoundError as error:
        raise ModelError(f"cannot run iverilog ({error.strerror})") from error
    if result.returncode != 0:
        raise ModelError(f"iverilog failed with exit code {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    if not image.is_file():
        raise ModelError(f"iverilog wrote no {image}")
    return image


def plusargs(parameters):
    """Turn a parameter dict into plusargs, keeping floats exact."""
    arguments = []
    for name, value in parameters.items():
        if name not in PARAMETERS:
            raise ModelError(f"unknown parameter {name!r}, expected one of {', '.join(PARAMETERS)}")
        text = repr(float(value)) if isinstance(value, float) else str(value)
        arguments.append(f"+{name}={text}")
    return arguments


def parse_frames(text, expected):
    """Return a Frame (diff, dout, bits) per frame line, or fail on anything malformed."""
    frames = []
    for line in text.splitlines():
        if not line.startswith("frame"):
            continue
        match = FRAME_LINE.fullmatch(line.strip())
        if match is None:
            raise ModelError(f"malformed frame line: {line!r}")
        diff, dout, bits = match.groups()
        try:
            diff = float(diff)
        except ValueError as error:
            raise ModelError(f"malformed diff in frame line: {line!r}") from error
        if len(bits) != FRAME_BITS or set(bits) - set("01"):
            raise ModelError(f"frame {len(frames)}: {len(bits)} characters of bits,"
                             f" expected {FRAME_BITS} of 0 and 1")
        frames.append(Frame(diff, int(dout), bits))

    if len(frames) != expected:
        raise ModelError(f"{len(frames)} frame lines, expected {expected}")
    return frames


def run_bench(image, parameters=None, timeout=120, log=print):
    """Run the compiled testbench once and return its frames."""
    image = Path(image)
    parameters = dict(parameters or {})
    if not image.is_file():
        raise ModelError(f"no compiled testbench at {image}")
    try:
        expected = int(parameters.get("sweep", 1))
    except ValueError as error:
        raise ModelError(f"sweep must be a whole number of frames,"
                         f" got {parameters['sweep']!r}") from error

    command = ["vvp", "-n", str(image)] + plusargs(parameters)
    log(f"running the testbench with {' '.join(command[3:]) or 'ideal defaults'}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise ModelError(f"cannot run vvp ({error.strerror})") from error
    if result.returncode != 0:
        raise ModelError(f"vvp failed with exit code {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")

    # Echo the parameters that the model read
    for line in result.stdout.splitlines():
        if line.startswith("loop_model:"):
            log(line)

    frames = parse_frames(result.stdout, expected)
    log(f"read {len(frames)} frame(s)")
    return frames


def run_frames(folder, parameters=None, log=print, **bench_parameters):
    """Run frames in folder, compiling first when a source is newer than the image."""
    image = Path(folder) / IMAGE
    newest = max(path.stat().st_mtime for path in SOURCES)
    if image.is_file() and image.stat().st_mtime >= newest:
        log(f"using the compiled testbench in {folder}")
    else:
        image = compile_bench(folder, log=log)
    return run_bench(image, {**(parameters or {}), **bench_parameters}, log=log)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 model/run_model.py",
        description="Run frames of the loop model.",
        epilog="example: python3 model/run_model.py build/model diff=0.3 ota1_gain_db=60")
    parser.add_argument("folder", help="build folder for the compiled testbench")
    parser.add_argument("parameters", nargs="*", metavar="NAME=VALUE",
                        help=f"one of {', '.join(PARAMETERS)}")
    arguments = parser.parse_args(argv)

    # Split the NAME=VALUE pairs
    parameters = {}
    for pair in arguments.parameters:
        name, separator, value = pair.partition("=")
        if not separator:
            parser.error(f"expected NAME=VALUE, got {pair!r}")
        parameters[name] = value

    try:
        frames = run_frames(arguments.folder, parameters)
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for diff, dout, bits in frames:
        print(f"diff = {diff:+.6f} V, dout = {dout}, bits = {bits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
