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


def committed_netlists():
    return [(path, (ROOT / path).read_text()) for path in logic_bench.NETLISTS]


def replace_once(text, old, new):
    assert text.count(old) == 1, f"{old!r} found {text.count(old)} times"
    return text.replace(old, new)


def test_committed_netlists_clear_through_the_synchroniser():
    print("checking the clears of the committed netlists", flush=True)
    result = logic_bench.check_clears(committed_netlists())
    assert result["clear"] == "seq_clear"
    assert result["unsynchronised_clears"] == 0 and result["raw_pd_loads"] == 0
    assert result["synchronised_clears"] == result["flops"] - 2 > 100


def test_raw_pd_clear_is_counted():
    print("checking a netlist whose clk_en flop is cleared from raw PD", flush=True)
    (sequencer, sequencer_text), decimator = committed_netlists()
    planted = re.sub(r"^(aseq_flop\d+ seq_one seq_clk NULL) seq_clear (seq_clk_en )",
                     r"\1 seq_pd \2", sequencer_text, flags=re.MULTILINE)
    assert planted != sequencer_text
    result = logic_bench.check_clears([(sequencer, planted), decimator])
    assert result["unsynchronised_clears"] == 1
    assert result["raw_pd_loads"] == 1
    flop = re.search(r"^(aseq_flop\d+) seq_one seq_clk NULL seq_pd seq_clk_en ", planted, re.MULTILINE).group(1)
    assert [message.split()[0] for message in result["messages"]] == [flop, flop]


def test_second_synchroniser_is_counted_in_either_order():
    print("checking a decimator with a synchroniser of its own", flush=True)
    sequencer, (decimator, decimator_text) = committed_netlists()
    planted = replace_once(decimator_text, "adec_in [RST1 BITVALID Y CLK]", "adec_in [RST1 BITVALID Y PD CLK]")
    planted = replace_once(planted, "+ [dec_rst1 dec_bitvalid dec_y dec_clk] dec_adc",
                           "+ [dec_rst1 dec_bitvalid dec_y dec_pd dec_clk] dec_adc")
    planted = planted.replace(" seq_clear ", " dec_clear ")
    planted += ("adec_stage dec_zero dec_clk dec_pd NULL dec_stage NULL dec_dff\n"
                "adec_clear dec_stage dec_clk dec_pd NULL dec_clear NULL dec_dff\n"
                "adec_zero dec_zero dec_low\n")
    for order in ([sequencer, (decimator, planted)], [(decimator, planted), sequencer]):
        result = logic_bench.check_clears(order)
        # The decimator's chain clears more flops, so each of the sequencer's 26 counts
        assert result["clear"] == "dec_clear"
        assert result["unsynchronised_clears"] == 26
        assert result["raw_pd_loads"] == 2


def test_netlist_without_synchroniser_counts_every_flop():
    print("checking netlists whose flops are all cleared from raw PD", flush=True)
    sequencer, decimator = committed_netlists()
    lines = [line for line in sequencer[1].splitlines() if "seq_synchroniser_stage" not in line]
    text = "\n".join(lines).replace(" seq_clear ", " seq_pd ")
    result = logic_bench.check_clears([(sequencer[0], text)])
    assert result["clear"] is None
    assert result["unsynchronised_clears"] == result["raw_pd_loads"] == result["flops"] == 24


@pytest.mark.parametrize("old, new, message", [
    ("seq_clk NULL seq_clear seq_clk_en NULL seq_dff", "seq_clk NULL seq_clear seq_clk_en seq_dff",
     "expected 6"),
    ("+ [seq_gap5", "+ [[seq_gap5", "nested"),
    ("seq_clk] seq_adc", "seq_clk seq_adc", "bracket left open"),
    (".model seq_dff d_dff(", ".model seq_dff d_flop(", "cannot read"),
    (".model seq_and d_and(", ".model seq_and", "unreadable model"),
    ("* Sample the digital inputs", "Sample the digital inputs", "unexpected line"),
])
def test_garbled_netlist_fails(old, new, message):
    print(f"checking a netlist garbled with {new!r}", flush=True)
    (sequencer, text), decimator = committed_netlists()
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.check_clears([(sequencer, replace_once(text, old, new)), decimator])


def test_netlist_without_pd_bridge_fails():
    sequencer, (decimator, text) = committed_netlists()
    with pytest.raises(logic_bench.BenchError, match="reads PD"):
        logic_bench.check_clears([(decimator, text)])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.read_netlist_files([tmp_path / "sequencer.spice"])


def test_garbled_netlist_stops_the_bench(tmp_path):
    needs_icarus()
    garbled = tmp_path / "sequencer.spice"
    garbled.write_text((ROOT / logic_bench.NETLISTS[0]).read_text().replace("seq_dff\n", "\n", 1))
    result = run_bench(ROOT, tmp_path / "run", options=["--netlist", str(garbled),
                                                        "--netlist", str(ROOT / logic_bench.NETLISTS[1])])
    assert result.returncode != 0
    assert "logic bench failed" in result.stderr
    assert "failures =" not in result.stdout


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
    clears = logic_bench.parse_figures(result.stdout, ("unsynchronised_clears", "raw_pd_loads"))
    assert clears == {"unsynchronised_clears": 0, "raw_pd_loads": 0}
    assert (tmp_path / "logic_tb.log").is_file() and (tmp_path / "reset_tb.log").is_file()


def test_planted_rounding_fault_is_caught(tmp_path):
    needs_icarus()
    if shutil.which("patch") is None:
        pytest.fail("patch is needed")

    # Apply the fault to a copy of the design and the bench
    copy = tmp_path / "copy"
    for folder in ("rtl", "model", "logic", "benches/include"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    with open(FAULT) as stream:
        subprocess.run(["patch", "-p1"], cwd=copy, stdin=stream, check=True)

    result = run_bench(copy, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    figures = logic_bench.parse_figures(result.stdout, SUMMARY)
    assert figures["failures"] > 0
    assert re.search(r"^\s*FAIL at .*: DOUT -?\d+, expected", result.stdout, re.MULTILINE)
