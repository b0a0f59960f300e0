"""OTA gain script tests."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "ota_gain.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import ota_gain  # noqa: E402


def write_record(folder, gain, offset=0.0, lag=0.0, step=0.5e-9):
    """Clocked ramp record in wrdata layout, a time column before every vector."""
    time = np.arange(0.0, 9.0e-6 + step / 2, step)
    output = np.interp(time, [0.0, 1.5e-6, 4.0e-6, 9.0e-6], [0.0, 0.0, -0.5, 0.5])
    error = output / gain + offset + lag * np.sign(np.gradient(output, time))
    supply = np.full_like(time, 1.2)
    values = {
        "outp": 0.6 + output / 2,
        "outn": 0.6 - output / 2,
        "inp": 0.3 + error / 2,
        "inn": 0.3 - error / 2,
        "vdda": supply,
        "vcmo": supply / 2,
    }
    columns = [values.get(name, np.full_like(time, 0.05)) for name in ota_gain.COLUMNS]
    table = np.column_stack([item for column in columns for item in (time, column)])
    np.savetxt(os.path.join(folder, "ota1_dc.txt"), table, fmt="%.9e")


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True, cwd=ROOT)


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


def test_known_gain_is_read_back(tmp_path):
    print("reading a record with a gain of 2000, 0.4 mV of offset and 1 mV of ramp lag")
    write_record(tmp_path, 2000.0, offset=0.4e-3, lag=1e-3)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    expected = 20 * math.log10(2000.0)
    assert found["gain_db"] == pytest.approx(expected, abs=0.5)
    assert found["swing_gain_db"] == pytest.approx(expected, abs=0.5)
    assert found["offset_mv"] == pytest.approx(0.4, abs=0.05)


def test_gain_off_by_two_is_told_apart(tmp_path):
    print("comparing records with gains of 2000 and 1000")
    write_record(tmp_path, 1000.0)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    reading = figures(result)["gain_db"]
    assert abs(reading - 20 * math.log10(2000.0)) > 5.0
    assert reading == pytest.approx(20 * math.log10(1000.0), abs=0.5)


def test_missing_record_fails(tmp_path):
    print("running without a record")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_garbled_record_fails(tmp_path):
    print("running on a garbled record")
    (tmp_path / "ota1_dc.txt").write_text("time v(outp)\n1e-9 0.6 0.6\nnot a number\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "gain_db" not in result.stdout


def test_short_ramp_fails(tmp_path):
    print("running on a ramp that does not cover the swing")
    write_record(tmp_path, 2000.0)
    path = tmp_path / "ota1_dc.txt"
    data = np.loadtxt(path)
    data[:, 1] = 0.6 + (data[:, 1] - 0.6) * 0.5
    data[:, 3] = 0.6 - (data[:, 1] - 0.6)
    np.savetxt(path, data, fmt="%.9e")
    result = run(tmp_path)
    assert result.returncode != 0
