"""Gain bench: two frames side by side."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from frame_runs import decode_checked, environment, report_run, run_frame  # noqa: E402

INPUTS = {"minus": -0.3, "plus": 0.3}


def convert(work, name, diff):
    folder = os.path.join(work, name)
    run = run_frame(folder, "benches/frame.sp", {"diff": diff, "common": 0}, f"{diff:+.1f} V frame")
    result, _ = decode_checked(run.work, run.text)
    return result.diff_v, run


def main():
    work = environment("SIGNOFF_DIR")

    # Run both frames, each down its own step ladder
    with ThreadPoolExecutor(max_workers=len(INPUTS)) as pool:
        jobs = {name: pool.submit(convert, work, name, diff) for name, diff in INPUTS.items()}
        results = {name: job.result() for name, job in jobs.items()}

    # Report each frame
    decoded = {}
    for name, (value, run) in results.items():
        decoded[name] = value
        report_run(run, f"{name}_")
        print(f"{name}_decoded_mv = {value * 1e3:.4f}")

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
