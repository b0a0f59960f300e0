"""Frame bit capture from a waveform."""

import math

import numpy as np

from bitstream.decoder import F_CLOCKS, FRAME_BITS

COLUMNS = ("time", "v(clk)", "v(y)", "v(bitvalid)")
LOOKBACK = 1e-9
LOW_LIMIT = 0.3
HIGH_LIMIT = 0.7
GAP_MAX = 63


class CaptureError(ValueError):
    pass


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into an array."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CaptureError(f"{path}: cannot read ({error})") from error

    if not lines or not lines[0].strip():
        raise CaptureError(f"{path}: empty, expected a header line {' '.join(columns)}")
    header = tuple(name.lower() for name in lines[0].split())
    if header != tuple(columns):
        raise CaptureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")

    # Parse data lines
    while len(lines) > 1 and not lines[-1].strip():
        lines.pop()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise CaptureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise CaptureError(f"{path}:{number}: not a number ({error})") from error
        if not all(math.isfinite(value) for value in values):
            raise CaptureError(f"{path}:{number}: value is not finite")
        rows.append(values)

    if len(rows) < 2:
        raise CaptureError(f"{path}: {len(rows)} data lines, too few for a waveform")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise CaptureError(f"{path}: time does not increase strictly")
    return data


def read_waveform(path):
    """Read the time, CLK, Y and BITVALID columns of a frame waveform."""
    data = read_table(path, COLUMNS)
    return data[:, 0], data[:, 1], data[:, 2], data[:, 3]


def rising_edges(time, clock, threshold):
    below = clock[:-1] < threshold
    above = clock[1:] >= threshold
    index = np.nonzero(below & above)[0]

    # Interpolate each crossing inside its step
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def level(value, vddd, name, when):
    if LOW_LIMIT * vddd < value < HIGH_LIMIT * vddd:
        raise CaptureError(
            f"{name} is {value:.3f} V at the capture point {when * 1e9:.2f} ns,"
            f" between {LOW_LIMIT} and {HIGH_LIMIT} of vddd = {vddd} V (metastable or slow)")
    return int(value >= 0.5 * vddd)


def capture(time, clock, y, bitvalid, vddd, lookback=LOOKBACK):
    """Return the frame bits as a string of '0' and '1'.

    Y and BITVALID are read lookback before each rising CLK edge. Y is
    judged only where BITVALID is high, because outside the frame it
    carries no bit.
    """
    if not vddd > 0.0:
        raise CaptureError(f"vddd must be positive, got {vddd}")
    edges = rising_edges(time, clock, 0.5 * vddd)
    if edges.size == 0:
        raise CaptureError(f"no rising CLK edge crosses {0.5 * vddd:.3f} V")

    # Skip edges whose capture point lies before the first sample
    points = edges - lookback
    points = points[points >= time[0]]
    valid_levels = np.interp(points, time, bitvalid)
    y_levels = np.interp(points, time, y)

    valid = [level(value, vddd, "BITVALID", when) for value, when in zip(valid_levels, points)]
    index = [k for k, flag in enumerate(valid) if flag]
    check_runs(index)
    return "".join(str(level(y_levels[k], vddd, "Y", points[k])) for k in index)


def runs_of(index):
    runs = []
    for k in index:
        if runs and k == runs[-1][1] + 1:
            runs[-1][1] = k
        else:
            runs.append([k, k])
    return runs


def check_runs(index):
    """Accept one run of 228 bits, or the F run and the S and P run around a gap."""
    if len(index) != FRAME_BITS:
        raise CaptureError(f"{len(index)} valid bits captured, expected {FRAME_BITS}")
    runs = runs_of(index)
    if len(runs) == 1:
        return

    # BITVALID is low through the gap clocks between F and S
    lengths = [last - first + 1 for first, last in runs]
    gap = runs[1][0] - runs[0][1] - 1 if len(runs) == 2 else None
    if lengths != [F_CLOCKS, FRAME_BITS - F_CLOCKS] or not 1 <= gap <= GAP_MAX:
        raise CaptureError(
            f"valid bits come in runs of {lengths}; expected one run of {FRAME_BITS},"
            f" or {F_CLOCKS} and {FRAME_BITS - F_CLOCKS} around a gap of 1 to {GAP_MAX} clocks")


def capture_file(path, vddd, lookback=LOOKBACK):
    time, clock, y, bitvalid = read_waveform(path)
    return capture(time, clock, y, bitvalid, vddd, lookback)
