"""Tests of the logic bench."""

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "logic" / "logic_bench.py"
FAULT = ROOT / "tests" / "faults" / "decimator_rounding.patch"
SUMMARY = ("failures", "unknown_outputs", "checks", "frames")
STUB_HEADER = ("module loop_model (input logic clk, input real vin, input logic pd, rst1, rst23,"
               " fwin, swin, pwin, output logic y);")


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic_bench = load_bench()


def run_bench(root, folder, path=None, options=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    print(f"running the logic bench in {root}", flush=True)
    result = subprocess.run([sys.executable, str(root / "logic" / "logic_bench.py"), *options],
                            cwd=root, env=environment, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:], result.stderr, flush=True)
    return result


def needs_icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")


def test_parse_known_answer():
    text = ("frame 1 (edge): gap 0, DOUT 8191, expected 8191\n"
            "failures = 2\nchecks = 1200\nframes = 5\n")
    figures = logic_bench.parse_figures(text, ("failures", "checks", "frames"))
    assert figures == {"failures": 2, "checks": 1200, "frames": 5}


def test_missing_summary_fails():
    text = "frame 1 (edge): gap 0, DOUT 8191, expected 8191\nfailures = 0\nchecks = 1200\n"
    with pytest.raises(logic_bench.BenchError, match="frames"):
        logic_bench.parse_figures(text, ("failures", "checks", "frames"))


@pytest.mark.parametrize("line", ["failures = 1x", "failures = -1", "failures = ",
                                  "failures = 0.5"])
def test_garbled_summary_fails(line):
    with pytest.raises(logic_bench.BenchError, match="failures"):
        logic_bench.parse_figures(f"{line}\nunknown_outputs = 0\n", ("failures", "unknown_outputs"))


def test_repeated_summary_fails():
    with pytest.raises(logic_bench.BenchError, match="more than once"):
        logic_bench.parse_figures("failures = 0\nfailures = 3\n", ("failures",))


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_bench(ROOT, tmp_path / "run", path=str(empty))
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert "failures =" not in result.stdout


# Stand-in loops that stop the run early, kill it, or do not compile
@pytest.mark.parametrize("body, message", [
    ("initial #100 $finish;", "without its summary"),
    ('initial #100 $fatal(1, "stopped");', "exited with code"),
    ("initial #100 $finish", "iverilog failed"),
])
def test_broken_run_fails(tmp_path, body, message):
    needs_icarus()
    model = tmp_path / "loop_model.sv"
    model.write_text(f"{STUB_HEADER}\n    {body}\nendmodule\n")
    result = run_bench(ROOT, tmp_path / "run", options=["--model", str(model)])
    assert result.returncode != 0
    assert message in result.stderr
    assert "failures =" not in result.stdout


def test_bench_passes(tmp_path):
    needs_icarus()
    result = run_bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    figures = logic_bench.parse_figures(result.stdout, SUMMARY)
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["checks"] > 0 and figures["frames"] > 0
    assert (tmp_path / "logic_tb.log").is_file() and (tmp_path / "reset_tb.log").is_file()


def test_planted_rounding_fault_is_caught(tmp_path):
    needs_icarus()
    if shutil.which("patch") is None:
        pytest.fail("patch is needed")

    # Apply the fault to a copy of the design and the bench
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "logic"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULT) as stream:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=stream, check=True)

    result = run_bench(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    figures = logic_bench.parse_figures(result.stdout, SUMMARY)
    assert figures["failures"] > 0
    assert re.search(r"^\s*FAIL at .*: DOUT -?\d+, expected", result.stdout, re.MULTILINE)
