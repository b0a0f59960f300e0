#!/usr/bin/env python3
"""Logic bench in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/reset_synchroniser.sv", "rtl/sequencer.sv", "rtl/decimator.sv", "rtl/control.sv"]
MODEL = "model/loop_model.sv"
BENCHES = {
    "logic_tb": ("logic/logic_tb.sv", ("failures", "checks", "frames")),
    "reset_tb": ("logic/reset_tb.sv", ("unknown_outputs", "points")),
}
RUN_TIMEOUT = 600
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")

# XSPICE netlists of the logic, as the transistor benches include them
NETLISTS = ["benches/include/sequencer.spice", "benches/include/decimator.spice"]
GATE_TYPES = {"d_and", "d_nand", "d_or", "d_nor", "d_xor", "d_xnor"}
SINGLE_TYPES = {"d_inverter", "d_buffer"}
TIE_TYPES = {"d_pullup", "d_pulldown"}
FLOP_PINS = ("data", "clock", "set", "reset", "out", "out_inverted")


class BenchError(RuntimeError):
    pass


class Flop:
    def __init__(self, name, where, nodes):
        self.name = name
        self.where = where
        for pin, node in zip(FLOP_PINS, nodes):
            setattr(self, pin, node)

    def clears(self):
        return [node for node in (self.set, self.reset) if node != "NULL"]


def parse_figures(text, names, source="simulation"):
    """Return the figures printed as 'name = N', each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{source}: {name} is printed more than once")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{source}: cannot read a count from '{line.strip()}'")
        found[name] = int(value)

    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: ended without its summary ({', '.join(missing)} missing)")
    return found


