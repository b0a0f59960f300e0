#!/usr/bin/env python3
"""Switch table of the slice."""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL_FILES = ["bias", "clockgen", "drivers", "ota1", "ota2", "cmfb", "integ1", "integ2", "integ3",
              "summer", "comparator", "slice"]
DECK = os.path.join(ROOT, "benches", "switch_ron.sp")
DOC = os.path.join(ROOT, "doc", "switches.rst")
RUN_DIR = os.path.join(ROOT, "build", "run", "switches_table")

PERIOD = 67.5676e-9
MEASURED_CLOCK = 3
LEVEL_STEP = 0.005
SOURCE_OHMS = 1e3
REFERENCE_OHMS = 20.0
RESET_CLOCKS = 2
HELD_CLOCKS = 83
FINGER = 5e-6

CORNERS = {
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss",
                "temp": -40, "vdd": 1.08, "label": "ss, 1.08 V, -40 C, res and cap wcs"},
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt",
           "temp": 27, "vdd": 1.2, "label": "tt, 1.2 V, 27 C"},
}

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAP_MODELS = ("cap_cmim", "cparasitic")
RESISTOR_MODELS = ("rppd", "rhigh", "rsil")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

# Levels of the slice inputs that reach the clock generator and drivers
# Every window is open and every reset is off, so each phase runs. Other inputs are held low.
HIGH_INPUTS = ["fwin", "swin", "pwin"]

# Candidate input gates, NMOS width in um at the cell's PMOS ratio, then other ratios at the
# cell's NMOS width
INPUT_CANDIDATES = [40, 80, 120, 160, 200, 240, 280]
INPUT_RATIOS = [1.0, 2.0, 2.5]


class TableError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise TableError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


def evaluate(text, scope):
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, dict(scope)))
        except Exception as error:
            raise TableError(f"cannot evaluate {text!r}: {error}") from error
    return number(text)


# Netlist reading

class Subckt:
    def __init__(self, name, ports, defaults):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.elements = []


class Leaf:
    def __init__(self, name, model, nodes, values):
        self.name = name
        self.model = model
        self.nodes = nodes
        self.values = values

    def size(self):
        return (self.model, self.values["w"], self.values["l"], int(round(self.values.get("ng", 1))))


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s\$.*$", "", line).strip()
        if line.startswith("+"):
            if not lines:
                raise TableError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_parameters(tokens):
    plain, values = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = value
        elif token.lower() != "params:":
            plain.append(token.lower())
    return plain, values


def read_netlists(texts):
    subckts = {}
    current = None
    for text in texts:
        for line in logical_lines(text):
            tokens = re.sub(r"\s*=\s*", "=", line).split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                plain, values = split_parameters(tokens[1:])
                current = Subckt(plain[0], plain[1:], values)
                subckts[current.name] = current
            elif keyword.startswith(".ends"):
                current = None
            elif keyword.startswith("."):
                continue
            elif current is not None:
                plain, values = split_parameters(tokens)
                if keyword[0] in "xm":
                    current.elements.append((plain[0], plain[1:-1], plain[-1], values))
                elif keyword[0] in "rc":
                    current.elements.append((plain[0], plain[1:3], "primitive", values))
                else:
                    raise TableError(f"{current.name}: unexpected element {line!r}")
    return subckts


class Netlist:
    """Leaf devices of the slice under hierarchical names."""

    def __init__(self, subckts, top="slice"):
        if top not in subckts:
            raise TableError(f"no subcircuit {top}")
        self.subckts = subckts
        self.leaves = {}
        self.instances = []
        self._expand(subckts[top], "", {}, {})
        self.by_node = {}
        for leaf in self.leaves.values():
            for node in leaf.nodes:
                self.by_node.setdefault(node, set()).add(leaf.name)

    def _expand(self, subckt, prefix, portmap, overrides):
        scope = {}
        for key, text in subckt.defaults.items():
            scope[key] = evaluate(overrides.get(key, text), scope)
        for key, text in overrides.items():
            if key not in scope:
                raise TableError(f"{prefix}: {subckt.name} has no parameter {key}")

        def net(name):
            if name in ("0", "gnd"):
                return "0"
            return portmap.get(name, prefix + name)

        for name, nodes, model, values in subckt.elements:
            full = prefix + name
            if model in self.subckts:
                child = self.subckts[model]
                if len(nodes) != len(child.ports):
                    raise TableError(f"{full}: {len(nodes)} nodes for the {len(child.ports)} ports of {model}")
                childmap = {port: net(node) for port, node in zip(child.ports, nodes)}
                self.instances.append((full, model, childmap))
                self._expand(child, full + ".", childmap, values)
            elif model in MOS_MODELS + CAP_MODELS + RESISTOR_MODELS:
                evaluated = {key: evaluate(text, scope) for key, text in values.items()}
                self.leaves[full] = Leaf(full, model, [net(node) for node in nodes], evaluated)
            elif model == "primitive":
                raise TableError(f"{full}: primitive elements are not counted")
            else:
                raise TableError(f"{full}: unknown model or subcircuit {model}")

    def instance(self, cell, port=None, node=None):
        found = [entry for entry in self.instances
                 if entry[1] == cell and (port is None or entry[2].get(port) == node)]
        if len(found) != 1:
            raise TableError(f"{len(found)} instances of {cell} with {port} on {node}")
        return found[0][0] + "."

    def leaf(self, name):
        if name not in self.leaves:
            raise TableError(f"no device {name}")
        return self.leaves[name]


def load_netlist(root=ROOT):
    texts = []
    for cell in CELL_FILES:
        path = os.path.join(root, "cells", cell + ".spice")
        if not os.path.exists(path):
            raise TableError(f"missing {path}")
        with open(path) as stream:
            texts.append(stream.read())
    return Netlist(read_netlists(texts))


# Levels passed, as functions of the supply

LEVELS = {
    "input": lambda vdd: (0.45, 0.75),
    "vcmi": lambda vdd: (vdd / 4 - 0.1, vdd / 4 + 0.1),
    "vcmo": lambda vdd: (vdd / 2 - 0.2, vdd / 2 + 0.2),
    "vcmc": lambda vdd: (3 * vdd / 4 - 0.1, 3 * vdd / 4 + 0.1),
    "plates": lambda vdd: (0.3, 0.9),
    "refp": lambda vdd: (0.8, 0.9),
    "refn": lambda vdd: (0.3, 0.4),
    "vnom": lambda vdd: (0.25, 0.45),
}


# Row evaluation
# A context answers for resistances, loads and capacitors. The recording context runs the rows
# first to learn which switches and sizes the deck must hold.

