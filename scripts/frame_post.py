"""Frame bench post script."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bitstream.capture import CaptureError, capture_file  # noqa: E402
from bitstream.decoder import BitstreamError, decode_file  # noqa: E402


class PostError(Exception):
    pass


def environment_float(name):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise PostError(f"{name} is not set")
    try:
        return float(text)
    except ValueError as error:
        raise PostError(f"{name} = {text!r} is not a number") from error


def write_atomic(path, text):
    temporary = path + ".partial"
    with open(temporary, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def run(expected=None):
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise PostError("SIGNOFF_DIR is not set")
    if expected is None:
        expected = environment_float("SIGNOFF_DIFF")
    vddd_name = "SIGNOFF_VDDD" if os.environ.get("SIGNOFF_VDDD") else "SIGNOFF_VDD"
    vddd = environment_float(vddd_name)
    waveform = os.path.join(directory, "frame.txt")
    bits_path = os.path.join(directory, "frame.bits")

    # Remove a stale bit file first
    if os.path.exists(bits_path):
        os.remove(bits_path)

    # Capture the frame bits
    print(f"capturing {waveform} at vddd = {vddd} V from {vddd_name}")
    bits = capture_file(waveform, vddd)
    write_atomic(bits_path, bits + "\n")
    print(f"wrote {bits_path} ({len(bits)} bits)")

    # Decode and compare
    result = decode_file(bits_path)
    error_mv = abs(result.diff_v - expected) * 1e3
    print(f"expected VF - VS: {expected * 1e3:.4f} mV")
    print(f"decoded_mv = {result.diff_v * 1e3:.4f}")
    print(f"dout = {result.dout}")
    print(f"error_mv = {error_mv:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Decode a frame bench's waveform")
    parser.add_argument("--diff", type=float, help="expected VF - VS in volts, in place of SIGNOFF_DIFF")
    arguments = parser.parse_args(argv)
    try:
        run(arguments.diff)
    except (PostError, CaptureError, BitstreamError, OSError) as error:
        print(f"frame_post failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
