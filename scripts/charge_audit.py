"""Charge audit of the first integrator."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bitstream.capture import CaptureError, read_table  # noqa: E402

COLUMNS = ("time", "v(clk)", "v(y)", "v(bitvalid)", "v(fwin)", "v(swin)", "v(pwin)",
           "v(inp)", "v(inn)", "v(refp)", "v(refn)", "v(xslice.v1p)", "v(xslice.v1n)",
           "v(xslice.s1p)", "v(xslice.s1n)")
HOLD_DELAY = 20e-9
BIT_LOOKBACK = 1e-9
SUM_LOOKBACK = 1e-9
START_TRANSFERS = 2


class AuditError(ValueError):
    pass


def read_columns(path):
    try:
        data = read_table(path, COLUMNS)
    except CaptureError as error:
        raise AuditError(str(error)) from error
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def rising_edges(time, signal, threshold):
    index = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def transfers(wave, vddd, period):
    """Return one row per clock: window, u, reference, s, V1, the change of V1 and the summing nodes.

    The last entry is the summing-node difference just before the rising CLK edge, which phi2
    outlasts by about 1 ns, so it is the charge that the transfer left on the sampling capacitors.
    """
    time = wave["time"]
    edges = rising_edges(time, wave["v(clk)"], 0.5 * vddd)
    if edges.size < 3:
        raise AuditError(f"only {edges.size} rising CLK edges")

    def at(name, when):
        return np.interp(when, time, wave[name])

    rows = []
    for start, following in zip(edges[:-1], edges[1:]):
        if following + HOLD_DELAY > time[-1]:
            break
        hold = start + HOLD_DELAY
        sample = start + 0.5 * period
        if at("v(fwin)", hold) > 0.5 * vddd:
            window, sign = "F", 1.0
        elif at("v(swin)", hold) > 0.5 * vddd:
            window, sign = "S", -1.0
        elif at("v(pwin)", hold) > 0.5 * vddd:
            window, sign = "P", 0.0
        else:
            continue
        u = sign * (at("v(inp)", sample) - at("v(inn)", sample))
        reference = at("v(refp)", following) - at("v(refn)", following)
        s = 1.0 if at("v(y)", following - BIT_LOOKBACK) > 0.5 * vddd else -1.0
        before = at("v(xslice.v1p)", hold) - at("v(xslice.v1n)", hold)
        after = (at("v(xslice.v1p)", following + HOLD_DELAY)
                 - at("v(xslice.v1n)", following + HOLD_DELAY))
        residue = at("v(xslice.s1p)", following - SUM_LOOKBACK) - at("v(xslice.s1n)", following - SUM_LOOKBACK)
        rows.append((window, u, reference, s, before, after - before, residue))
    if not rows:
        raise AuditError("no clock of the F, S or P windows was found")
    return rows


def summarise(rows, ratio):
    """Mean relative error of the transfers, by window and decision."""
    groups = {}
    for window, u, reference, s, _, change, _ in rows:
        expected = ratio * (u - reference * s)
        groups.setdefault((window, int(s)), []).append((change - expected) / expected)
    return {key: (len(values), float(np.mean(values)), float(np.std(values))) for key, values in groups.items()}


def window_rows(rows, windows, skip=0):
    """Return the rows of the given windows without the first skip transfers of each window."""
    kept, previous, position = [], None, 0
    for row in rows:
        position = position + 1 if row[0] == previous else 0
        previous = row[0]
        if row[0] in windows and position >= skip:
            kept.append(row)
    return kept


def fit_offset(rows, ratio, windows, skip=0):
    """Fit error = offset + slope * step over the transfers of the given windows.

    skip leaves out the first transfers of every window. Return the count, the mean error, the
    offset and the slope, errors in volts at V1.
    """
    steps, errors = [], []
    for window, u, reference, s, _, change, _ in window_rows(rows, windows, skip):
        if window in windows:
            expected = ratio * (u - reference * s)
            steps.append(expected)
            errors.append(change - expected)
    if len(steps) < 2:
        raise AuditError(f"window {windows}: {len(steps)} transfers, too few for a fit")
    steps, errors = np.array(steps), np.array(errors)
    mean = float(np.mean(errors))

    # Take a single step size as no slope, the whole error being offset
    if np.ptp(steps) < 1e-6:
        return len(steps), mean, mean, 0.0
    slope, offset = np.polyfit(steps, errors, 1)
    return len(steps), mean, float(offset), float(slope)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Audit the charge of each first-integrator transfer")
    parser.add_argument("waveform", nargs="?", help="audit.txt, default $SIGNOFF_DIR/audit.txt")
    parser.add_argument("--vddd", type=float, help="digital supply, default $SIGNOFF_VDDD")
    parser.add_argument("--period", type=float, default=67.5676e-9)
    parser.add_argument("--ratio", type=float, default=1.0 / 3.0, help="nominal Cs/Ci")
    parser.add_argument("--threshold", type=float, default=0.002, help="relative error that flags a transfer")
    arguments = parser.parse_args(argv)
    try:
        path = arguments.waveform or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "audit.txt")
        vddd = arguments.vddd if arguments.vddd is not None else float(os.environ.get("SIGNOFF_VDDD", "nan"))
        if not vddd > 0.0:
            raise AuditError("vddd is not set")
        print(f"reading {path}")
        rows = transfers(read_columns(path), vddd, arguments.period)
        print(f"{len(rows)} transfers")

        # Compare each group of transfers with the nominal ratio
        summary = summarise(rows, arguments.ratio)
        for (window, s), (count, mean, spread) in sorted(summary.items()):
            print(f"window {window} s {s:+d}: {count} transfers, error {mean * 100:+.4f} % (sd {spread * 100:.4f} %)")
        pooled = summarise([row for row in rows if row[0] in "FS"], arguments.ratio)
        by_sign = {}
        for (_, s), (count, mean, _) in pooled.items():
            total, weight = by_sign.get(s, (0.0, 0))
            by_sign[s] = (total + mean * count, weight + count)
        if len(by_sign) != 2:
            raise AuditError("the F and S windows need transfers of both decisions")
        means = [total / weight for total, weight in by_sign.values()]
        print(f"step_dependence_pct = {abs(means[0] - means[1]) * 100:.4f}")

        # Split the error of each window into a constant part and a part in proportion to the step
        for windows in ("F", "S", "P", "FS"):
            if not any(row[0] in windows for row in rows):
                print(f"window {windows}: no transfers")
                continue
            count, mean, offset, slope = fit_offset(rows, arguments.ratio, windows)
            label = windows.lower()
            print(f"window {windows}: {count} transfers, mean error {mean * 1e6:+.1f} uV,"
                  f" offset {offset * 1e6:+.1f} uV, slope {slope * 100:+.4f} %")
            print(f"mean_error_uv_{label} = {mean * 1e6:.2f}")
            print(f"offset_uv_{label} = {offset * 1e6:.2f}")
            print(f"slope_pct_{label} = {slope * 100:.4f}")
        # A constant error of e at V1 in every F and S transfer moves the decoded VF - VS by 2 e / ratio.
        _, _, offset, _ = fit_offset(rows, arguments.ratio, "FS")
        print(f"fs_offset_mv = {2 * offset / arguments.ratio * 1e3:.3f}")

        # Split off the first transfers of each window, which follow the reset and the gap
        start = {}
        for window in "FS":
            firsts = [row for row in rows if row[0] == window][:START_TRANSFERS]
            if not firsts:
                print(f"window {window}: no transfers, left out of the split")
                continue
            start[window] = sum(change - arguments.ratio * (u - reference * s)
                                for _, u, reference, s, _, change, _ in firsts)
            print(f"start_error_uv_{window.lower()} = {start[window] * 1e6:.2f}")
        count, mean, offset, slope = fit_offset(rows, arguments.ratio, "FS", START_TRANSFERS)
        print(f"window FS after {START_TRANSFERS} transfers: {count} transfers, mean error {mean * 1e6:+.1f} uV,"
              f" offset {offset * 1e6:+.1f} uV, slope {slope * 100:+.4f} %")
        print(f"offset_uv_fs_later = {offset * 1e6:.2f}")

        # Convert both parts to the decoded VF - VS, which counts an error e at V1 as e / ratio / 40
        split = {"start": sum(start.values()), "later": mean * count}
        for name, total in split.items():
            print(f"{name}_offset_mv = {total / arguments.ratio / 40 * 1e3:.3f}")

        # List every transfer, flagging those off by more than the threshold
        print("clock window u_mV s V1_mV dV1_mV expected_mV difference_uV sum_mV flag")
        for index, row in enumerate(rows):
            window, u, reference, s, before, change, residue = row
            expected = arguments.ratio * (u - reference * s)
            difference = change - expected
            flag = "differs" if abs(difference / expected) > arguments.threshold else ""
            print(f"{index:3d} {window} {u * 1e3:8.3f} {int(s):+d} {before * 1e3:8.2f}"
                  f" {change * 1e3:8.3f} {expected * 1e3:8.3f} {difference * 1e6:8.1f} {residue * 1e3:8.2f} {flag}")
    except AuditError as error:
        print(f"charge_audit failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