class Context:
    def __init__(self, netlist, vdd, overrides=None):
        self.netlist = netlist
        self.vdd = vdd
        self.overrides = overrides or {}

    def size(self, name):
        leaf = self.netlist.leaf(name)
        if name in self.overrides:
            width, fingers = self.overrides[name]
            return (leaf.model, width, leaf.values["l"], fingers)
        return leaf.size()

    def composite(self, names):
        return tuple(sorted(self.size(name) for name in names))

    def levels(self, kind):
        return LEVELS[kind](self.vdd)

    def group(self, node, closed):
        members, queue = {node}, [node]
        while queue:
            current = queue.pop()
            for name in self.netlist.by_node.get(current, ()):
                if name in closed:
                    leaf = self.netlist.leaf(name)
                    for other in (leaf.nodes[0], leaf.nodes[2]):
                        if other not in members:
                            members.add(other)
                            queue.append(other)
        return members

    def load(self, node, on=(), exclude=(), closed=()):
        if node not in self.netlist.by_node:
            raise TableError(f"no node {node}")
        members = self.group(node, set(closed))
        total = 0.0
        names = set()
        for member in members:
            names |= self.netlist.by_node[member]
        for name in sorted(names):
            leaf = self.netlist.leaf(name)
            if leaf.model in MOS_MODELS:
                drain, gate, source = leaf.nodes[0], leaf.nodes[1], leaf.nodes[2]
                conducting = name in on or name in closed
                for terminal, where in (("d", drain), ("s", source)):
                    if where in members:
                        total += self.mos_cap(name, "on") / 2 if conducting else self.mos_cap(name, terminal)
                if gate in members:
                    total += self.mos_cap(name, "g")
            elif leaf.model in CAP_MODELS:
                if name in exclude or all(end in members for end in leaf.nodes[:2]):
                    continue
                total += self.cap(name)
        return total


class Recorder(Context):
    def __init__(self, netlist, vdd, overrides=None):
        super().__init__(netlist, vdd, overrides)
        self.composites = set()
        self.mos_sizes = set()
        self.caps = set()

    def ron(self, names, kind):
        self.composites.add(self.composite(names))
        return 1.0

    def mos_cap(self, name, state):
        self.mos_sizes.add(self.size(name))
        return 1e-15

    def cap(self, name):
        leaf = self.netlist.leaf(name)
        self.caps.add(cap_key(leaf))
        return 1e-15


class Evaluator(Context):
    def __init__(self, netlist, vdd, results, overrides=None):
        super().__init__(netlist, vdd, overrides)
        self.results = results

    def ron(self, names, kind):
        key = self.composite(names)
        if key not in self.results.curves:
            raise TableError(f"no resistance curve for {key}")
        low, high = self.levels(kind)
        levels, ohms = self.results.levels, self.results.curves[key]
        chosen = [value for level, value in zip(levels, ohms) if low - 1e-9 <= level <= high + 1e-9]
        if not chosen or levels[0] > low + 1e-9 or levels[-1] < high - 1e-9:
            raise TableError(f"sweep {levels[0]:.3f} to {levels[-1]:.3f} V misses {low:.3f} to {high:.3f} V")

        # Leakage can reverse the current of a switch that is off, so a value that is not
        # positive means that the switch does not conduct at that level.
        if min(chosen) <= 0:
            raise TableError(f"{', '.join(names)} does not conduct between {low:.3f} and {high:.3f} V")
        return max(chosen)

    def mos_cap(self, name, state):
        key = (self.size(name), state)
        if key not in self.results.mos_caps:
            raise TableError(f"no capacitance for {name} {state}")
        return self.results.mos_caps[key]

    def cap(self, name):
        key = cap_key(self.netlist.leaf(name))
        if key not in self.results.caps:
            raise TableError(f"no capacitance for {name}")
        return self.results.caps[key]


def cap_key(leaf):
    if leaf.model == "cap_cmim":
        return ("cap_cmim", leaf.values["w"], leaf.values["l"])
    return ("cparasitic", leaf.values["c"])


# Paths
# Each path returns the rated switch's worst Ron and the linear RC network that the switch closes,
# with every switch at its worst Ron. Node "0" is ground and every driven level.

class Network:
    def __init__(self):
        self.resistors = []
        self.capacitors = []

    def r(self, a, b, ohms):
        self.resistors.append((a, b, ohms))
        return self

    def c(self, a, b, farads):
        self.capacitors.append((a, b, farads))
        return self

    def load(self):
        return sum(value for _, _, value in self.capacitors)

    def tau(self):
        """Slowest time constant, leaving out modes that no resistor reaches."""
        nodes = sorted({node for a, b, _ in self.resistors + self.capacitors for node in (a, b)} - {"0"})
        index = {node: k for k, node in enumerate(nodes)}
        conductance = np.zeros((len(nodes), len(nodes)))
        capacitance = np.zeros((len(nodes), len(nodes)))
        for matrix, elements, scale in ((conductance, self.resistors, lambda v: 1.0 / v),
                                        (capacitance, self.capacitors, lambda v: v)):
            for a, b, value in elements:
                if value <= 0 or not math.isfinite(value):
                    raise TableError(f"element {a}-{b} has the value {value}")
                weight = scale(value)
                for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if x != "0" and y != "0":
                        matrix[index[x], index[y]] += sign * weight
        rates = np.linalg.eigvals(np.linalg.solve(capacitance, conductance)).real
        settling = rates[rates > 1e-6 * rates.max()]
        if settling.size == 0:
            raise TableError("network has no settling mode")
        return 1.0 / settling.min()


def path_input(ctx, p, gate, top):
    rin = ctx.ron(gate, "input")
    rtop = ctx.ron([top], "vcmi")
    network = (Network().r("0", "inp", SOURCE_OHMS).r("inp", "bot", rin).r("top", "0", rtop)
               .c("inp", "0", ctx.load("inp", on=gate))
               .c("bot", "0", ctx.load(p + "botp", on=gate, exclude=[p + "xcsp"]))
               .c("bot", "top", ctx.cap(p + "xcsp"))
               .c("top", "0", ctx.load(p + "topp", on=[top], exclude=[p + "xcsp"])))
    return rin, network


def path_zero(ctx, p, gate, tops):
    rzero = ctx.ron(gate, "plates")
    network = Network().r("botp", "botn", rzero)
    for side, top in zip("pn", tops):
        network.r("top" + side, "0", ctx.ron([top], "vcmi"))
        network.c("bot" + side, "0", ctx.load(p + "bot" + side, on=gate, exclude=[p + "xcs" + side]))
        network.c("bot" + side, "top" + side, ctx.cap(p + "xcs" + side))
        network.c("top" + side, "0", ctx.load(p + "top" + side, on=[top], exclude=[p + "xcs" + side]))
    return rzero, network


