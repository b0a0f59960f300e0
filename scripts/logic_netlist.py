"""Logic netlist generator."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class Design:
    """One RTL top and the slice nodes on its ports."""

    def __init__(self, name, sources, inputs, outputs, prefix, title, make_target, first_edge,
                 shared=None, shared_note=()):
        self.name = name
        self.sources = sources
        self.inputs = inputs
        self.outputs = outputs
        self.prefix = prefix
        self.title = title
        self.make_target = make_target
        self.first_edge = first_edge
        self.shared = shared or {}
        self.shared_note = list(shared_note)


# Digital node of the synchronised power-down
# The decimator reads it straight from the sequencer's netlist, so PD passes one synchroniser.
CLEAR_NODE = "seq_clear"

# Ports of the slice, in the order of the bridges
SEQUENCER = Design(
    "sequencer", ["rtl/reset_synchroniser.sv", "rtl/sequencer.sv"],
    [("gap", 5), ("gap", 4), ("gap", 3), ("gap", 2), ("gap", 1), ("gap", 0), ("start", 0), ("pd", 0), ("clk", 0)],
    [("rst1", "RST1"), ("rst23", "RST23"), ("fwin", "FWIN"), ("swin", "SWIN"),
     ("pwin", "PWIN"), ("bitvalid", "BITVALID"), ("clk_en", "CLKEN"), ("chop", "CHOP")],
    "seq", "Sequencer", "sequencer-netlist", 300,
    {"clear": CLEAR_NODE},
    [f"* {CLEAR_NODE} is the synchronised power-down, which decimator.spice reads as well."])

# The decimator's outputs change once a frame, so their bridges start after the sequencer's.
DECIMATOR = Design(
    "decimator", ["rtl/decimator.sv"],
    [("rst1", 0), ("bitvalid", 0), ("y", 0), ("clk", 0)],
    [(("dout", bit), f"DOUT{bit}") for bit in range(14)] + [("dvalid", "DVALID")],
    "dec", "Decimator", "decimator-netlist", 500,
    {"clear": CLEAR_NODE},
    [f"* Its flops are cleared from {CLEAR_NODE}, the synchronised power-down of sequencer.spice,",
     "* so include sequencer.spice in the same deck."])

DESIGNS = {design.name: design for design in (SEQUENCER, DECIMATOR)}
TOP = SEQUENCER.name

GATES = {
    "$_AND_": ("and", ["A", "B"]),
    "$_NAND_": ("nand", ["A", "B"]),
    "$_OR_": ("or", ["A", "B"]),
    "$_NOR_": ("nor", ["A", "B"]),
    "$_XOR_": ("xor", ["A", "B"]),
    "$_XNOR_": ("xnor", ["A", "B"]),
    "$_NOT_": ("inv", ["A"]),
    "$_BUF_": ("buf", ["A"]),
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
.model {p}_adc adc_bridge(in_low={{vddd/2}} in_high={{vddd/2}} rise_delay=10p fall_delay=10p)
.model {p}_and d_and(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_nand d_nand(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_or d_or(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_nor d_nor(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_xor d_xor(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_xnor d_xnor(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_inv d_inverter(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_buf d_buffer(rise_delay=100p fall_delay=100p input_load=0)
.model {p}_dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p
+ fall_delay=100p ic=0 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model {p}_high d_pullup(load=0)
.model {p}_low d_pulldown(load=0)
"""

# Keep every flop apart so that dfflegalize splits enables and synchronous resets into gates,
# and map the gates onto the two-input primitives of XSPICE.
YOSYS_SCRIPT = """\
read_slang {sources} --top {top}
synth -flatten -top {top}
dfflegalize -cell $_DFF_P_ 01 -cell $_DFF_N_ 01 -cell $_DFF_PP0_ 01 -cell $_DFF_PP1_ 01 -cell $_DFF_NP0_ 01 -cell $_DFF_NP1_ 01
abc -g AND,NAND,OR,NOR,XOR,XNOR
opt_clean -purge
write_json {json}
"""


class NetlistError(Exception):
    pass


