"""Sequencer netlist against its RTL."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "reset_synchroniser.sv", ROOT / "rtl" / "sequencer.sv"]
NETLIST = ROOT / "benches" / "include" / "sequencer.spice"
GENERATOR = ROOT / "scripts" / "logic_netlist.py"

PERIOD = 20.0
VDDD = 1.2
OUTPUTS = ["rst1", "rst23", "fwin", "swin", "pwin", "bitvalid", "clk_en", "chop"]
SPICE_OUTPUTS = ["RST1", "RST23", "FWIN", "SWIN", "PWIN", "BITVALID", "CLKEN", "CHOP"]
FRAME_CLOCKS = 2 + 1 + 40 + 40 + 148 + 1


class WaveformError(Exception):
    pass


def need(*tools):
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")


class Stimulus:
    """Input changes, each in the middle of the high phase of a clock."""

    def __init__(self):
        self.clock = 0
        self.events = []
        self.cases = []

    def set(self, signal, value):
        self.events.append((self.clock, signal, value))

    def wait(self, clocks):
        self.clock += clocks

    def case(self, name):
        self.cases.append((self.clock, name))

    def pulse_start(self):
        self.set("start", 1)
        self.wait(1)
        self.set("start", 0)


def build_stimulus():
    stimulus = Stimulus()

    # Leave power-down
    stimulus.case("power-down release")
    stimulus.wait(3)
    stimulus.set("pd", 0)
    stimulus.wait(3)

    # Run one frame at each gap
    for gap in (8, 0, 63):
        stimulus.case(f"frame at GAP = {gap}")
        stimulus.set("gap", gap)
        stimulus.wait(1)
        stimulus.pulse_start()
        stimulus.wait(FRAME_CLOCKS + gap + 4)

    # Start again during a frame
    stimulus.case("START in the S window, then held across the end of the frame")
    stimulus.set("gap", 8)
    stimulus.wait(1)
    stimulus.pulse_start()
    stimulus.wait(60)
    stimulus.pulse_start()
    stimulus.wait(140)
    stimulus.set("start", 1)
    stimulus.wait(45)
    stimulus.set("start", 0)

    # Power down during the next frame
    stimulus.case("PD in the F window of the following frame")
    stimulus.wait(20)
    stimulus.set("pd", 1)
    stimulus.wait(3)
    stimulus.set("pd", 0)
    stimulus.wait(5)
    stimulus.case("frame after power-down")
    stimulus.pulse_start()
    stimulus.wait(FRAME_CLOCKS + 8 + 4)
    return stimulus


def rising_edge(clock):
    return clock * PERIOD + PERIOD / 2 + 0.05


def event_time(clock):
    return clock * PERIOD + PERIOD * 0.75


def sample_times(clocks):
    """Two samples a clock, each an eighth of a period before an edge."""
    times = []
    for clock in range(clocks):
        times.append(clock * PERIOD + PERIOD / 2 - PERIOD / 8)
        times.append(clock * PERIOD + PERIOD - PERIOD / 8)
    return times


def levels(stimulus):
    """Per-bit input waveforms as lists of (time, level)."""
    bits = {"pd": [(0.0, 0), (0.1, 1)], "start": [(0.0, 0)]}
    for index in range(6):
        bits[f"gap{index}"] = [(0.0, (8 >> index) & 1)]
    for clock, signal, value in stimulus.events:
        time = event_time(clock)
        if signal == "gap":
            for index in range(6):
                bits[f"gap{index}"].append((time, (value >> index) & 1))
        else:
            bits[signal].append((time, value))
    return bits


def pwl(changes):
    points = [f"0 {changes[0][1] * VDDD:g}"]
    level = changes[0][1]
    for time, value in changes[1:]:
        if value == level:
            continue
        points.append(f"{time - 0.05:.3f}n {level * VDDD:g} {time + 0.05:.3f}n {value * VDDD:g}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def spice_deck(stimulus, end):
    bits = levels(stimulus)
    lines = [
        "Sequencer netlist alone",
        f".param vddd = {VDDD}",
        f".include {NETLIST}",
        f"vclk CLK 0 pulse(0 {VDDD} {PERIOD / 2}n 0.1n 0.1n {PERIOD / 2 - 0.1}n {PERIOD}n)",
        f"vpd PD 0 {pwl(bits['pd'])}",
        f"vstart START 0 {pwl(bits['start'])}",
    ]
    for index in range(6):
        lines.append(f"vgap{index} GAP{index} 0 {pwl(bits[f'gap{index}'])}")
    vectors = " ".join(f"v({name})" for name in SPICE_OUTPUTS)
    lines += [
        ".control",
        f"save {vectors}",
        f"tran 0.1n {end:.3f}n 0 {PERIOD / 4}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata outputs.txt {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def icarus_bench(stimulus, times):
    bits = levels(stimulus)
    lines = [
        "`timescale 1ns / 1ps",
        "module sequencer_stimulus;",
        "    logic clk = 1'b0;",
        "    logic pd = 1'b0;",
        "    logic start = 1'b0;",
        "    logic [5:0] gap = 6'd8;",
        "    logic " + ", ".join(OUTPUTS + ["clear"]) + ";",
        "    sequencer dut (.*);",
        "    initial begin",
        f"        #{rising_edge(0):.3f};",
        f"        forever begin clk = 1'b1; #{PERIOD / 2:.3f}; clk = 1'b0; #{PERIOD / 2:.3f}; end",
        "    end",
    ]
    for name in ("pd", "start"):
        lines.append("    initial begin")
        for time, value in bits[name][1:]:
            lines.append(f"        #({time:.3f} - $realtime) {name} = 1'b{value};")
        lines.append("    end")
    lines.append("    initial begin")
    for clock, signal, value in stimulus.events:
        if signal == "gap":
            lines.append(f"        #({event_time(clock):.3f} - $realtime) gap = 6'd{value};")
    lines.append("    end")
    lines.append("    initial begin")
    for index, time in enumerate(times):
        lines.append(f"        #({time:.3f} - $realtime) $display(\"sample {index} %b\", "
                     f"{{{', '.join(OUTPUTS)}}});")
    lines += ["        $finish;", "    end", "endmodule"]
    return "\n".join(lines) + "\n"


def read_waveform(path, names, end):
    """Read wrdata columns, failing on a missing, short or unreadable file."""
    if not path.exists():
        raise WaveformError(f"{path.name} was not written")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise WaveformError(f"{path.name} holds {len(rows)} lines")
    header = rows[0].split()
    columns = {}
    for name in ["time"] + [f"v({name.lower()})" for name in names]:
        if name not in [column.lower() for column in header]:
            raise WaveformError(f"{path.name} has no column {name}")
        columns[name] = [column.lower() for column in header].index(name)
    data = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path.name} line {number} is not numeric: {row[:60]!r}")
        if len(values) != len(header):
            raise WaveformError(f"{path.name} line {number} has {len(values)} fields")
        data.append(values)
    data = np.array(data)
    time = data[:, columns["time"]]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path.name} goes back in time")
    if time[-1] < end * 1e-9 * (1 - 1e-6):
        raise WaveformError(f"{path.name} stops at {time[-1] * 1e9:.1f} ns of {end:.1f} ns")
    return time, {name: data[:, columns[f"v({name.lower()})"]] for name in names}


def digital_samples(time, waves, names, times):
    """Turn analog levels into bit strings, failing on a level between the rails."""
    samples = []
    instants = np.array(times) * 1e-9
    values = {name: np.interp(instants, time, waves[name]) for name in names}
    for index in range(len(times)):
        bits = ""
        for name in names:
            level = values[name][index]
            if level > 0.9 * VDDD:
                bits += "1"
            elif level < 0.1 * VDDD:
                bits += "0"
            else:
                raise WaveformError(f"{name} at {times[index]:.1f} ns reads {level:.3f} V")
        samples.append(bits)
    return samples


@pytest.fixture(scope="module")
def stimulus():
    return build_stimulus()


@pytest.fixture(scope="module")
def times(stimulus):
    return sample_times(stimulus.clock)


@pytest.fixture(scope="module")
def icarus_samples(stimulus, times, tmp_path_factory):
    need("iverilog", "vvp")
    work = tmp_path_factory.mktemp("icarus")
    bench = work / "sequencer_stimulus.sv"
    bench.write_text(icarus_bench(stimulus, times))
    image = work / "sequencer_stimulus.vvp"
    print("compiling the RTL with the stimulus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_stimulus", "-o", str(image),
                    str(bench)] + [str(path) for path in RTL], check=True, timeout=300)
    print(f"running {stimulus.clock} clocks in Icarus", flush=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    samples = dict(re.findall(r"^sample (\d+) ([01xz]+)$", result.stdout, re.MULTILINE))
    assert len(samples) == len(times), f"Icarus printed {len(samples)} of {len(times)} samples"
    return [samples[str(index)] for index in range(len(times))]


@pytest.fixture(scope="module")
def spice_samples(stimulus, times, tmp_path_factory):
    need("ngspice")
    assert NETLIST.exists(), f"{NETLIST} is missing"
    work = tmp_path_factory.mktemp("ngspice")
    end = stimulus.clock * PERIOD
    (work / "sequencer.sp").write_text(spice_deck(stimulus, end))
    print(f"running {stimulus.clock} clocks of the netlist in ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", "sequencer.sp"], cwd=work, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    errors = [line for line in log.splitlines() if re.search(r"error", line, re.IGNORECASE)]
    assert not errors, "ngspice printed errors:\n" + "\n".join(errors[:10])
    time, waves = read_waveform(work / "outputs.txt", SPICE_OUTPUTS, end)
    print(f"read {len(time)} time points", flush=True)
    return digital_samples(time, waves, SPICE_OUTPUTS, times)


def describe(stimulus, index):
    clock = index // 2
    name = "start"
    for start, case in stimulus.cases:
        if start <= clock:
            name = case
    edge = "rising" if index % 2 == 0 else "falling"
    return f"clock {clock}, before the {edge} edge, in the case '{name}'"


def test_netlist_is_generated_from_the_rtl(tmp_path):
    need("yosys")
    fresh = tmp_path / "sequencer.spice"
    print("regenerating the netlist", flush=True)
    subprocess.run([sys.executable, str(GENERATOR), str(fresh)], check=True, timeout=600)
    assert NETLIST.read_text() == fresh.read_text(), (
        "benches/include/sequencer.spice differs from the RTL: run make sequencer-netlist")


def test_icarus_outputs_are_known(icarus_samples):
    unknown = [index for index, bits in enumerate(icarus_samples) if re.search("[xz]", bits)]
    assert not unknown, f"{len(unknown)} samples with unknown outputs, the first at {unknown[0]}"


def test_every_output_moves(icarus_samples):
    for position, name in enumerate(OUTPUTS):
        seen = {bits[position] for bits in icarus_samples}
        assert seen == {"0", "1"}, f"{name} never moves, so the comparison would prove nothing"


def test_netlist_equals_rtl(stimulus, icarus_samples, spice_samples):
    assert len(spice_samples) == len(icarus_samples)
    mismatches = []
    for index, (spice, icarus) in enumerate(zip(spice_samples, icarus_samples)):
        for position, name in enumerate(OUTPUTS):
            if spice[position] != icarus[position]:
                mismatches.append(f"{name} is {spice[position]} in ngspice and {icarus[position]}"
                                  f" in Icarus at {describe(stimulus, index)}")
    print(f"compared {len(icarus_samples)} samples of {len(OUTPUTS)} outputs", flush=True)
    assert not mismatches, f"{len(mismatches)} mismatches:\n" + "\n".join(mismatches[:10])


def test_reader_fails_on_a_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="not written"):
        read_waveform(tmp_path / "outputs.txt", ["CHOP"], 10.0)


def test_reader_fails_on_a_short_run(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("time v(chop)\n0 0\n2e-9 0\n4e-9 1.2\n")
    with pytest.raises(WaveformError, match="stops at"):
        read_waveform(path, ["CHOP"], 10.0)


def test_reader_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("time v(chop)\n0 0\n5e-9 0\n1e-8 1.2x\n")
    with pytest.raises(WaveformError, match="not numeric"):
        read_waveform(path, ["CHOP"], 10.0)


def test_reader_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "outputs.txt"
    path.write_text("time v(rst1)\n0 0\n5e-9 0\n1e-8 1.2\n")
    with pytest.raises(WaveformError, match="no column"):
        read_waveform(path, ["CHOP"], 10.0)


def test_sampling_fails_between_the_rails():
    time = np.array([0.0, 1e-8])
    with pytest.raises(WaveformError, match="reads"):
        digital_samples(time, {"CHOP": np.array([0.6, 0.6])}, ["CHOP"], [5.0])