def path_dac(ctx, p, gate, level, top, side):
    rdac = ctx.ron(gate, level)
    network = (Network().r("0", "bot", REFERENCE_OHMS + rdac).r("top", "0", ctx.ron([top], "vcmi"))
               .c("bot", "0", ctx.load(p + "bot" + side, on=gate, exclude=[p + "xcs" + side]))
               .c("bot", "top", ctx.cap(p + "xcs" + side))
               .c("top", "0", ctx.load(p + "top" + side, on=[top], exclude=[p + "xcs" + side])))
    return rdac, network


def path_top(ctx, p, top):
    rtop = ctx.ron([top], "vcmi")
    network = (Network().r("top", "0", rtop).c("top", "0", ctx.cap(p + "xcsp"))
               .c("top", "0", ctx.load(p + "topp", on=[top], exclude=[p + "xcsp"])))
    return rtop, network


def path_sample(ctx, p, gate, level, top):
    # The integrator output that drives the plate is taken as ideal
    rin = ctx.ron(gate, level)
    network = (Network().r("0", "bot", rin).r("top", "0", ctx.ron([top], "vcmi"))
               .c("bot", "0", ctx.load(p + "botp", on=gate, exclude=[p + "xcsp"]))
               .c("bot", "top", ctx.cap(p + "xcsp"))
               .c("top", "0", ctx.load(p + "topp", on=[top], exclude=[p + "xcsp"])))
    return rin, network


def path_reset(ctx, p, outputs, summings, closed, rated):
    tie = {"p": [p + "xropn", p + "xropp"], "n": [p + "xronn", p + "xronp"]}
    short = [p + "xrsn", p + "xrsp"]
    summing = {"p": p + "xrip", "n": p + "xrin"}
    ohms = {"tie": ctx.ron(tie["p"], "vcmo"), "short": ctx.ron(short, "vcmo"),
            "summing": ctx.ron([summing["p"]], "vcmi")}
    network = Network().r("outp", "outn", ohms["short"])
    for side, output, node in zip("pn", outputs, summings):
        network.r("out" + side, "0", ctx.ron(tie[side], "vcmo"))
        network.r("sum" + side, "0", ctx.ron([summing[side]], "vcmi"))
        network.c("out" + side, "sum" + side, ctx.cap(p + "xci" + side))
        network.c("out" + side, "0", ctx.load(output, on=tie[side] + short, exclude=[p + "xci" + side],
                                               closed=closed[side]))
        network.c("sum" + side, "0", ctx.load(node, on=[summing[side]], exclude=[p + "xci" + side]))
    return ohms[rated], network


def path_summer_input(ctx, p, output):
    rated = None
    network = Network().c("out", "0", ctx.load(output, exclude=[p + f"xc{k}p" for k in (1, 2, 3)]))
    for k in (1, 2, 3):
        gate = [p + f"xa{k}pn", p + f"xa{k}pp"]
        ohms = ctx.ron(gate, "vcmo")
        rated = ohms if rated is None else max(rated, ohms)
        network.r("0", f"b{k}", ohms)
        network.c(f"b{k}", "out", ctx.cap(p + f"xc{k}p"))
        network.c(f"b{k}", "0", ctx.load(p + f"b{k}p", on=gate, exclude=[p + f"xc{k}p"]))
    return rated, network


def path_summer_reset(ctx, p, output, rated):
    rtop = ctx.ron([p + "xtop"], "vcmc")
    network = (Network().r("out", "0", rtop)
               .c("out", "0", ctx.load(output, on=[p + "xtop"], exclude=[p + f"xc{k}p" for k in (1, 2, 3)])))
    rplate = None
    for k in (1, 2, 3):
        gate = [p + f"xr{k}pn", p + f"xr{k}pp"]
        ohms = ctx.ron(gate, "vcmo")
        rplate = ohms if rplate is None else max(rplate, ohms)
        network.r(f"b{k}", "0", ohms)
        network.c(f"b{k}", "out", ctx.cap(p + f"xc{k}p"))
        network.c(f"b{k}", "0", ctx.load(p + f"b{k}p", on=gate, exclude=[p + f"xc{k}p"]))
    return (rplate if rated == "plate" else rtop), network


def path_cmfb(ctx, p, control, sides, control_node, rated):
    # VNOM is driven, the control node only holds its capacitance
    rcontrol = ctx.ron([control], "vnom")
    network = Network().c("crc", "0", ctx.load(p + "crc", on=[control], exclude=[p + "xcrp", p + "xcrm"]))
    if control_node is None:
        network.r("crc", "0", rcontrol)
    else:
        network.r("crc", "ctl", rcontrol)
        network.c("ctl", "0", ctx.load(control_node))
    rside = ctx.ron(sides["p"], "vcmo")
    for side, plate, capacitor in (("p", "crpo", "xcrp"), ("n", "crmo", "xcrm")):
        network.r(plate, "0", ctx.ron(sides[side], "vcmo"))
        network.c("crc", plate, ctx.cap(p + capacitor))
        network.c(plate, "0", ctx.load(p + plate, on=sides[side], exclude=[p + capacitor]))
    return (rcontrol if rated == "control" else rside), network


def path_preset(ctx, p, control):
    rpreset = ctx.ron([p + "xsr"], "vnom")
    network = Network().r("ctl", "0", rpreset).c("ctl", "0", ctx.load(control, on=[p + "xsr"]))
    return rpreset, network


class Row:
    def __init__(self, block, title, devices, level, path, rule, start=None, end=None, clock=0,
                 clocks=None, end_rises=False, also=None):
        self.block = block
        self.title = title
        self.devices = devices
        self.level = level
        self.path = path
        self.rule = rule
        self.start = start
        self.end = end
        self.clock = clock
        self.clocks = clocks
        self.end_rises = end_rises
        self.also = also