def synthesise(sources, work, top=TOP):
    """Run Yosys on the RTL and return the top module of its JSON."""
    if isinstance(sources, str):
        sources = [sources]
    json_path = os.path.join(work, f"{top}.json")
    script_path = os.path.join(work, f"{top}.ys")
    with open(script_path, "w") as stream:
        stream.write(YOSYS_SCRIPT.format(sources=" ".join(sources), top=top, json=json_path))
    environment = dict(os.environ, TMPDIR="/tmp")
    log_path = os.path.join(work, "yosys.log")
    result = subprocess.run(["yosys", "-q", "-l", log_path, "-s", script_path],
                            capture_output=True, text=True, env=environment, timeout=600)
    if result.returncode != 0:
        raise NetlistError(f"yosys failed with exit code {result.returncode}\n{result.stderr}")
    with open(json_path) as stream:
        design = json.load(stream)
    if top not in design.get("modules", {}):
        raise NetlistError(f"yosys wrote no module {top}")
    return design["modules"][top]


def port_bit(module, port, index):
    bits = module["ports"][port]["bits"]
    if index >= len(bits):
        raise NetlistError(f"port {port} has {len(bits)} bits, expected at least {index + 1}")
    return bits[index]


def output_port(entry):
    """Port name and bit of an output table entry."""
    return entry if isinstance(entry, tuple) else (entry, None)


def net_names(module, design=SEQUENCER):
    """Name every bit, ports first, then public wires, then by number."""
    prefix = design.prefix
    names = {}
    for port, node in design.shared.items():
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"shared port {port} has {len(bits)} bits, expected 1")
        names[bits[0]] = node
    for port, _ in design.inputs:
        wide = len(module["ports"][port]["bits"]) > 1
        for index, bit in enumerate(module["ports"][port]["bits"]):
            names.setdefault(bit, f"{prefix}_{port}{index}" if wide else f"{prefix}_{port}")
    for entry, _ in design.outputs:
        port, index = output_port(entry)
        bits = module["ports"][port]["bits"]
        if index is None:
            if len(bits) != 1:
                raise NetlistError(f"output {port} has {len(bits)} bits, expected 1")
            names.setdefault(bits[0], f"{prefix}_{port}")
        else:
            names.setdefault(port_bit(module, port, index), f"{prefix}_{port}{index}")
    for wire, entry in sorted(module["netnames"].items()):
        if entry.get("hide_name"):
            continue
        label = re.sub(r"[^a-z0-9]+", "_", wire.lower()).strip("_")
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int):
                suffix = f"_{index}" if len(entry["bits"]) > 1 else ""
                names.setdefault(bit, f"{prefix}_{label}{suffix}")
    return names


def check_ports(module, design=SEQUENCER):
    expected = {port for port, _ in design.inputs} | {output_port(entry)[0] for entry, _ in design.outputs}
    expected |= set(design.shared)
    found = set(module["ports"])
    if found != expected:
        raise NetlistError(f"ports {sorted(found)} differ from {sorted(expected)}")
    if design is SEQUENCER and len(module["ports"]["gap"]["bits"]) != 6:
        raise NetlistError("gap is not six bits wide")
    for port, index in design.inputs:
        port_bit(module, port, index)


