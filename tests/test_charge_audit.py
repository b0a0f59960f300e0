"""Charge audit tests."""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))

import charge_audit  # noqa: E402

PERIOD = 67.5676e-9
VDDD = 1.2


def write_frame(path, u=0.15, big_step_error=0.0, clocks=(4, 6, 6, 4), constant_error=0.0, step_error=0.0,
                first_error=0.0):
    """Write an audit waveform of a first-order loop with ideal transfers but for one error.

    big_step_error scales every transfer whose reference term opposes the input, the larger
    bottom-plate step, so the audit must find it in those transfers alone. constant_error adds a
    fixed change of V1 to every transfer, step_error scales every transfer and first_error
    adds a fixed change to the first F transfer alone.
    """
    lead, first, second, residue = clocks
    windows = ["-"] * lead + ["F"] * first + ["S"] * second + ["P"] * residue + ["-"]
    step = 0.5e-9
    time = np.arange(0.0, len(windows) * PERIOD, step)
    clock = np.where((time % PERIOD) < PERIOD / 2, VDDD, 0.0)
    columns = {name: np.zeros_like(time) for name in charge_audit.COLUMNS}
    columns["time"] = time
    columns["v(clk)"] = clock
    columns["v(refp)"] += 0.9
    columns["v(refn)"] += 0.3
    v1 = 0.0
    for index, window in enumerate(windows):
        start = index * PERIOD
        span = (time >= start) & (time < start + PERIOD)
        hold = (time >= start + 5e-9) & (time < start + PERIOD + 5e-9)
        premodulated = {"F": u, "S": u, "P": 0.0}.get(window, 0.0)
        level = {"F": "v(fwin)", "S": "v(swin)", "P": "v(pwin)"}.get(window)
        if level:
            columns[level][span] = VDDD
        columns["v(inp)"][span] = 0.6 + (u / 2 if window != "S" else -u / 2)
        columns["v(inn)"][span] = 0.6 - (u / 2 if window != "S" else -u / 2)
        columns["v(xslice.v1p)"][hold] = 0.6 + v1 / 2
        columns["v(xslice.v1n)"][hold] = 0.6 - v1 / 2
        if level:
            s = 1.0 if v1 > 0 else -1.0
            columns["v(y)"][(time >= start + PERIOD / 2) & (time < start + PERIOD + PERIOD / 2)] = VDDD if s > 0 else 0.0
            change = (premodulated - 0.6 * s) / 3
            if premodulated * s < 0:
                change *= 1 + big_step_error
            v1 += change * (1 + step_error) + constant_error
            if window == "F" and windows[index - 1] != "F":
                v1 += first_error
    with open(path, "w") as stream:
        stream.write(" ".join(charge_audit.COLUMNS) + "\n")
        for row in zip(*(columns[name] for name in charge_audit.COLUMNS)):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def summary_of(path):
    rows = charge_audit.transfers(charge_audit.read_columns(path), VDDD, PERIOD)
    return rows, charge_audit.summarise(rows, 1 / 3)


def test_ideal_transfers_give_no_error(tmp_path):
    print("checking an ideal loop")
    path = tmp_path / "audit.txt"
    write_frame(str(path))
    rows, summary = summary_of(str(path))
    assert {row[0] for row in rows} == {"F", "S", "P"}
    for count, mean, _ in summary.values():
        assert count > 0 and abs(mean) < 1e-4


def test_large_step_error_is_found_in_its_transfers(tmp_path):
    print("checking that a 1.5 % error on the large steps shows in them alone")
    path = tmp_path / "audit.txt"
    write_frame(str(path), big_step_error=0.015)
    rows, summary = summary_of(str(path))
    large = [mean for (window, s), (_, mean, _) in summary.items() if window in "FS" and s < 0]
    small = [mean for (window, s), (_, mean, _) in summary.items() if window in "FS" and s > 0]
    assert large and small
    assert all(mean == pytest.approx(0.015, abs=1e-4) for mean in large)
    assert all(abs(mean) < 1e-4 for mean in small)