def build_rows(netlist):
    i1 = netlist.instance("integ1")
    i2 = netlist.instance("integ2")
    i3 = netlist.instance("integ3")
    sm = netlist.instance("summer")
    cp = netlist.instance("comparator")
    summer_out = netlist_port(netlist, sm, "outp")
    rows = []

    # Rate the first integrator
    # The input gates turn on with the top-plate switch, so the path starts at the later of the two
    gate = [i1 + "xsfpn", i1 + "xsfpp"]
    rows.append(Row("integ1", "premodulator (F and S)", gate, "input",
                    lambda c, g=gate: path_input(c, i1, g, i1 + "xt1p"), 7, gate[0], i1 + "xt1p",
                    also=i1 + "xt1p"))
    zero = [i1 + "xszn", i1 + "xszp"]
    rows.append(Row("integ1", "zero sample, plate short", zero, "plates",
                    lambda c: path_zero(c, i1, zero, [i1 + "xt1p", i1 + "xt1n"]), 10, zero[0], i1 + "xt1p"))
    rows.append(Row("integ1", "DAC to REFP", [i1 + "xdpp"], "refp",
                    lambda c: path_dac(c, i1, [i1 + "xdpp"], "refp", i1 + "xt2p", "p"), 10,
                    i1 + "xdpp", i1 + "xt2p"))
    rows.append(Row("integ1", "DAC to REFN", [i1 + "xdpn"], "refn",
                    lambda c: path_dac(c, i1, [i1 + "xdpn"], "refn", i1 + "xt2n", "n"), 10,
                    i1 + "xdpn", i1 + "xt2n"))
    rows.append(Row("integ1", "DAC to REFN, Y low", [i1 + "xdnp"], "refn",
                    lambda c: path_dac(c, i1, [i1 + "xdnp"], "refn", i1 + "xt2p", "p"), 10,
                    i1 + "xdnp", i1 + "xt2p", clock=1))
    rows.append(Row("integ1", "DAC to REFP, Y low", [i1 + "xdnn"], "refp",
                    lambda c: path_dac(c, i1, [i1 + "xdnn"], "refp", i1 + "xt2n", "n"), 10,
                    i1 + "xdnn", i1 + "xt2n", clock=1))
    rows.append(Row("integ1", "top plate to VCMI", [i1 + "xt1p"], "vcmi",
                    lambda c: path_top(c, i1, i1 + "xt1p"), 10, i1 + "xt1p", i1 + "xt1p"))
    rows.append(Row("integ1", "top plate to summing node", [i1 + "xt2p"], "vcmi",
                    lambda c: path_top(c, i1, i1 + "xt2p"), 10, i1 + "xt2p", i1 + "xt2p"))
    rows += reset_rows(netlist, i1, "integ1", sm, 1, RESET_CLOCKS)

    # Rate the second and third integrators
    for prefix, block, branch in ((i2, "integ2", 2), (i3, "integ3", 3)):
        sample = [prefix + "xinpn", prefix + "xinpp"]
        plate = [prefix + "xcmpn", prefix + "xcmpp"]
        rows.append(Row(block, "input sample", sample, "vcmo",
                        lambda c, p=prefix, g=sample: path_sample(c, p, g, "vcmo", p + "xt1p"), 10,
                        sample[0], prefix + "xt1p"))
        rows.append(Row(block, "bottom plate to VCMO", plate, "vcmo",
                        lambda c, p=prefix, g=plate: path_sample(c, p, g, "vcmo", p + "xt2p"), 10,
                        plate[0], prefix + "xt2p"))
        rows.append(Row(block, "top plate to VCMI", [prefix + "xt1p"], "vcmi",
                        lambda c, p=prefix: path_top(c, p, p + "xt1p"), 10, prefix + "xt1p", prefix + "xt1p"))
        rows.append(Row(block, "top plate to summing node", [prefix + "xt2p"], "vcmi",
                        lambda c, p=prefix: path_top(c, p, p + "xt2p"), 10, prefix + "xt2p", prefix + "xt2p"))
        rows += reset_rows(netlist, prefix, block, sm, branch, HELD_CLOCKS)

    # Rate the summer
    gate = [sm + "xa1pn", sm + "xa1pp"]
    rows.append(Row("summer", "inputs", gate, "vcmo", lambda c: path_summer_input(c, sm, summer_out), 10,
                    gate[0], cp + "xt", end_rises=True))
    rows.append(Row("summer", "bottom plates to VCMO", [sm + "xr1pn", sm + "xr1pp"], "vcmo",
                    lambda c: path_summer_reset(c, sm, summer_out, "plate"), 10, sm + "xr1pn", sm + "xr1pn"))
    rows.append(Row("summer", "output to VCMC", [sm + "xtop"], "vcmc",
                    lambda c: path_summer_reset(c, sm, summer_out, "top"), 10, sm + "xtop", sm + "xtop"))

    # Rate the common-mode feedback of each integrator
    for prefix, block in ((i1, "integ1"), (i2, "integ2"), (i3, "integ3")):
        cmfb = netlist.instance("cmfb", "outp", netlist_port(netlist, prefix, "outp"))
        control = netlist_port(netlist, cmfb, "ctl")
        clocks = RESET_CLOCKS if prefix == i1 else HELD_CLOCKS
        first = {"p": [cmfb + "xs1pn", cmfb + "xs1pp"], "n": [cmfb + "xs1mn", cmfb + "xs1mp"]}
        second = {"p": [cmfb + "xs2pn", cmfb + "xs2pp"], "n": [cmfb + "xs2mn", cmfb + "xs2mp"]}
        name = f"CMFB of {block}"
        rows.append(Row(name, "refresh to VNOM", [cmfb + "xs1c"], "vnom",
                        lambda c, p=cmfb, s=first: path_cmfb(c, p, p + "xs1c", s, None, "control"), 10,
                        cmfb + "xs1c", cmfb + "xs1c"))
        rows.append(Row(name, "refresh to VCMO", first["p"], "vcmo",
                        lambda c, p=cmfb, s=first: path_cmfb(c, p, p + "xs1c", s, None, "side"), 10,
                        first["p"][0], first["p"][0]))
        rows.append(Row(name, "refresh to control node", [cmfb + "xs2c"], "vnom",
                        lambda c, p=cmfb, s=second, n=control: path_cmfb(c, p, p + "xs2c", s, n, "control"),
                        10, cmfb + "xs2c", cmfb + "xs2c"))
        rows.append(Row(name, "refresh to outputs", second["p"], "vcmo",
                        lambda c, p=cmfb, s=second, n=control: path_cmfb(c, p, p + "xs2c", s, n, "side"),
                        10, second["p"][0], second["p"][0]))
        rows.append(Row(name, "control preset", [cmfb + "xsr"], "vnom",
                        lambda c, p=cmfb, n=control: path_preset(c, p, n), 10, clocks=clocks))
    return rows


