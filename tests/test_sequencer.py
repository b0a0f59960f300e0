"""Sequencer testbench in Icarus."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "sequencer_tb.sv", ROOT / "rtl" / "reset_synchroniser.sv",
           ROOT / "rtl" / "sequencer.sv"]


def figure(log, name):
    """Return a figure printed as 'name = N', or fail when it is missing."""
    match = re.search(rf"^{name} = (\d+)$", log, re.MULTILINE)
    assert match, f"{name} was not printed"
    return int(match.group(1))


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    build = tmp_path_factory.mktemp("sequencer")
    image = build / "sequencer_tb.vvp"
    print("compiling the sequencer testbench", flush=True)
    subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "sequencer_tb", "-o", str(image)]
        + [str(path) for path in SOURCES],
        check=True,
    )
    print("running the sequencer testbench", flush=True)
    result = subprocess.run(
        ["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600
    )
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_phase_counts_and_order(bench_log):
    for gap in (8, 0, 63):
        assert re.search(rf"^gap {gap}:", bench_log, re.MULTILINE), f"gap {gap} frame missing"
    assert figure(bench_log, "failures") == 0


def test_no_unknown_output(bench_log):
    assert figure(bench_log, "unknown_outputs") == 0


def test_chopper_state(bench_log):
    starts = re.findall(r"^gap (\d+): chop (\S+) in the first F clock$", bench_log, re.MULTILINE)
    assert [gap for gap, _ in starts] == ["8", "0", "63"], f"chop start lines: {starts}"
    values = {value for _, value in starts}
    assert values <= {"0", "1"} and len(values) == 1, f"chop starts differ between frames: {starts}"
    assert figure(bench_log, "chop_failures") == 0
