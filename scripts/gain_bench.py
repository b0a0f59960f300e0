"""Gain bench: two frames side by side."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.capture import capture_file  # noqa: E402
from model.decoder import decode_file  # noqa: E402

INPUTS = {"minus": -0.3, "plus": 0.3}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def project_text(relative):
    with open(os.path.join(ROOT, relative)) as stream:
        return stream.read().replace("$ROOT", ROOT)


def inline_benches(text):
    """Replace each include of a bench file by its text, nested ones too."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("benches/"):
            lines.append(inline_benches(project_text(fields[1])))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(folder, diff):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    deck = project_text("benches/frame.sp").splitlines()[1:]
    for include in ("cells/slice.spice", "benches/include/sequencer.spice", "benches/include/frame_body.spice"):
        line = f".include {include}"
        if line not in deck:
            raise BenchError(f"benches/frame.sp no longer includes {include}")
        deck[deck.index(line)] = inline_benches(project_text(include))
    lines = [
        f"Gain frame at {diff:+.1f} V",
        f".include {header}",
        f".include {netlist}",
        f".param diff = {diff}",
        ".param common = 0",
    ] + deck
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "frame.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


def error_line(line):
    text = line.lower()
    return "error" in text or "timestep too small" in text or "aborted" in text


def vddd():
    for name in ("SIGNOFF_VDDD", "SIGNOFF_VDD"):
        if os.environ.get(name):
            return float(os.environ[name])
    raise BenchError("neither SIGNOFF_VDDD nor SIGNOFF_VDD is set")


def main():
    work = environment("SIGNOFF_DIR")

    # Start both frames
    runs = {}
    for name, diff in INPUTS.items():
        folder = os.path.join(work, name)
        deck = write_deck(folder, diff)
        log = open(os.path.join(folder, "run.log"), "w")
        print(f"starting the {diff:+.1f} V frame in {folder}", flush=True)
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)

    # Wait for both
    # ngspice exits 0 after an aborted transient too, so its log is read for error lines.
    failed = []
    for name, (process, log) in runs.items():
        code = process.wait()
        log.close()
        print(f"{name} frame finished with exit code {code}", flush=True)
        with open(os.path.join(work, name, "run.log")) as stream:
            errors = [line.strip() for line in stream if error_line(line)]
        for line in errors[:3]:
            print(f"{name} frame: {line}", flush=True)
        if code != 0 or errors:
            failed.append(name)
    if failed:
        raise BenchError("ngspice failed for " + ", ".join(failed))

    # Decode both frames
    decoded = {}
    for name, diff in INPUTS.items():
        folder = os.path.join(work, name)
        bits = capture_file(os.path.join(folder, "frame.txt"), vddd())
        bits_path = os.path.join(folder, "frame.bits")
        with open(bits_path, "w") as stream:
            stream.write(bits + "\n")
        decoded[name] = decode_file(bits_path).diff_v
        print(f"{name}_decoded_mv = {decoded[name] * 1e3:.4f}")

    # Gain against (VF - VS) / 0.6 V
    span = INPUTS["plus"] - INPUTS["minus"]
    gain = (decoded["plus"] - decoded["minus"]) / span
    print(f"gain = {gain:.6f}")
    print(f"gain_error_pct = {abs(gain - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