def reset_rows(netlist, prefix, block, summer, branch, clocks):
    outputs = [netlist_port(netlist, prefix, "outp"), netlist_port(netlist, prefix, "outn")]
    summings = [netlist_port(netlist, prefix, "sump"), netlist_port(netlist, prefix, "sumn")]
    # The summer branch on each output is closed in phi1, so its capacitor loads the output
    closed = {"p": [summer + f"xa{branch}pn", summer + f"xa{branch}pp"],
              "n": [summer + f"xa{branch}nn", summer + f"xa{branch}np"]}
    rows = []
    for title, devices, level, rated in (
            ("reset, output to VCMO", [prefix + "xropn", prefix + "xropp"], "vcmo", "tie"),
            ("reset, output short", [prefix + "xrsn", prefix + "xrsp"], "vcmo", "short"),
            ("reset, summing node to VCMI", [prefix + "xrip"], "vcmi", "summing")):
        rows.append(Row(block, title, devices, level,
                        lambda c, r=rated: path_reset(c, prefix, outputs, summings, closed, r), 10,
                        clocks=clocks))
    return rows


def netlist_port(netlist, prefix, port):
    for full, model, portmap in netlist.instances:
        if full + "." == prefix:
            return portmap[port]
    raise TableError(f"no instance {prefix}")


def input_candidates(netlist):
    i1 = netlist.instance("integ1")
    nmos = netlist.leaf(i1 + "xsfpn").values["w"]
    pmos = netlist.leaf(i1 + "xsfpp").values["w"]
    pairs = [(width * 1e-6, width * 1e-6 * pmos / nmos) for width in INPUT_CANDIDATES]
    pairs += [(nmos, nmos * ratio) for ratio in INPUT_RATIOS if abs(nmos * ratio - pmos) > 1e-9]
    candidates = []
    for wn, wp in pairs:
        width = wn * 1e6
        overrides = {}
        for name in ("xsfpn", "xsfnn", "xsspn", "xssnn"):
            overrides[i1 + name] = (wn, fingers(wn))
        for name in ("xsfpp", "xsfnp", "xsspp", "xssnp"):
            overrides[i1 + name] = (wp, fingers(wp))
        candidates.append((width, overrides))
    return candidates


def fingers(width):
    count = max(2, int(round(width / FINGER)))
    return count + (count % 2)


# Deck

def fmt(value):
    return f"{value * 1e6:.6g}u"


def write_deck(netlist, rows, path):
    recorder = Recorder(netlist, 1.2)
    for row in rows:
        row.path(recorder)
    for width, overrides in input_candidates(netlist):
        candidate = Recorder(netlist, 1.2, overrides)
        first = netlist.instance("integ1")
        path_input(candidate, first, [first + "xsfpn", first + "xsfpp"], first + "xt1p")
        recorder.composites.update(candidate.composites)
        recorder.mos_sizes |= candidate.mos_sizes
        recorder.caps |= candidate.caps
    composites = sorted(recorder.composites)
    mos_sizes = sorted(recorder.mos_sizes)
    caps = sorted(recorder.caps, key=str)

    lines = ["* Switch on-resistance, loads and phases", ""]
    lines += ["* Generated by scripts/switch_table.py from the cells. Run make switches after a change",
              "* of any switch; the corner comes from the lines the script puts in front.", ""]
    lines += [".include cells/clockgen.spice", ".include cells/drivers.spice", ""]
    lines += [".param half={vdd/2}", ".csparam vsupply={vdd}", ""]

    # Sweep every switch
    lines += ["* level sweep with 1 mV across every switch",
              "vlevel level 0 0", "eshift shifted 0 level 0 1", "vstep stepped shifted 1m",
              "vgateon gateon 0 {vdd}", "vrail rail 0 {vdd}", "vmiddle middle 0 {half}", ""]
    for k, key in enumerate(composites):
        lines.append(f"* switch {k}: " + ", ".join(describe(size) for size in key))
        lines.append(f"vsw{k} stepped sw{k} 0")
        for j, (model, width, length, count) in enumerate(key):
            gate, bulk = ("gateon", "0") if model.endswith("nmos") else ("0", "rail")
            lines.append(f"xsw{k}d{j} level {gate} sw{k} {bulk} {model} w={fmt(width)} l={fmt(length)} ng={count}")
    lines.append("")

    # Measure the capacitances
    lines.append("* device capacitance at half the supply")
    for k, (model, width, length, count) in enumerate(mos_sizes):
        nmos = model.endswith("nmos")
        off, bulk = ("0", "0") if nmos else ("rail", "rail")
        on = "rail" if nmos else "0"
        channel = "0" if nmos else "rail"
        size = f"{model} w={fmt(width)} l={fmt(length)} ng={count}"
        lines.append(f"* size {k}: {describe((model, width, length, count))}")
        lines.append(f"vcd{k} cd{k} 0 dc {{half}} ac 1")
        lines.append(f"xcd{k} cd{k} {off} middle {bulk} {size}")
        lines.append(f"vcs{k} cs{k} 0 dc {{half}} ac 1")
        lines.append(f"xcs{k} middle {off} cs{k} {bulk} {size}")
        lines.append(f"vco{k} co{k} 0 dc {{half}} ac 1")
        lines.append(f"xco{k} co{k} {on} co{k} {bulk} {size}")
        lines.append(f"vcg{k} cg{k} 0 dc {{half}} ac 1")
        lines.append(f"xcg{k} {channel} cg{k} {channel} {bulk} {size}")
    for k, key in enumerate(caps):
        lines.append(f"vcc{k} cc{k} 0 dc {{half}} ac 1")
        if key[0] == "cap_cmim":
            lines.append(f"xcc{k} cc{k} 0 cap_cmim w={fmt(key[1])} l={fmt(key[2])}")
        else:
            lines.append(f"xcc{k} cc{k} 0 cparasitic c={key[1] * 1e15:.6g}f")
    lines.append("")

    # Time the phases
    lines += tran_section(netlist, rows)

    # Run the analyses
    lines += [".options method=gear reltol=1e-4", "", ".control", "set wr_singlescale", "set wr_vecnames",
              "let omega = 2*pi*1e6", "", "* capacitances", "ac lin 1 1meg 1meg"]
    for k in range(len(mos_sizes)):
        for state in ("d", "s", "o", "g"):
            lines.append(f"let cap_m{k}{state} = -imag(i(vc{state}{k}))/omega")
            lines.append(f'echo "cap_m{k}{state} = $&cap_m{k}{state}"')
    for k in range(len(caps)):
        lines.append(f"let cap_c{k} = -imag(i(vcc{k}))/omega")
        lines.append(f'echo "cap_c{k} = $&cap_c{k}"')
    lines += ["", "* resistances", f"dc vlevel 0 $&vsupply {LEVEL_STEP}"]
    names = []
    for k in range(len(composites)):
        lines.append(f"let ron_{k} = 1m/i(vsw{k})")
        names.append(f"ron_{k}")
    lines.append("wrdata switch_ron.txt " + " ".join(names))
    lines += ["", "* phases", f"tran 0.02n {20e-9 + (MEASURED_CLOCK + 2.5) * PERIOD:.6g} 0 0.1n uic",
              "let threshold = 0.5*vsupply"]
    lines += measure_section(netlist, rows)
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    with open(path, "w") as stream:
        stream.write(text)
    return composites, mos_sizes, caps


