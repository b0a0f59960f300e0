"""Frame runs with a ladder of step limits."""

import collections
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bitstream.capture import HIGH_LIMIT, LOW_LIMIT, capture_file  # noqa: E402
from bitstream.decoder import DOUT_MIN, decode_file  # noqa: E402

DOUT_BITS = 14

# Largest steps, tried in this order
# A Newton attempt that runs away to NaN ends an ngspice transient for good, because the kit's
# PSP model has no voltage limiting and the OSDI loader restarts from the failed iterate. A
# shorter step limit lowers the rate of such attempts and moves the time points off the one that
# stopped the run (doc/notes/frame-timestep-too-small.rst).
STEP_LADDER = ("0.1n", "0.08n", "0.125n")

STEP_LINE = re.compile(r"^\.csparam\s+tmax\s*=", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)
STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.e]+)", re.IGNORECASE)


class BenchError(Exception):
    pass


FrameRun = collections.namedtuple("FrameRun", "work text attempts cpu_minutes")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def project_text(relative):
    with open(os.path.join(ROOT, relative)) as stream:
        return stream.read().replace("$ROOT", ROOT)


def inline_benches(text):
    """Replace each include of a project file by its text, nested ones too."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith(("benches/", "cells/")):
            lines.append(inline_benches(project_text(fields[1])))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(folder, deck_name, params, largest_step):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    body = inline_benches("\n".join(project_text(deck_name).splitlines()[1:])).splitlines()

    # Set the largest step
    steps = [index for index, line in enumerate(body) if STEP_LINE.match(line)]
    if len(steps) != 1:
        raise BenchError(f"{deck_name} sets its largest step {len(steps)} times, not once")
    body[steps[0]] = f".csparam tmax = {largest_step}"

    lines = [f"Frame from {deck_name}, largest step {largest_step}s", f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in params.items()]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "frame.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines + body) + "\n")
    return path


def error_line(line):
    text = line.lower()
    return "error" in text or "timestep too small" in text or "aborted" in text


def vddd():
    for name in ("SIGNOFF_VDDD", "SIGNOFF_VDD"):
        if os.environ.get(name):
            return float(os.environ[name])
    raise BenchError("neither SIGNOFF_VDDD nor SIGNOFF_VDD is set")


def judge_log(text):
    """Return the stop time of a transient that stopped on its step, None for a clean log."""
    errors = [line.strip() for line in text.splitlines() if error_line(line)]
    if not errors:
        return None
    stops = [STOP_TIME.search(line) for line in errors]
    stops = [match for match in stops if match]
    if stops:
        return float(stops[0].group(1))
    raise BenchError("ngspice failed: " + " | ".join(errors[:3]))


def run_ngspice(deck, work):
    """Run one transient; return its exit code and CPU seconds."""
    with open(os.path.join(work, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_frame(folder, deck_name, params, label):
    """Run the frame down the step ladder; return the run that went through, its log and attempts."""
    cpu = 0.0
    for attempt, step in enumerate(STEP_LADDER, 1):
        work = os.path.join(folder, f"attempt{attempt}")
        deck = write_deck(work, deck_name, params, step)
        print(f"{label}: attempt {attempt} with a largest step of {step}s in {work}", flush=True)
        code, seconds = run_ngspice(deck, work)
        cpu += seconds
        with open(os.path.join(work, "run.log")) as stream:
            text = stream.read()
        stop = judge_log(text)
        if stop is None and code == 0:
            print(f"{label}: attempt {attempt} ran through in {seconds / 60:.1f} CPU minutes", flush=True)
            return FrameRun(work, text, attempt, cpu / 60)
        if stop is None:
            raise BenchError(f"{label}: ngspice exited with code {code}")
        print(f"{label}: attempt {attempt} stopped at {stop * 1e6:.4f} us, timestep too small, "
              f"after {seconds / 60:.1f} CPU minutes", flush=True)
    raise BenchError(f"{label}: every step limit of {', '.join(STEP_LADDER)} stopped with timestep too small")


def report_run(run, prefix=""):
    """Print the attempts, CPU time and largest window step of a frame run."""
    largest = figures(run.text).get("window_step_max_ns")
    if largest is None:
        raise BenchError(f"{run.work}: the deck printed no window_step_max_ns")
    print(f"{prefix}attempts = {run.attempts}")
    print(f"{prefix}cpu_minutes = {run.cpu_minutes:.2f}")
    print(f"{prefix}window_step_max_ns = {largest:.4f}")


def figures(text):
    """Figures that the deck printed as name = number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def decode(work):
    """Capture the bits of a finished run and decode them to VF - VS in volts."""
    bits = capture_file(os.path.join(work, "frame.txt"), vddd())
    bits_path = os.path.join(work, "frame.bits")
    with open(bits_path, "w") as stream:
        stream.write(bits + "\n")
    return decode_file(bits_path)


def logic_level(value, supply, name):
    if LOW_LIMIT * supply < value < HIGH_LIMIT * supply:
        raise BenchError(f"{name} reads {value:.3f} V, between {LOW_LIMIT} and {HIGH_LIMIT} of {supply} V")
    return int(value >= 0.5 * supply)


def decimator_output(printed, supply):
    """DOUT that the decimator gave with its one-clock DVALID, read from the deck's levels."""
    names = ["dvalid_before", "dvalid_level", "dvalid_after"] + [f"dout_level{bit}" for bit in range(DOUT_BITS)]
    missing = [name for name in names if name not in printed]
    if missing:
        raise BenchError("the deck printed no " + ", ".join(missing))
    strobe = [logic_level(printed[name], supply, name) for name in names[:3]]
    bits = [logic_level(printed[f"dout_level{bit}"], supply, f"DOUT{bit}") for bit in range(DOUT_BITS)]
    if strobe != [0, 1, 0]:
        raise BenchError(f"DVALID reads {strobe} in the clocks around the output clock, expected [0, 1, 0]")

    # Two's complement
    code = sum(bit << index for index, bit in enumerate(bits))
    return code + 2 * DOUT_MIN if bits[-1] else code


def decode_checked(work, text):
    """Decode a finished run and hold the decimator's DOUT to the decoder's code."""
    result = decode(work)
    code = decimator_output(figures(text), vddd())
    if code != result.dout:
        raise BenchError(f"decimator DOUT {code} differs from the decoder's {result.dout}")
    return result, code