def test_negative_input_swaps_the_large_steps(tmp_path):
    print("checking that a negative input moves the error to the other decision")
    path = tmp_path / "audit.txt"
    write_frame(str(path), u=-0.15, big_step_error=0.015)
    _, summary = summary_of(str(path))
    large = [mean for (window, s), (_, mean, _) in summary.items() if window in "FS" and s > 0]
    assert large and all(mean == pytest.approx(0.015, abs=1e-4) for mean in large)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    print("checking missing, garbled and empty waveforms")
    with pytest.raises(charge_audit.AuditError):
        charge_audit.read_columns(str(tmp_path / "absent.txt"))
    path = tmp_path / "audit.txt"
    write_frame(str(path))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[3], "nan-ish")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(charge_audit.AuditError):
        charge_audit.read_columns(str(garbled))
    header = tmp_path / "header.txt"
    header.write_text("time v(clk)\n0 0\n1e-9 1\n")
    with pytest.raises(charge_audit.AuditError):
        charge_audit.read_columns(str(header))
    flat = tmp_path / "flat.txt"
    flat.write_text(" ".join(charge_audit.COLUMNS) + "\n" + "\n".join(
        " ".join(["%g" % (k * 1e-9)] + ["0"] * (len(charge_audit.COLUMNS) - 1)) for k in range(10)) + "\n")
    with pytest.raises(charge_audit.AuditError):
        charge_audit.transfers(charge_audit.read_columns(str(flat)), VDDD, PERIOD)


def test_fit_separates_constant_and_step_errors(tmp_path):
    print("checking that the fit splits a constant error from a step-dependent one")
    path = tmp_path / "audit.txt"
    write_frame(str(path), constant_error=-1.5e-3, step_error=0.004, clocks=(4, 10, 10, 8))
    rows, _ = summary_of(str(path))
    for windows in ("F", "S", "P", "FS"):
        count, mean, offset, slope = charge_audit.fit_offset(rows, 1 / 3, windows)
        assert count >= 8
        assert offset == pytest.approx(-1.5e-3, abs=2e-6)
        assert slope == pytest.approx(0.004, abs=2e-5)
    print("checking the other signs")
    write_frame(str(path), constant_error=0.8e-3, step_error=-0.01, clocks=(4, 10, 10, 8))
    rows, _ = summary_of(str(path))
    _, _, offset, slope = charge_audit.fit_offset(rows, 1 / 3, "FS")
    assert offset == pytest.approx(0.8e-3, abs=2e-6)
    assert slope == pytest.approx(-0.01, abs=2e-5)


def test_constant_error_alone_has_no_slope(tmp_path):
    print("checking a constant error at zero input")
    path = tmp_path / "audit.txt"
    write_frame(str(path), u=0.0, constant_error=0.5e-3, clocks=(4, 10, 10, 8))
    rows, _ = summary_of(str(path))
    count, mean, offset, slope = charge_audit.fit_offset(rows, 1 / 3, "FS")
    assert mean == pytest.approx(0.5e-3, abs=2e-6)
    assert offset == pytest.approx(0.5e-3, abs=2e-6)
    assert abs(slope) < 1e-5


def test_main_prints_the_split(tmp_path, capsys):
    print("checking the printed figures")
    path = tmp_path / "audit.txt"
    write_frame(str(path), constant_error=-1.5e-3, clocks=(4, 10, 10, 8))
    assert charge_audit.main([str(path), "--vddd", str(VDDD)]) == 0
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert float(figures["offset_uv_fs"]) == pytest.approx(-1500.0, abs=2.0)
    assert float(figures["fs_offset_mv"]) == pytest.approx(-9.0, abs=0.02)


def test_fit_needs_transfers(tmp_path):
    print("checking that a window without transfers fails the fit")
    path = tmp_path / "audit.txt"
    write_frame(str(path), clocks=(4, 6, 6, 0))
    rows, _ = summary_of(str(path))
    with pytest.raises(charge_audit.AuditError):
        charge_audit.fit_offset(rows, 1 / 3, "P")


def test_first_transfer_error_is_split_off(tmp_path, capsys):
    print("checking that an error in the first F transfer is counted apart from the rest")
    path = tmp_path / "audit.txt"
    write_frame(str(path), first_error=-0.08, constant_error=0.2e-3, clocks=(4, 10, 10, 8))
    assert charge_audit.main([str(path), "--vddd", str(VDDD)]) == 0
    text = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in text.splitlines() if " = " in line)
    assert float(figures["start_error_uv_f"]) == pytest.approx(-80000 + 400, abs=5)
    assert float(figures["start_error_uv_s"]) == pytest.approx(400, abs=5)
    assert float(figures["offset_uv_fs_later"]) == pytest.approx(200, abs=2)
    assert float(figures["start_offset_mv"]) == pytest.approx((-0.08 + 0.8e-3) * 3 / 40 * 1e3, abs=0.01)
    assert float(figures["later_offset_mv"]) == pytest.approx(16 * 0.2e-3 * 3 / 40 * 1e3, abs=0.01)