def describe(size):
    model, width, length, count = size
    kind = "NMOS" if model.endswith("nmos") else "PMOS"
    return f"{kind} {width * 1e6:g}/{length * 1e6:g} um ng={count}"


def tran_section(netlist, rows):
    clock = [entry for entry in netlist.instances if entry[1] == "clockgen"]
    drive = [entry for entry in netlist.instances if entry[1] == "drivers"]
    if len(clock) != 1 or len(drive) != 1:
        raise TableError("the slice needs exactly one clock generator and one driver block")
    clock_ports, drive_ports = netlist.subckts["clockgen"].ports, netlist.subckts["drivers"].ports
    supplies = {"vddd", "vssd"}
    inputs = sorted((set(clock[0][2].values()) | set(drive[0][2].values()))
                    & set(netlist.subckts["slice"].ports) - supplies - {"clk", "clken", "y"})
    lines = ["* clock generator and drivers on their real gate loads",
             "vvddd vddd_in 0 pwl(0 0 10n {vdd})", "rvddd vddd_in vddd 0.2", "vvssd vssd 0 0",
             f"vclk clk_in 0 pulse(0 {{vdd}} 20n 1n 1n {PERIOD / 2 - 1e-9:.6g} {PERIOD:.6g})",
             "rclk clk_in clk 50",
             f"vclken clken 0 pwl(0 0 {20e-9 + PERIOD + 0.5e-9:.6g} 0 {20e-9 + PERIOD + 1.5e-9:.6g} {{vdd}})"]
    for name in inputs:
        level = "pwl(0 0 10n {vdd})" if name in HIGH_INPUTS else "0"
        lines.append(f"v{name} {name} 0 {level}")

    # Hold Y high through phi2 of the measured clock and low through the next one
    rise = 20e-9 + MEASURED_CLOCK * PERIOD + PERIOD / 4
    lines.append(f"vy y 0 pwl(0 0 {rise:.6g} 0 {rise + 0.2e-9:.6g} {{vdd}} {rise + PERIOD:.6g} {{vdd}} "
                 f"{rise + PERIOD + 0.2e-9:.6g} 0)")
    lines.append("xclock " + " ".join(clock[0][2][port] for port in clock_ports) + " clockgen")
    lines.append("xdrive " + " ".join(drive[0][2][port] for port in drive_ports) + " drivers")
    driven = set(drive[0][2].values()) - set(inputs) - set(clock[0][2].values()) - supplies - {"y"}
    # Hold the gate loads' channels at half of VDDD, which is zero in the sweep and AC runs, so that
    # the unpowered logic has a plain operating point there.
    lines += ["* gate loads", "eloads loads 0 vddd 0 0.5"]
    count = 0
    for name in sorted(netlist.leaves):
        leaf = netlist.leaves[name]
        if leaf.model not in MOS_MODELS or name.startswith((clock[0][0] + ".", drive[0][0] + ".")):
            continue
        gate = leaf.nodes[1]
        if gate not in driven:
            continue
        bulk = "0" if leaf.model.endswith("nmos") else "vddd"
        model, width, length, fingers_ = leaf.size()
        lines.append(f"xg{count} loads {gate} loads {bulk} {model} w={fmt(width)} l={fmt(length)} ng={fingers_}")
        count += 1
    lines.append("")
    return lines


def edge_nets(netlist, row):
    start = netlist.leaf(row.start)
    end = netlist.leaf(row.end)
    start_edge = "rise" if start.model.endswith("nmos") else "fall"
    end_edge = "fall" if end.model.endswith("nmos") else "rise"
    if row.end_rises:
        end_edge = "rise"
    return start.nodes[1], start_edge, end.nodes[1], end_edge


def measure_section(netlist, rows):
    lines = []
    for k, row in enumerate(rows):
        if row.clocks is not None:
            continue
        start_net, start_edge, end_net, end_edge = edge_nets(netlist, row)
        # Start from the middle of the previous phi2, so the first edge belongs to the measured clock
        clock_edge = 20e-9 + (MEASURED_CLOCK + row.clock) * PERIOD
        lines += [f"let start_{k} = -1", f"let end_{k} = -1",
                  f"meas tran start_{k} when v({start_net})=$&threshold {start_edge}=1 td={clock_edge - PERIOD / 4:.6g}",
                  f"meas tran end_{k} when v({end_net})=$&threshold {end_edge}=1 td=$&start_{k}",
                  f'echo "start_{k} = $&start_{k}"', f'echo "end_{k} = $&end_{k}"']
        if row.also is not None:
            also_net, also_edge = also_net_edge(netlist, row)
            lines += [f"let also_{k} = -1",
                      f"meas tran also_{k} when v({also_net})=$&threshold {also_edge}=1 td={clock_edge - PERIOD / 4:.6g}",
                      f'echo "also_{k} = $&also_{k}"']
    return lines


def also_net_edge(netlist, row):
    leaf = netlist.leaf(row.also)
    return leaf.nodes[1], "rise" if leaf.model.endswith("nmos") else "fall"


# Results

class Results:
    def __init__(self, levels, curves, mos_caps, caps, phases):
        self.levels = levels
        self.curves = curves
        self.mos_caps = mos_caps
        self.caps = caps
        self.phases = phases


def read_values(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+) = (\S+)\s*", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise TableError(f"unparsed value in {line!r}") from error
    return values


def read_sweep(path, count):
    if not os.path.exists(path):
        raise TableError(f"missing {path}")
    with open(path) as stream:
        header = stream.readline().split()
        rows = []
        for line in stream:
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError as error:
                raise TableError(f"{path}: unparsed line {line.strip()!r}") from error
    expected = [f"ron_{k}" for k in range(count)]
    if header[1:] != expected or not rows or any(len(row) != count + 1 for row in rows):
        raise TableError(f"{path}: header {header} or rows do not match {count} switches")
    levels = [row[0] for row in rows]
    curves = [[row[k + 1] for row in rows] for k in range(count)]
    for k, curve in enumerate(curves):
        if any(not math.isfinite(value) for value in curve):
            raise TableError(f"{path}: switch {k} has a resistance that is not a number")
    return levels, curves


