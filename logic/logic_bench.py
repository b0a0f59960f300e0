#!/usr/bin/env python3
"""Logic bench in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/sequencer.sv", "rtl/decimator.sv", "rtl/control.sv"]
MODEL = "model/loop_model.sv"
BENCHES = {
    "logic_tb": ("logic/logic_tb.sv", ("failures", "checks", "frames")),
    "reset_tb": ("logic/reset_tb.sv", ("unknown_outputs", "points")),
}
RUN_TIMEOUT = 600
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")


class BenchError(RuntimeError):
    pass


def parse_figures(text, names, source="simulation"):
    """Return the figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} is printed more than once")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{source}: cannot read a count from '{line.strip()}'")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: ended without its summary ({', '.join(missing)} missing)")
    return found


def output_folder():
    value = os.environ.get("SIGNOFF_DIR")
    folder = Path(value) if value else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def compile_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [str(path) for path in sources]
    print(f"compiling {top}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top} with exit code {result.returncode}")
    return image


def run_bench(folder, top, image, plusargs):
    print(f"running {top}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{top} did not finish within {RUN_TIMEOUT} s") from error
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)

    # Echo the progress, but leave the figures to the summary below
    for line in text.splitlines():
        if not FIGURE_LINE.match(line.strip()):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        log = folder / f"{top}.log"
        raise BenchError(f"{top} exited with code {result.returncode} (see {log})")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the logic testbench and the reset test in Icarus.")
    parser.add_argument("--model", default=str(ROOT / MODEL),
                        help="loop model source (default: %(default)s)")
    parser.add_argument("--seed", type=int, help="seed of the random frames")
    parser.add_argument("plusargs", nargs="*", metavar="+NAME=VALUE",
                        help="plusargs for both simulations, such as +comparator_offset_v=0.01")
    arguments = parser.parse_args(argv)
    began = time.monotonic()

    # Check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for plusarg in arguments.plusargs:
        if not plusarg.startswith("+"):
            raise BenchError(f"'{plusarg}' is not a plusarg")
    design = [ROOT / path for path in DESIGN] + [Path(arguments.model).resolve()]
    for path in design + [ROOT / source for source, _ in BENCHES.values()]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    folder = output_folder()
    print(f"logic bench in {folder}", flush=True)
    plusargs = list(arguments.plusargs)
    if arguments.seed is not None:
        plusargs.append(f"+seed={arguments.seed}")

    # Compile and run each top
    figures = {}
    for top, (source, names) in BENCHES.items():
        image = compile_bench(folder, top, design + [ROOT / source])
        text = run_bench(folder, top, image, plusargs)
        figures.update(parse_figures(text, names, top))

    # A bench that checked nothing has not passed
    for name in ("checks", "frames", "points"):
        if figures[name] == 0:
            raise BenchError(f"the bench reports {name} of 0, so it checked nothing")

    print(f"logic bench took {time.monotonic() - began:.1f} s", flush=True)
    for name in ("failures", "unknown_outputs", "checks", "frames"):
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