def netlist_lines(text, source):
    """Return (line number, text) of each statement, with continuations joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BenchError(f"{source} line {number}: continuation without a statement")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:]}")
        else:
            lines.append((number, stripped))
    return lines


def connection_groups(fields, where):
    """Split instance fields into single nodes and bracketed vectors."""
    groups = []
    vector = None
    for field in fields:
        if field == "[":
            if vector is not None:
                raise BenchError(f"{where}: nested bracket")
            vector = []
        elif field == "]":
            if vector is None:
                raise BenchError(f"{where}: bracket closed without being opened")
            groups.append(vector)
            vector = None
        elif vector is not None:
            vector.append(field)
        else:
            groups.append(field)
    if vector is not None:
        raise BenchError(f"{where}: bracket left open")
    return groups


def read_netlists(netlists):
    """Read (source, text) pairs into PD bridge nodes, tie nodes, flops and pin loads."""
    models = {}
    instances = []
    for source, text in netlists:
        for number, line in netlist_lines(text, source):
            where = f"{source} line {number}"
            fields = line.replace("[", " [ ").replace("]", " ] ").split()
            head = fields[0].lower()
            if head == ".model":
                match = re.match(r"([a-z_]+)\(", fields[2].lower()) if len(fields) > 2 else None
                if not match:
                    raise BenchError(f"{where}: unreadable model '{line[:60]}'")
                models[fields[1]] = match.group(1)
            elif head.startswith("a") and len(fields) > 2:
                instances.append((where, fields[0], connection_groups(fields[1:-1], where), fields[-1]))
            else:
                raise BenchError(f"{where}: unexpected line '{line[:60]}'")

    raw_pd, ties, flops, loads, names = set(), set(), [], [], set()
    for where, name, groups, model in instances:
        if name in names:
            raise BenchError(f"{where}: instance {name} is defined twice")
        names.add(name)
        kind = models.get(model)
        vectors = [group for group in groups if isinstance(group, list)]
        nodes = [group for group in groups if isinstance(group, str)]
        if kind in ("adc_bridge", "dac_bridge"):
            if len(vectors) != 2 or nodes or len(vectors[0]) != len(vectors[1]) or not vectors[0]:
                raise BenchError(f"{where}: bridge {name} needs two vectors of equal length")
            if kind == "adc_bridge":
                raw_pd |= {digital for analog, digital in zip(*vectors) if analog.upper() == "PD"}
            else:
                loads += [(name, "input", node) for node in vectors[0]]
        elif kind == "d_dff":
            if len(nodes) != len(FLOP_PINS) or vectors:
                raise BenchError(f"{where}: flop {name} has {len(groups)} connections,"
                                 f" expected {len(FLOP_PINS)}")
            flop = Flop(name, where, nodes)
            flops.append(flop)
            loads += [(name, pin, getattr(flop, pin)) for pin in ("data", "clock", "set", "reset")]
        elif kind in GATE_TYPES:
            if len(groups) != 2 or not isinstance(groups[0], list) or len(groups[0]) < 2 \
                    or not isinstance(groups[1], str):
                raise BenchError(f"{where}: gate {name} needs an input vector and one output")
            loads += [(name, "input", node) for node in groups[0]]
        elif kind in SINGLE_TYPES:
            if len(nodes) != 2 or vectors:
                raise BenchError(f"{where}: gate {name} needs one input and one output")
            loads.append((name, "input", nodes[0]))
        elif kind in TIE_TYPES:
            if len(nodes) != 1 or vectors:
                raise BenchError(f"{where}: tie {name} needs one output")
            ties.add(nodes[0])
        else:
            raise BenchError(f"{where}: {name} uses model {model} ({kind or 'not defined'}),"
                             " which the check cannot read")
    if not raw_pd:
        raise BenchError("no input bridge of the netlists reads PD")
    if not flops:
        raise BenchError("the netlists hold no flip-flops")
    return raw_pd, ties, flops, loads


def check_clears(netlists):
    """Count the flops cleared other than from the PD synchroniser, and other loads of raw PD."""
    raw_pd, ties, flops, loads = read_netlists(netlists)

    # Find the synchroniser, two flops on raw PD whose first samples a constant
    on_pd = [flop for flop in flops if set(flop.clears()) & raw_pd]
    chains = [(first, second) for first in on_pd for second in on_pd
              if second is not first and second.data == first.out and first.data in ties]
    clear = None
    synchroniser = set()
    if chains:
        # Take the chain that clears the most flops when PD has more than one
        first, second = max(chains, key=lambda chain: sum(chain[1].out in flop.clears() for flop in flops))
        clear = second.out
        synchroniser = {first.name, second.name}

    unsynchronised = []
    for flop in flops:
        if flop.name in synchroniser:
            continue
        if not flop.clears() or any(node != clear for node in flop.clears()):
            unsynchronised.append(f"{flop.name} ({flop.where}) is cleared from"
                                  f" {' and '.join(flop.clears()) or 'nothing'}, not from {clear}")
    raw_loads = [f"{name} reads raw PD ({node}) at its {pin}" for name, pin, node in loads
                 if node in raw_pd and not (name in synchroniser and pin in ("set", "reset"))]
    synchronised = len(flops) - len(synchroniser) - len(unsynchronised)
    return {
        "clear": clear,
        "synchroniser": sorted(synchroniser),
        "flops": len(flops),
        "synchronised_clears": synchronised,
        "unsynchronised_clears": len(unsynchronised),
        "raw_pd_loads": len(raw_loads),
        "messages": unsynchronised + raw_loads,
    }


def read_netlist_files(paths):
    netlists = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
        netlists.append((str(path), path.read_text(errors="replace")))
    return netlists


def output_folder():
    value = os.environ.get("SIGNOFF_DIR")
    folder = Path(value) if value else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def compile_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    if image.exists():
        image.unlink()
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [str(path) for path in sources]
    print(f"compiling {top}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}", flush=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed on {top} with exit code {result.returncode}")
    return image


def run_bench(folder, top, image, plusargs):
    print(f"running {top}", flush=True)
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + plusargs, cwd=folder,
                                capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{top} did not finish within {RUN_TIMEOUT} s") from error
    text = result.stdout + result.stderr
    (folder / f"{top}.log").write_text(text)

    # Echo the progress, but leave the figures to the summary below
    for line in text.splitlines():
        if not FIGURE_LINE.match(line.strip()):
            print(f"  {line}", flush=True)
    if result.returncode != 0:
        log = folder / f"{top}.log"
        raise BenchError(f"{top} exited with code {result.returncode} (see {log})")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the logic testbench and the reset test in Icarus.")
    parser.add_argument("--model", default=str(ROOT / MODEL),
                        help="loop model source (default: %(default)s)")
    parser.add_argument("--seed", type=int, help="seed of the random frames")
    parser.add_argument("--netlist", action="append",
                        help="XSPICE netlist for the clear check, repeated for each file"
                             f" (default: {' '.join(NETLISTS)})")
    parser.add_argument("plusargs", nargs="*", metavar="+NAME=VALUE",
                        help="plusargs for both simulations, such as +comparator_offset_v=0.01")
    arguments = parser.parse_args(argv)
    began = time.monotonic()

    # Check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the PATH")
    for plusarg in arguments.plusargs:
        if not plusarg.startswith("+"):
            raise BenchError(f"'{plusarg}' is not a plusarg")
    design = [ROOT / path for path in DESIGN] + [Path(arguments.model).resolve()]
    for path in design + [ROOT / source for source, _ in BENCHES.values()]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")

    folder = output_folder()
    print(f"logic bench in {folder}", flush=True)

    # Check that every flop is cleared through the PD synchroniser
    netlist_paths = arguments.netlist or [ROOT / path for path in NETLISTS]
    print(f"checking the clears in {', '.join(str(path) for path in netlist_paths)}", flush=True)
    structure = check_clears(read_netlist_files(netlist_paths))
    if structure["clear"] is None:
        print("  FAIL: no two-flip-flop synchroniser on PD", flush=True)
    else:
        print(f"  synchroniser {' and '.join(structure['synchroniser'])} drives {structure['clear']},"
              f" which clears {structure['synchronised_clears']} of {structure['flops']} flops",
              flush=True)
    for message in structure["messages"]:
        print(f"  FAIL: {message}", flush=True)

    plusargs = list(arguments.plusargs)
    if arguments.seed is not None:
        plusargs.append(f"+seed={arguments.seed}")

    # Compile and run each top
    figures = {}
    for top, (source, names) in BENCHES.items():
        image = compile_bench(folder, top, design + [ROOT / source])
        text = run_bench(folder, top, image, plusargs)
        figures.update(parse_figures(text, names, top))

    # A bench that checked nothing has not passed
    for name in ("checks", "frames", "points"):
        if figures[name] == 0:
            raise BenchError(f"the bench reports {name} of 0, so it checked nothing")

    # Count each flop of the netlists as a check and each clear fault as a failure
    figures["checks"] += structure["flops"]
    figures["failures"] += structure["unsynchronised_clears"] + structure["raw_pd_loads"]

    print(f"logic bench took {time.monotonic() - began:.1f} s", flush=True)
    for name in ("failures", "unknown_outputs", "checks", "frames"):
        print(f"{name} = {figures[name]}", flush=True)
    for name in ("unsynchronised_clears", "raw_pd_loads"):
        print(f"{name} = {structure[name]}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
