"""Frame bit decoder."""

import argparse
import json
import os
import sys
import tempfile
from dataclasses import asdict, dataclass

F_CLOCKS = 40
S_CLOCKS = 40
P_CLOCKS = 148
INPUT_CLOCKS = F_CLOCKS + S_CLOCKS
FRAME_BITS = INPUT_CLOCKS + P_CLOCKS
INPUT_WEIGHT = P_CLOCKS * (P_CLOCKS - 1) // 2
FULL_SCALE = F_CLOCKS * INPUT_WEIGHT
VREF = 0.6
DOUT_SCALE = 8192
DOUT_MIN = -8192
DOUT_MAX = 8191


class BitstreamError(ValueError):
    pass


@dataclass(frozen=True)
class Decoded:
    bits: int
    s1: int
    t3: int
    d: int
    diff_v: float
    dout: int
    clipped: bool


def p_weight(m):
    return (P_CLOCKS - 1 - m) * (P_CLOCKS - 2 - m) // 2


P_WEIGHTS = tuple(p_weight(m) for m in range(P_CLOCKS))


def parse_bits(text, source="bitstream"):
    # Accept one trailing line end, as written by text editors and by capture
    if text.endswith("\r\n"):
        text = text[:-2]
    elif text.endswith("\n"):
        text = text[:-1]
    if not text:
        raise BitstreamError(f"{source}: empty, expected {FRAME_BITS} bits")

    for position, character in enumerate(text):
        if character not in "01":
            raise BitstreamError(
                f"{source}: garbled, character {character!r} at position {position}"
                " (only 0 and 1 are allowed)")

    if len(text) != FRAME_BITS:
        raise BitstreamError(
            f"{source}: truncated or overlong, {len(text)} bits, expected {FRAME_BITS}")
    return [int(character) for character in text]


def read_bits(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise BitstreamError(f"{path}: cannot read ({error.strerror})") from error
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError as error:
        raise BitstreamError(f"{path}: garbled, not ASCII at byte {error.start}") from error
    return parse_bits(text, source=str(path))


def dout_code(d):
    # Round half up in integers, as the decimator does
    code = (2 * d * DOUT_SCALE + FULL_SCALE) // (2 * FULL_SCALE)
    return min(max(code, DOUT_MIN), DOUT_MAX), not DOUT_MIN <= code <= DOUT_MAX


def decode(bits):
    if len(bits) != FRAME_BITS:
        raise BitstreamError(f"{len(bits)} bits, expected {FRAME_BITS}")
    signs = [2 * bit - 1 for bit in bits]

    s1 = sum(signs[:INPUT_CLOCKS])
    t3 = sum(weight * sign for weight, sign in zip(P_WEIGHTS, signs[INPUT_CLOCKS:]))
    d = INPUT_WEIGHT * s1 + t3

    dout, clipped = dout_code(d)
    return Decoded(bits=len(bits), s1=s1, t3=t3, d=d,
                   diff_v=VREF * d / FULL_SCALE, dout=dout, clipped=clipped)


def decode_file(path):
    return decode(read_bits(path))


def write_json_atomic(path, payload):
    # Write beside the target and rename, so a reader never sees half a file
    directory = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(prefix=".decode-", dir=directory)
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(payload, stream, indent=2)
            stream.write("\n")
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m bitstream.decoder",
        description="Decode the 228 bits of one frame into VF - VS and DOUT.")
    parser.add_argument("bitsfile")
    parser.add_argument("--json", metavar="OUT",
                        help="write the result as JSON; removed if decoding fails")
    arguments = parser.parse_args(argv)

    # Drop a stale result first, so a failed decode leaves no readable file
    if arguments.json and os.path.exists(arguments.json):
        os.remove(arguments.json)

    print(f"decoding {arguments.bitsfile}")
    try:
        result = decode_file(arguments.bitsfile)
    except BitstreamError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"s1 = {result.s1}")
    print(f"t3 = {result.t3}")
    print(f"d = {result.d}")
    print(f"diff_v = {result.diff_v:.9f}")
    print(f"dout = {result.dout}" + (" (clipped)" if result.clipped else ""))

    if arguments.json:
        write_json_atomic(arguments.json, asdict(result))
        print(f"wrote {arguments.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