def collect(run_dir, log, composites, mos_sizes, caps, rows):
    if re.search(r"^\s*Error", log, re.MULTILINE) or "failed!" in log:
        raise TableError(f"ngspice reported errors; see {os.path.join(run_dir, 'switch_ron.log')}")
    values = read_values(log)
    levels, curve_list = read_sweep(os.path.join(run_dir, "switch_ron.txt"), len(composites))
    curves = dict(zip(composites, curve_list))
    mos_caps = {}
    states = {"d": "d", "s": "s", "o": "on", "g": "g"}
    for k, size in enumerate(mos_sizes):
        for code, state in states.items():
            name = f"cap_m{k}{code}"
            if name not in values or values[name] <= 0:
                raise TableError(f"no positive {name} in the log")
            mos_caps[(size, state)] = values[name]
    cap_values = {}
    for k, key in enumerate(caps):
        name = f"cap_c{k}"
        if name not in values or values[name] <= 0:
            raise TableError(f"no positive {name} in the log")
        cap_values[key] = values[name]
    phases = {}
    for k, row in enumerate(rows):
        if row.clocks is not None:
            phases[k] = row.clocks * PERIOD
            continue
        start, end = values.get(f"start_{k}"), values.get(f"end_{k}")
        if start is None or end is None or start < 0 or end < 0:
            raise TableError(f"phase of {row.block} {row.title} was not measured")
        if row.also is not None:
            also = values.get(f"also_{k}")
            if also is None or also < 0:
                raise TableError(f"start of {row.block} {row.title} at {row.also} was not measured")
            if also >= end:
                raise TableError(f"{row.also} turns on after the phase of {row.block} {row.title} ends")
            start = max(start, also)
        if not 5e-9 < end - start < PERIOD / 2:
            raise TableError(f"phase of {row.block} {row.title} is {1e9 * (end - start):.2f} ns")
        phases[k] = end - start
    return Results(levels, curves, mos_caps, cap_values, phases)


def spiceinit(pdk):
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        lines.append(f"osdi {os.path.join(osdi, name + '.osdi')}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def corner_header(pdk, corner):
    models = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    setting = CORNERS[corner]
    lines = [f"* {corner}: {setting['label']}"]
    for library, section in (("cornerMOSlv.lib", setting["mos"]), ("cornerMOShv.lib", setting["mos"]),
                             ("cornerRES.lib", setting["res"]), ("cornerCAP.lib", setting["cap"]),
                             ("cornerHBT.lib", setting["hbt"]), ("cornerDIO.lib", setting["dio"])):
        lines.append(f".lib {os.path.join(models, library)} {section}")
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines) + "\n"


def run_corner(deck, corner, out):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not os.path.isdir(os.path.join(pdk, "ihp-sg13g2")):
        raise TableError("PDK_ROOT does not hold ihp-sg13g2")
    folder = os.path.join(out, corner)
    os.makedirs(folder, exist_ok=True)
    for stale in ("switch_ron.txt", "switch_ron.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(deck) as stream:
        body = stream.read().split("\n", 1)[1]
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write(corner_header(pdk, corner) + body)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spiceinit(pdk))
    print(f"switch_table: running ngspice at {corner} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "switch_ron.log"), "w") as stream:
        stream.write(log)
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode} at {corner}")
    return folder, log


# Table

class Line:
    def __init__(self, row, ohms, load, tau, phase, vdd):
        self.row = row
        self.ohms = ohms
        self.load = load
        self.tau = tau
        self.phase = phase
        self.count = phase / tau
        self.low, self.high = LEVELS[row.level](vdd)
        self.passed = self.count >= row.rule


def evaluate_rows(netlist, rows, results, vdd):
    context = Evaluator(netlist, vdd, results)
    lines = []
    for k, row in enumerate(rows):
        ohms, network = row.path(context)
        lines.append(Line(row, ohms, network.load(), network.tau(), results.phases[k], vdd))
    return lines


def evaluate_candidates(netlist, results, vdd, phase):
    i1 = netlist.instance("integ1")
    table = []
    for width, overrides in input_candidates(netlist):
        context = Evaluator(netlist, vdd, results, overrides)
        ohms, network = path_input(context, i1, [i1 + "xsfpn", i1 + "xsfpp"], i1 + "xt1p")
        pmos = overrides[i1 + "xsfpp"][0]
        tau = network.tau()
        table.append((width, pmos * 1e6, ohms, network.load(), tau, phase / tau))
    return table


def devices_text(netlist, names):
    parts = []
    for name in names:
        model, width, length, count = netlist.leaf(name).size()
        kind = "N" if model.endswith("nmos") else "P"
        parts.append(f"{kind} {width * 1e6:g}/{length * 1e6:g}")
    return ", ".join(parts)


def table_rst(netlist, lines):
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - Block", "     - Switch", "     - W/L (um)", "     - Levels (V)", "     - Load (fF)",
           "     - Worst Ron (ohm)", "     - Tau (ns)", "     - Phase (ns)", "     - Time constants",
           "     - Rule"]
    for line in lines:
        row = line.row
        verdict = f"{row.rule}" if line.passed else f"{row.rule}, missed"
        out += [f"   * - {row.block}", f"     - {row.title}", f"     - {devices_text(netlist, row.devices)}",
                f"     - {line.low:.2f} to {line.high:.2f}", f"     - {line.load * 1e15:.0f}",
                f"     - {line.ohms:.0f}", f"     - {line.tau * 1e9:.3f}", f"     - {line.phase * 1e9:.1f}",
                f"     - {line.count:.1f}", f"     - {verdict}"]
    return out


def closest_rows(lines, count=3):
    """Rows with the least margin over their rule, closest first."""
    return sorted(lines, key=lambda line: line.count / line.row.rule)[:count]


