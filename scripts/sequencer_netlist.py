"""Sequencer netlist generator."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = "rtl/sequencer.sv"
TOP = "sequencer"

# Ports of the slice, in the order of the bridges
INPUTS = [("gap", 5), ("gap", 4), ("gap", 3), ("gap", 2), ("gap", 1), ("gap", 0),
          ("start", 0), ("pd", 0), ("clk", 0)]
OUTPUTS = [("rst1", "RST1"), ("rst23", "RST23"), ("fwin", "FWIN"), ("swin", "SWIN"),
           ("pwin", "PWIN"), ("bitvalid", "BITVALID"), ("clk_en", "CLKEN"), ("chop", "CHOP")]

GATES = {
    "$_AND_": ("seq_and", ["A", "B"]),
    "$_NAND_": ("seq_nand", ["A", "B"]),
    "$_OR_": ("seq_or", ["A", "B"]),
    "$_NOR_": ("seq_nor", ["A", "B"]),
    "$_XOR_": ("seq_xor", ["A", "B"]),
    "$_XNOR_": ("seq_xnor", ["A", "B"]),
    "$_NOT_": ("seq_inv", ["A"]),
    "$_BUF_": ("seq_buf", ["A"]),
}

# Flop types: clock edge, then the pin and level of an asynchronous set or reset
FLOPS = {
    "$_DFF_P_": ("pos", None),
    "$_DFF_N_": ("neg", None),
    "$_DFF_PP0_": ("pos", "reset"),
    "$_DFF_PP1_": ("pos", "set"),
    "$_DFF_NP0_": ("neg", "reset"),
    "$_DFF_NP1_": ("neg", "set"),
}

MODELS = """\
.model seq_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model seq_and d_and(rise_delay=100p fall_delay=100p input_load=0)
.model seq_nand d_nand(rise_delay=100p fall_delay=100p input_load=0)
.model seq_or d_or(rise_delay=100p fall_delay=100p input_load=0)
.model seq_nor d_nor(rise_delay=100p fall_delay=100p input_load=0)
.model seq_xor d_xor(rise_delay=100p fall_delay=100p input_load=0)
.model seq_xnor d_xnor(rise_delay=100p fall_delay=100p input_load=0)
.model seq_inv d_inverter(rise_delay=100p fall_delay=100p input_load=0)
.model seq_buf d_buffer(rise_delay=100p fall_delay=100p input_load=0)
.model seq_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p
+ fall_delay=100p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model seq_high d_pullup(load=0)
.model seq_low d_pulldown(load=0)
"""

# Keep every flop apart so that dfflegalize splits enables and synchronous resets into gates,
# and map the gates onto the two-input primitives of XSPICE.
YOSYS_SCRIPT = """\
read_slang {source} --top {top}
synth -flatten -top {top}
dfflegalize -cell $_DFF_P_ 01 -cell $_DFF_N_ 01 -cell $_DFF_PP0_ 01 -cell $_DFF_PP1_ 01 -cell $_DFF_NP0_ 01 -cell $_DFF_NP1_ 01
abc -g AND,NAND,OR,NOR,XOR,XNOR
opt_clean -purge
write_json {json}
"""


class NetlistError(Exception):
    pass


def synthesise(source, work):
    """Run Yosys on the RTL and return the top module of its JSON."""
    json_path = os.path.join(work, "sequencer.json")
    script_path = os.path.join(work, "sequencer.ys")
    with open(script_path, "w") as stream:
        stream.write(YOSYS_SCRIPT.format(source=source, top=TOP, json=json_path))
    environment = dict(os.environ, TMPDIR="/tmp")
    log_path = os.path.join(work, "yosys.log")
    result = subprocess.run(["yosys", "-q", "-l", log_path, "-s", script_path],
                            capture_output=True, text=True, env=environment, timeout=300)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed with exit code {result.returncode}\n{result.stderr}")
    with open(json_path) as stream:
        design = json.load(stream)
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"yosys wrote no module {TOP}")
    return design["modules"][TOP]


def net_names(module):
    """Name every bit, ports first, then public wires, then by number."""
    names = {}
    for port, _ in INPUTS:
        for index, bit in enumerate(module["ports"][port]["bits"]):
            names.setdefault(bit, f"seq_{port}{index}" if port == "gap" else f"seq_{port}")
    for port, _ in OUTPUTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"output {port} has {len(bits)} bits, expected 1")
        names.setdefault(bits[0], f"seq_{port}")
    for wire, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name"):
            continue
        label = re.sub(r"[^a-z0-9]+", "_", wire.lower()).strip("_")
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int):
                suffix = f"_{index}" if len(entry["bits"]) > 1 else ""
                names.setdefault(bit, f"seq_{label}{suffix}")
    return names


def check_ports(module):
    expected = {port for port, _ in INPUTS} | {port for port, _ in OUTPUTS}
    found = set(module["ports"])
    if found != expected:
        raise NetlistError(f"ports {sorted(found)} differ from {sorted(expected)}")
    if len(module["ports"]["gap"]["bits"]) != 6:
        raise NetlistError("gap is not six bits wide")


def netlist(module):
    """Return the XSPICE text of the synthesised module."""
    check_ports(module)
    names = net_names(module)
    used_constants = set()

    def node(bit):
        if bit in ("0", "1"):
            used_constants.add(bit)
            return "seq_one" if bit == "1" else "seq_zero"
        if bit not in names:
            if not isinstance(bit, int):
                raise NetlistError(f"unknown or undriven bit {bit!r}")
            names[bit] = f"seq_n{bit}"
        return names[bit]

    gates = []
    flops = []
    inverted_clocks = {}
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
        if kind in GATES:
            model, inputs = GATES[kind]
            gates.append((model, [node(pins[pin]) for pin in inputs], node(pins["Y"])))
        elif kind in FLOPS:
            edge, asynchronous = FLOPS[kind]
            clock = node(pins["C"])
            if edge == "neg":
                inverted_clocks.setdefault(clock, f"{clock}_inverted")
                clock = inverted_clocks[clock]
            set_pin = node(pins["R"]) if asynchronous == "set" else "NULL"
            reset_pin = node(pins["R"]) if asynchronous == "reset" else "NULL"
            flops.append((node(pins["D"]), clock, set_pin, reset_pin, node(pins["Q"])))
        else:
            raise NetlistError(f"cell {cell_name} has type {kind}, which has no XSPICE primitive")

    if not flops or not gates:
        raise NetlistError("the synthesised sequencer has no flops or no gates")
    inputs = [names[module["ports"][port]["bits"][index]] for port, index in INPUTS]
    outputs = [node(module["ports"][port]["bits"][0]) for port, _ in OUTPUTS]
    pins_in = [f"GAP{index}" if port == "gap" else port.upper() for port, index in INPUTS]

    lines = [
        "* Sequencer in XSPICE primitives",
        f"* Generated by scripts/sequencer_netlist.py from {SOURCE} through Yosys. Do not edit:",
        "* run make sequencer-netlist after a change of the RTL.",
        "",
        "* Sample the digital inputs",
        f"aseq_in [{' '.join(pins_in)}]",
        f"+ [{' '.join(inputs)}] seq_adc",
    ]
    if used_constants:
        lines += ["", "* Tie the constants"]
        if "1" in used_constants:
            lines.append("aseq_one seq_one seq_high")
        if "0" in used_constants:
            lines.append("aseq_zero seq_zero seq_low")
    if inverted_clocks:
        lines += ["", "* Invert the clock of the falling-edge flops"]
        for count, (clock, inverted) in enumerate(sorted(inverted_clocks.items()), 1):
            lines.append(f"aseq_clock{count} {clock} {inverted} seq_inv")
    lines += ["", "* Combine"]
    for count, (model, ins, out) in enumerate(gates, 1):
        if len(ins) == 1:
            lines.append(f"aseq_gate{count} {ins[0]} {out} {model}")
        else:
            lines.append(f"aseq_gate{count} [{' '.join(ins)}] {out} {model}")
    lines += ["", "* Register"]
    for count, (data, clock, set_pin, reset_pin, out) in enumerate(flops, 1):
        lines.append(f"aseq_flop{count} {data} {clock} {set_pin} {reset_pin} {out} NULL seq_dff")
    lines += [
        "",
        "* Drive the mode levels",
        "* Each level has a bridge of its own with an edge 20 ps longer than the last. Levels that",
        "* shared one bridge ended their ramps on the same analog breakpoint, and frames stopped",
        "* there with timestep too small.",
    ]
    for count, (out, (_, pin)) in enumerate(zip(outputs, OUTPUTS)):
        lines.append(f"aseq_out{count} [{out}] [{pin}] seq_dac{count}")
    lines += [
        "",
        "* Models",
        "* A mode level crosses VDDD/2 about 0.36 ns after CLK does: 10 ps in the input bridge,",
        "* 200 ps from clock to flop output and half of its 0.3 to 0.44 ns output edge.",
        MODELS.rstrip("\n"),
    ]
    for count in range(len(outputs)):
        edge = 300 + 20 * count
        lines.append(f".model seq_dac{count} dac_bridge(out_low=0 out_high={{vddd}} out_undef={{vddd/2}}"
                     f" t_rise={edge}p t_fall={edge}p)")
    return "\n".join(lines) + "\n", len(gates), len(flops)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="path of the XSPICE netlist to write")
    arguments = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="sequencer_netlist_", dir="/tmp") as work:
            print(f"synthesising {SOURCE} with yosys", flush=True)
            module = synthesise(os.path.join(ROOT, SOURCE), work)
            text, gate_count, flop_count = netlist(module)
    except (NetlistError, OSError, subprocess.SubprocessError, KeyError, ValueError) as error:
        print(f"sequencer_netlist: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(os.path.abspath(arguments.output))
    os.makedirs(folder, exist_ok=True)
    with open(arguments.output, "w") as stream:
        stream.write(text)
    print(f"wrote {arguments.output}: {gate_count} gates, {flop_count} flops", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
