"""Audit plot tests."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import plot_audit  # noqa: E402
from test_charge_audit import PERIOD, VDDD, write_frame  # noqa: E402


def test_first_transfers_carry_the_first_error(tmp_path):
    print("checking the first F transfers of a loop with an error in the first one")
    path = tmp_path / "audit.txt"
    write_frame(str(path), first_error=-0.08, clocks=(4, 10, 10, 8))
    errors, residues = plot_audit.first_transfers(str(path), VDDD, PERIOD, 1 / 3, 4)
    assert abs(errors[0] + 0.08) < 1e-5
    assert all(abs(error) < 1e-5 for error in errors[1:])
    assert len(residues) == 4


def test_plot_is_written_and_short_runs_fail(tmp_path):
    print("checking the plot and a waveform with too few transfers")
    path = tmp_path / "audit.txt"
    write_frame(str(path), clocks=(4, 6, 6, 4))
    out = tmp_path / "plot.png"
    arguments = [str(path), "--label", "run", "--title", "test", "--out", str(out), "--vddd", str(VDDD)]
    assert plot_audit.main(arguments + ["--transfers", "5"]) == 0
    assert out.stat().st_size > 0
    assert plot_audit.main(arguments + ["--transfers", "12"]) == 1
