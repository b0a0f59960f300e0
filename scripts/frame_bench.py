"""Frame bench: one conversion of the slice."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from frame_runs import BenchError, decode_checked, environment, figures, report_run, run_frame  # noqa: E402

# Deck figures passed on to the sign-off
DECK_FIGURES = ("power_mw", "sum_cm_mv", "sum_cm_first_p_mv", "sum_cm_last_p_mv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one frame and decode it")
    parser.add_argument("deck", help="frame deck, such as benches/frame.sp")
    parser.add_argument("--diff", type=float, help="VF - VS in volts when the deck sets it itself")
    arguments = parser.parse_args(argv)
    work = environment("SIGNOFF_DIR")

    # Take the input from the sign-off or from the deck
    if arguments.diff is None:
        params = {"diff": float(environment("SIGNOFF_DIFF")), "common": float(environment("SIGNOFF_COMMON"))}
        expected = params["diff"]
    else:
        params = {}
        expected = arguments.diff

    # Run and decode
    run = run_frame(work, arguments.deck, params, os.path.basename(arguments.deck))
    printed = figures(run.text)
    missing = [name for name in DECK_FIGURES if name not in printed]
    if missing:
        raise BenchError("the deck printed no " + ", ".join(missing))
    for name in DECK_FIGURES:
        print(f"{name} = {printed[name]:.6g}")
    result, code = decode_checked(run.work, run.text)
    report_run(run)
    print(f"decoded_mv = {result.diff_v * 1e3:.4f}")
    print(f"dout = {result.dout}")
    print(f"dout_decimator = {code}")
    print(f"signed_error_mv = {(result.diff_v - expected) * 1e3:.4f}")
    print(f"error_mv = {abs(result.diff_v - expected) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"frame bench failed: {error}", file=sys.stderr)
        sys.exit(1)