def netlist(module, design=SEQUENCER):
    """Return the XSPICE text of the synthesised module."""
    check_ports(module, design)
    prefix = design.prefix
    names = net_names(module, design)
    used_constants = set()

    def node(bit):
        if bit in ("0", "1"):
            used_constants.add(bit)
            return f"{prefix}_one" if bit == "1" else f"{prefix}_zero"
        if bit not in names:
            if not isinstance(bit, int):
                raise NetlistError(f"unknown or undriven bit {bit!r}")
            names[bit] = f"{prefix}_n{bit}"
        return names[bit]

    gates = []
    flops = []
    inverted_clocks = {}
    for cell_name, cell in module["cells"].items():
        kind = cell["type"]
        pins = {pin: bits[0] for pin, bits in cell["connections"].items()}
        if kind in GATES:
            model, inputs = GATES[kind]
            gates.append((f"{prefix}_{model}", [node(pins[pin]) for pin in inputs], node(pins["Y"])))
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
        raise NetlistError(f"the synthesised {design.name} has no flops or no gates")
    inputs = [names[port_bit(module, port, index)] for port, index in design.inputs]
    outputs = []
    for entry, _ in design.outputs:
        port, index = output_port(entry)
        outputs.append(node(port_bit(module, port, 0 if index is None else index)))
    pins_in = [f"{port.upper()}{index}" if len(module["ports"][port]["bits"]) > 1 else port.upper()
               for port, index in design.inputs]

    lines = [
        f"* {design.title} in XSPICE primitives",
        f"* Generated by scripts/logic_netlist.py from {' '.join(design.sources)} through Yosys."
        " Do not edit:",
        f"* run make {design.make_target} after a change of the RTL.",
        *design.shared_note,
        "",
        "* Sample the digital inputs",
        f"a{prefix}_in [{' '.join(pins_in)}]",
        f"+ [{' '.join(inputs)}] {prefix}_adc",
    ]
    if used_constants:
        lines += ["", "* Tie the constants"]
        if "1" in used_constants:
            lines.append(f"a{prefix}_one {prefix}_one {prefix}_high")
        if "0" in used_constants:
            lines.append(f"a{prefix}_zero {prefix}_zero {prefix}_low")
    if inverted_clocks:
        lines += ["", "* Invert the clock of the falling-edge flops"]
        for count, (clock, inverted) in enumerate(sorted(inverted_clocks.items()), 1):
            lines.append(f"a{prefix}_clock{count} {clock} {inverted} {prefix}_inv")
    lines += ["", "* Combine"]
    for count, (model, ins, out) in enumerate(gates, 1):
        if len(ins) == 1:
            lines.append(f"a{prefix}_gate{count} {ins[0]} {out} {model}")
        else:
            lines.append(f"a{prefix}_gate{count} [{' '.join(ins)}] {out} {model}")
    lines += ["", "* Register"]
    for count, (data, clock, set_pin, reset_pin, out) in enumerate(flops, 1):
        lines.append(f"a{prefix}_flop{count} {data} {clock} {set_pin} {reset_pin} {out} NULL {prefix}_dff")
    lines += [
        "",
        "* Drive the mode levels" if design is SEQUENCER else "* Drive the outputs",
        "* Each level has a bridge of its own with an edge 20 ps longer than the last. Levels that",
        "* shared one bridge ended their ramps on the same analog breakpoint, and frames stopped",
        "* there with timestep too small.",
    ]
    for count, (out, (_, pin)) in enumerate(zip(outputs, design.outputs)):
        lines.append(f"a{prefix}_out{count} [{out}] [{pin}] {prefix}_dac{count}")
    lines += ["", "* Models"]
    if design is SEQUENCER:
        lines += [
            "* A mode level crosses VDDD/2 about 0.36 ns after CLK does: 10 ps in the input bridge,",
            "* 200 ps from clock to flop output and half of its 0.3 to 0.44 ns output edge.",
        ]
    lines.append(MODELS.format(p=prefix).rstrip("\n"))
    for count in range(len(outputs)):
        edge = design.first_edge + 20 * count
        lines.append(f".model {prefix}_dac{count} dac_bridge(out_low=0 out_high={{vddd}} out_undef={{vddd/2}}"
                     f" t_rise={edge}p t_fall={edge}p)")
    return "\n".join(lines) + "\n", len(gates), len(flops)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="path of the XSPICE netlist to write")
    parser.add_argument("--design", choices=sorted(DESIGNS), default=SEQUENCER.name,
                        help="RTL top to synthesise")
    arguments = parser.parse_args(argv)
    design = DESIGNS[arguments.design]

    try:
        with tempfile.TemporaryDirectory(prefix=f"{design.name}_netlist_", dir="/tmp") as work:
            print(f"synthesising {' '.join(design.sources)} with yosys", flush=True)
            module = synthesise([os.path.join(ROOT, source) for source in design.sources], work, design.name)
            text, gate_count, flop_count = netlist(module, design)
    except (NetlistError, OSError, subprocess.SubprocessError, KeyError, ValueError) as error:
        print(f"logic_netlist: {error}", file=sys.stderr)
        return 1

    folder = os.path.dirname(os.path.abspath(arguments.output))
    os.makedirs(folder, exist_ok=True)
    with open(arguments.output, "w") as stream:
        stream.write(text)
    print(f"wrote {arguments.output}: {gate_count} gates, {flop_count} flops", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
