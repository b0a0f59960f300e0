"""Sequencer and decimator netlists together against the RTL."""

import importlib.util
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("reset_synchroniser.sv", "sequencer.sv", "decimator.sv",
                                         "control.sv")]
NETLISTS = [ROOT / "benches" / "include" / name for name in ("sequencer.spice", "decimator.spice")]
SPEC = importlib.util.spec_from_file_location("sequencer_netlist",
                                              ROOT / "tests" / "test_sequencer_netlist.py")
helpers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(helpers)

PERIOD = 67.5676
VDDD = helpers.VDDD
SEED = 5
OUTPUTS = ["dvalid", "clk_en"] + [f"dout[{bit}]" for bit in range(13, -1, -1)]
SPICE_OUTPUTS = ["DVALID", "CLKEN"] + [f"DOUT{bit}" for bit in range(13, -1, -1)]
FRAME_CLOCKS = 2 + 1 + 40 + 8 + 40 + 148 + 1


def build_events():
    """Clock numbers of the PD and START changes, in the middle of the low phase."""
    events = [(3, "pd", 0), (7, "start", 1), (8, "start", 0)]

    # Power down inside the second frame, then convert once more
    second = 8 + FRAME_CLOCKS + 6
    events += [(second, "start", 1), (second + 1, "start", 0),
               (second + 100, "pd", 1), (second + 104, "pd", 0),
               (second + 107, "start", 1), (second + 108, "start", 0)]
    return events, second + 108 + FRAME_CLOCKS + 6


def event_time(clock):
    return clock * PERIOD + PERIOD * 0.75


def sample_times(clocks):
    return [clock * PERIOD + PERIOD / 2 - PERIOD / 8 for clock in range(clocks)]


def decisions(clocks):
    generator = random.Random(SEED)
    return [generator.randrange(2) for _ in range(clocks)]


def bit_changes(events, clocks):
    bits = {"pd": [(0.0, 0), (0.1, 1)], "start": [(0.0, 0)]}
    for clock, signal, value in events:
        bits[signal].append((event_time(clock), value))
    levels = decisions(clocks)
    bits["y"] = [(0.0, levels[0])] + [(event_time(clock), levels[clock + 1])
                                      for clock in range(clocks - 1)]
    return bits


def spice_deck(events, clocks):
    bits = bit_changes(events, clocks)
    end = clocks * PERIOD
    lines = ["Sequencer and decimator netlists", f".param vddd = {VDDD}"]
    lines += [f".include {path}" for path in NETLISTS]
    lines += [
        f"vclk CLK 0 pulse(0 {VDDD} {PERIOD / 2}n 0.1n 0.1n {PERIOD / 2 - 0.1}n {PERIOD}n)",
        f"vpd PD 0 {helpers.pwl(bits['pd'])}",
        f"vstart START 0 {helpers.pwl(bits['start'])}",
        f"vy Y 0 {helpers.pwl(bits['y'])}",
    ]
    lines += [f"vgap{index} GAP{index} 0 {VDDD if index == 3 else 0}" for index in range(6)]
    vectors = " ".join(f"v({name})" for name in SPICE_OUTPUTS)
    lines += [".control", f"save {vectors}", f"tran 0.1n {end:.3f}n 0 {PERIOD / 4}n",
              "set wr_singlescale", "set wr_vecnames", f"wrdata outputs.txt {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n", end


def icarus_bench(events, clocks):
    bits = bit_changes(events, clocks)
    lines = [
        "`timescale 1ns / 1ps",
        "module control_stimulus;",
        "    logic clk = 1'b0;",
        "    logic pd = 1'b0;",
        "    logic start = 1'b0;",
        "    logic [5:0] gap = 6'd8;",
        f"    logic y = 1'b{bits['y'][0][1]};",
        "    logic rst1, rst23, fwin, swin, pwin, bitvalid, clk_en, chop, dvalid;",
        "    logic signed [13:0] dout;",
        "    control dut (.*);",
        "    initial begin",
        f"        #{PERIOD / 2 + 0.05:.3f};",
        f"        forever begin clk = 1'b1; #{PERIOD / 2:.4f}; clk = 1'b0; #{PERIOD / 2:.4f}; end",
        "    end",
    ]
    for name in ("pd", "start", "y"):
        lines.append("    initial begin")
        for time, value in bits[name][1:]:
            lines.append(f"        #({time:.3f} - $realtime) {name} = 1'b{value};")
        lines.append("    end")
    lines.append("    initial begin")
    for index, time in enumerate(sample_times(clocks)):
        lines.append(f"        #({time:.3f} - $realtime) $display(\"sample {index} %b\", "
                     f"{{{', '.join(OUTPUTS)}}});")
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def stimulus():
    return build_events()


@pytest.fixture(scope="module")
def icarus_samples(stimulus, tmp_path_factory):
    helpers.need("iverilog", "vvp")
    events, clocks = stimulus
    work = tmp_path_factory.mktemp("icarus")
    bench = work / "control_stimulus.sv"
    bench.write_text(icarus_bench(events, clocks))
    image = work / "control_stimulus.vvp"
    print("compiling the RTL with the stimulus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "control_stimulus", "-o", str(image),
                    str(bench)] + [str(path) for path in RTL], check=True, timeout=300)
    print(f"running {clocks} clocks in Icarus", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    samples = dict(re.findall(r"^sample (\d+) ([01xz]+)$", result.stdout, re.MULTILINE))
    assert len(samples) == clocks, f"Icarus printed {len(samples)} of {clocks} samples"
    return [samples[str(index)] for index in range(clocks)]


@pytest.fixture(scope="module")
def spice_samples(stimulus, tmp_path_factory):
    helpers.need("ngspice")
    events, clocks = stimulus
    work = tmp_path_factory.mktemp("ngspice")
    deck, end = spice_deck(events, clocks)
    (work / "control.sp").write_text(deck)
    print(f"running {clocks} clocks of both netlists in ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", "control.sp"], cwd=work, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    errors = [line for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    assert not errors, "ngspice printed errors:\n" + "\n".join(errors[:10])
    time, waves = helpers.read_waveform(work / "outputs.txt", SPICE_OUTPUTS, end)
    return helpers.digital_samples(time, waves, SPICE_OUTPUTS, sample_times(clocks))


def test_two_frames_give_codes(icarus_samples):
    strobes = [index for index, bits in enumerate(icarus_samples) if bits[0] == "1"]
    codes = {icarus_samples[index][2:] for index in strobes}
    print(f"DVALID in clocks {strobes}", flush=True)
    assert len(strobes) == 2 and len(codes) == 2, "expected two frames with unequal codes"


def test_netlists_equal_rtl(icarus_samples, spice_samples):
    assert len(spice_samples) == len(icarus_samples)
    mismatches = [f"clock {index}: {OUTPUTS[position]} is {spice[position]} in ngspice and"
                  f" {icarus[position]} in Icarus"
                  for index, (spice, icarus) in enumerate(zip(spice_samples, icarus_samples))
                  for position in range(len(OUTPUTS)) if spice[position] != icarus[position]]
    print(f"compared {len(icarus_samples)} samples of {len(OUTPUTS)} outputs", flush=True)
    assert not mismatches, f"{len(mismatches)} mismatches:\n" + "\n".join(mismatches[:10])
