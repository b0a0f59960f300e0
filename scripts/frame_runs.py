"""Frame runs with a ladder of step limits."""

import collections
import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bitstream.capture import HIGH_LIMIT, LOW_LIMIT, capture_file  # noqa: E402
from bitstream.decoder import DOUT_MIN, decode_file  # noqa: E402

DOUT_BITS = 14

# Largest steps, tried in this order
# A Newton attempt that runs away to NaN ends an ngspice transient for good, because the kit's
# PSP model has no voltage limiting and the OSDI loader restarts from the failed iterate. Another
# step limit moves the time points off the one that stopped the run
# (doc/notes/frame-timestep-too-small.rst). 0.2 ns takes 0.7 of the CPU of 0.1 ns side by side, and
# moved the decoded values by +0.16 mV at tt and -0.06 mV at ss_cold against it
# (doc/notes/slice-simulation-time.rst). With the drawn core's phases kept from its signal nets,
# the ss_cold wake frame stopped on all of 0.2, 0.16 and 0.25 ns and ran through at 0.125 ns
# (doc/notes/integ1-layout-phase-coupling.rst), so a fourth, shorter rung follows.
STEP_LADDER = ("0.2n", "0.16n", "0.25n", "0.125n")

# Niceness of a frame's transient
# The sign-off starts every run at once, and the frame-length runs set its length. Run at the
# normal priority they starved the flow bench's two threads past its 40 minutes in a CI run on
# landing, so they yield the cores to the short benches, which then finish first. The frames take
# the same CPU time, and with every core busy that CPU sets the sign-off's length either way.
FRAME_NICENESS = 10

STEP_LINE = re.compile(r"^\.csparam\s+tmax\s*=", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)
STOP_TIME = re.compile(r"timestep too small; time = ([-+0-9.e]+)", re.IGNORECASE)
# Lines that do not set a frame: comments in the header and netlist, and the header's input,
# which the deck sets again
COMMENT_LINE = re.compile(r"^\s*\*")
HEADER_INPUT = re.compile(r"^\s*\.param\s+(diff|common)\s*=\s*(\S+)\s*$", re.IGNORECASE)
# Files of a finished frame that another bench reads
SHARED_FILES = ("frame.sp", "run.log", "frame.txt")


class BenchError(Exception):
    pass


# shared: the run was made for another bench of the same sign-off run
FrameRun = collections.namedtuple("FrameRun", "work text attempts cpu_minutes shared", defaults=(False,))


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


def lower_priority():
    os.nice(FRAME_NICENESS)


def run_ngspice(deck, work):
    """Run one transient at a lower priority; return its exit code and CPU seconds."""
    with open(os.path.join(work, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                   preexec_fn=lower_priority)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_ladder(folder, deck_name, params, label):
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


def frame_key(deck_name, params):
    """Digest of all that sets a frame: the corner's header, the netlist, the deck and the input."""
    header = []
    with open(environment("SIGNOFF_HEADER")) as stream:
        for line in stream.read().splitlines():
            given = HEADER_INPUT.match(line)
            if given:
                name = given.group(1).lower()
                if name not in params or float(given.group(2)) != float(params[name]):
                    raise BenchError(f"the header sets {name} = {given.group(2)}, the bench {params.get(name)}")
            elif not COMMENT_LINE.match(line):
                header.append(line)
    # The sign-off names the bench in a comment of each netlist it writes
    with open(environment("SIGNOFF_NETLIST")) as stream:
        netlist = [line for line in stream.read().splitlines() if not COMMENT_LINE.match(line)]
    body = inline_benches(project_text(deck_name))
    inputs = sorted((name, float(value)) for name, value in params.items())
    digest = hashlib.sha256()
    for part in ("\n".join(header), "\n".join(netlist), body, repr(inputs), repr(STEP_LADDER)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def share_folder():
    """Folder where the frame runs of one sign-off run meet, or None outside a sign-off layout.

    signoff runs each bench in spec/BENCH/CORNER..., and empties the whole tree at the start of a
    run, so a frame is shared only between benches of the same run.
    """
    spec = os.path.dirname(os.path.dirname(os.path.abspath(environment("SIGNOFF_DIR"))))
    if os.path.basename(spec) != "spec":
        return None
    return os.path.join(spec, "shared_frames")


def run_frame(folder, deck_name, params, label):
    """Run a frame once for all benches of a sign-off run that ask for the same one.

    The first bench to ask runs the ladder while it holds the frame's lock; a bench that asks for
    the same frame waits for the lock, then reads the finished run from copies of its files.
    """
    shared = share_folder()
    if shared is None:
        return run_ladder(folder, deck_name, params, label)
    os.makedirs(shared, exist_ok=True)
    key = frame_key(deck_name, params)
    record_path = os.path.join(shared, key + ".json")
    with open(os.path.join(shared, key + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.exists(record_path):
            return reuse_frame(record_path, folder, label)
        try:
            run = run_ladder(folder, deck_name, params, label)
        except BenchError as error:
            write_record(record_path, {"work": os.path.abspath(folder), "error": str(error)})
            raise
        write_record(record_path, {"work": os.path.abspath(run.work), "attempts": run.attempts,
                                   "cpu_minutes": run.cpu_minutes})
        return run


def write_record(path, record):
    with open(path + ".part", "w") as stream:
        json.dump(record, stream)
    os.replace(path + ".part", path)


def reuse_frame(record_path, folder, label):
    """The run of the same frame that another bench made, copied into this bench's folder."""
    with open(record_path) as stream:
        record = json.load(stream)
    if "error" in record:
        raise BenchError(f"{label}: the same frame failed for another bench in {record['work']}: {record['error']}")
    work = os.path.join(folder, "shared")
    os.makedirs(work, exist_ok=True)
    for name in SHARED_FILES:
        source = os.path.join(record["work"], name)
        if not os.path.exists(source):
            raise BenchError(f"{label}: the shared run has no {source}")
        shutil.copyfile(source, os.path.join(work, name))
    print(f"{label}: the same frame ran for another bench of this sign-off in {record['work']}; "
          f"its files are copied to {work}", flush=True)
    with open(os.path.join(work, "run.log")) as stream:
        text = stream.read()
    return FrameRun(work, text, record["attempts"], record["cpu_minutes"], True)


def report_run(run, prefix=""):
    """Print the attempts, CPU time, sharing and largest window step of a frame run."""
    largest = figures(run.text).get("window_step_max_ns")
    if largest is None:
        raise BenchError(f"{run.work}: the deck printed no window_step_max_ns")
    print(f"{prefix}attempts = {run.attempts}")
    print(f"{prefix}cpu_minutes = {run.cpu_minutes:.2f}")
    print(f"{prefix}shared = {int(run.shared)}")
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