def write_doc(path, netlist, by_corner, candidates):
    cold = by_corner["ss_cold"]
    worst = closest_rows(cold)
    failed = [line for line in cold if not line.passed]
    text = [".. Generated by scripts/switch_table.py (make switches) from the cells and",
            "   benches/switch_ron.sp; rerun it instead of editing.", "",
            "Switches", "========", "",
            "Every switch of the slice is a transmission gate or a single NMOS or PMOS of the",
            "kit's sg13_lv devices at minimum length. Each is sized from its worst on-resistance",
            "at ss_cold over the levels that it passes, and from the time constant of the path",
            "that it closes. Sampling, zero-sample, reset, DAC, summer and CMFB switches settle at",
            "least 10 time constants in their phase. The input sample settles at least 7 time",
            "constants of its whole path, the 1 kohm source included, because its unsettled part",
            "starts from the previous DAC level and the loop averages it out. The chopper switches",
            "inside OTA1 carry its bias currents or close its gain boosters' loops and are rated",
            "with the amplifier, and the power-down clamps and the logic's own gates work in no",
            "phase, so none of them is in the table.", "",
            "How the table is made", "---------------------", "",
            "When you change a switch, run ``make switches``. It regenerates benches/switch_ron.sp",
            "from the cells, runs it at ss_cold and tt, rewrites this page and fails if a row misses",
            "its rule at ss_cold. The deck sweeps every distinct switch from 0 V to the supply with 1 mV",
            "across it, finds the capacitance of every device size and capacitor by an AC run at",
            "half the supply, and times the phases at the switch gates. The clock generator and the",
            "drivers run there on the gate loads of every switch that they drive. A phase starts at",
            "the mid-supply crossing of the switch's own gate and ends when the switch that closes",
            "the sample opens (the top-plate switch in sampling and in the transfer, the comparator",
            "clock for the summer). The input gates turn on with the top-plate switch, so the input",
            "sample starts at the later of the two gates. Reset phases are the two reset clocks of",
            f"the first integrator and the {HELD_CLOCKS} clocks that the second and third integrators are",
            "held.", "",
            "Each row turns the path that its switch closes into a linear RC network. Every",
            "switch in it takes its worst Ron over the levels that it passes, and every node",
            "takes the capacitance of each capacitor and device terminal on it, with half the",
            "channel of a closed switch on each side. The row's time constant is the slowest mode",
            "of that network, and its load is the sum of the network's capacitors. A mode that no",
            "resistor reaches holds its charge and is left out, such as the common mode of the two",
            "shorted plates or the summer's floating output. A path with two switches in series (a",
            "sampling gate and its top-plate switch, a DAC switch and the summing-node switch)",
            "rates the first and includes the second. The input sample includes the 1 kohm source",
            "of each side and the DAC the 20 ohm of each reference pin. An integrator output that",
            "drives a sampling path is taken as ideal, while each reset row loads the output with",
            "every cell on it and covers the whole reset of its integrator, so its three switches",
            "share one time constant. The CMFB control levels span 0.25 to 0.45 V, around the",
            "nominal levels of 0.27 to 0.39 V that the bias and both OTAs give over the corners.", "",
            "The first integrator is drawn, and its schematic no longer holds wire estimates. Its",
            "rows count devices and capacitors only, so the wiring of the layout adds a little to",
            "their loads.", "",
            "Results at ss_cold", "------------------", "",
            f"Corner: {CORNERS['ss_cold']['label']}.", ""]
    text += table_rst(netlist, cold)
    text += [""]
    if failed:
        text += ["The rows below miss their rule at ss_cold. Each miss has a design note that gives its",
                 "cause and the changes that would close it.", ""]
        text += [f"- {line.row.block}, {line.row.title}: {line.count:.1f} time constants against "
                 f"{line.row.rule}." for line in failed]
    else:
        text += ["Every row meets its rule at ss_cold. The closest rows are:", ""]
        text += [f"- {line.row.block}, {line.row.title}: {line.count:.1f} time constants against "
                 f"{line.row.rule}." for line in worst]
    text += ["", "Input gate width", "----------------", "",
             "The input gates load the source and the bottom plate with junction and channel",
             "capacitance that grows with width, so the input path has an optimum width. The table",
             "below rates the premodulator at ss_cold with all four gates set to each candidate,",
             "first at the PMOS-to-NMOS ratio of the cell and then at other ratios for the cell's",
             "NMOS width.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - NMOS (um)", "     - PMOS (um)", "     - Worst Ron (ohm)", "     - Load (fF)",
             "     - Tau (ns)", "     - Time constants"]
    for width, pmos, ohms, load, tau, count in candidates:
        text += [f"   * - {width:g}", f"     - {pmos:.0f}", f"     - {ohms:.0f}", f"     - {load * 1e15:.0f}",
                 f"     - {tau * 1e9:.3f}", f"     - {count:.1f}"]
    if "tt" in by_corner:
        text += ["", "Results at tt", "-------------", "", f"Corner: {CORNERS['tt']['label']}, for reference.", ""]
        text += table_rst(netlist, by_corner["tt"])
    with open(path, "w") as stream:
        stream.write("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Switch table of the slice")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to run (default: ss_cold and tt)")
    parser.add_argument("--out", default=RUN_DIR, help="run folder")
    parser.add_argument("--doc", default=DOC, help="table to write")
    parser.add_argument("--deck", default=DECK, help="deck to write")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or ["ss_cold", "tt"]
    if "ss_cold" not in corners:
        parser.error("ss_cold is the rated corner and must be run")
    try:
        # Read the cells and write the deck
        netlist = load_netlist()
        rows = build_rows(netlist)
        print(f"switch_table: {len(rows)} rows from the cells", flush=True)
        composites, mos_sizes, caps = write_deck(netlist, rows, arguments.deck)
        print(f"switch_table: wrote {arguments.deck} with {len(composites)} switches, "
              f"{len(mos_sizes)} device sizes and {len(caps)} capacitors", flush=True)

        # Run each corner and rate the rows
        by_corner, candidates = {}, []
        for corner in corners:
            folder, log = run_corner(arguments.deck, corner, arguments.out)
            results = collect(folder, log, composites, mos_sizes, caps, rows)
            vdd = CORNERS[corner]["vdd"]
            by_corner[corner] = evaluate_rows(netlist, rows, results, vdd)
            for line in by_corner[corner]:
                mark = "ok" if line.passed else "MISSED"
                print(f"switch_table: {corner} {line.row.block}, {line.row.title}: Ron {line.ohms:.0f} ohm, "
                      f"tau {line.tau * 1e9:.3f} ns, phase {line.phase * 1e9:.1f} ns, "
                      f"{line.count:.1f} of {line.row.rule} {mark}", flush=True)
            if corner == "ss_cold":
                phase = by_corner[corner][0].phase
                candidates = evaluate_candidates(netlist, results, vdd, phase)
                for width, pmos, ohms, load, tau, count in candidates:
                    print(f"switch_table: input gate {width:g}/{pmos:.0f} um: tau {tau * 1e9:.3f} ns, "
                          f"{count:.1f} time constants", flush=True)

        # Write the table
        write_doc(arguments.doc, netlist, by_corner, candidates)
        print(f"switch_table: wrote {arguments.doc}", flush=True)
    except TableError as error:
        print(f"switch_table failed: {error}", flush=True)
        return 1
    missed = [line for line in by_corner["ss_cold"] if not line.passed]
    if missed:
        print(f"switch_table: {len(missed)} rows miss their rule at ss_cold", flush=True)
        return 1
    print("switch_table: every row meets its rule at ss_cold", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
