#!/usr/bin/env python3
"""Extracted MOS finger merge."""
import argparse
import ast
import operator
import os
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
FINGER_PARAMETERS = {"ad", "pd", "as", "ps", "w", "l", "pre_layout"}
WIDTH_TOLERANCE = 0.01
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
NUMBER_IN_EXPRESSION = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*(?![\w.])",
                                  re.IGNORECASE)
TOKEN = re.compile(r"[^\s=]+=\{[^}]*\}|\{[^}]*\}|\S+")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
UNITS = {"ad": "p", "as": "p", "pd": "u", "ps": "u", "w": "u", "l": "u"}


class MergeError(Exception):
    pass


def report(message):
    print(f"merge_extraction: {message}", flush=True)


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def evaluate(text, scope):
    value = number(text)
    if value is not None:
        return value
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    expression = NUMBER_IN_EXPRESSION.sub(lambda match: repr(number(match.group(0))), expression)
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise MergeError(f"cannot read the value {text}")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise MergeError(f"unknown parameter {node.id} in {text}")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise MergeError(f"cannot evaluate {text}")

    return walk(tree)


def format_value(value, suffix):
    return f"{value / SCALES[suffix]:.6g}{suffix}"


def logical_lines(text):
    """Netlist lines with continuations joined, each with its physical lines."""
    lines = []
    for raw in text.splitlines():
        body = re.sub(r"(^|\s)\$.*", "", raw).strip()
        if body.startswith("+") and lines:
            lines[-1][0] += " " + body[1:].strip()
            lines[-1][1].append(raw)
        else:
            lines.append([body, [raw]])
    return lines


def tokens_of(body):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", body))


def split_element(tokens):
    positional = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
    return positional, parameters


# Compare net and model names without case, as SPICE does. Magic writes the top cell's internal
# nets in lower case (BOTP becomes botp, VNOM becomes vnom) and keeps the ports as they are.
def key_of(model, drain, gate, source, bulk, length):
    return (model.lower(), gate.lower(), bulk.lower(), round(length * 1e9, 3),
            frozenset((drain.lower(), source.lower())))


def describe(model, drain, gate, source, bulk, length):
    return f"{model} gate {gate} bulk {bulk} l={length / 1e-6:g}u between {drain} and {source}"


# schematic

def read_schematic(paths):
    subcircuits = {}
    globals_scope = {}
    current = None
    for path in paths:
        with open(path) as handle:
            text = handle.read()
        for body, _ in logical_lines(text):
            if not body or body.startswith("*"):
                continue
            tokens = tokens_of(body)
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                positional, defaults = split_element(tokens)
                current = {"name": positional[0], "ports": positional[1:], "defaults": defaults, "instances": []}
                subcircuits[positional[0].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword == ".param":
                _, values = split_element(tokens)
                if current is None:
                    for name, value in values.items():
                        globals_scope[name] = evaluate(value, globals_scope)
                else:
                    current["defaults"].update(values)
            elif keyword.startswith("x") and current is not None:
                positional, parameters = split_element(tokens)
                current["instances"].append({"name": tokens[0], "nets": positional[:-1], "model": positional[-1],
                                             "parameters": parameters})
    return subcircuits, globals_scope


def flatten(subcircuits, globals_scope, top):
    """Schematic MOS devices and other kit devices of the top cell, with flattened names and nets."""
    if top.lower() not in subcircuits:
        raise MergeError(f"the schematic has no subcircuit {top}")
    devices = []
    others = []

    def walk(cell, path, net_map, overrides, depth):
        if depth > 20:
            raise MergeError(f"subcircuit {cell['name']} instantiates itself")
        scope = dict(globals_scope)
        for name, value in cell["defaults"].items():
            scope[name] = evaluate(value, scope)
        scope.update(overrides)

        def flat_net(net):
            if net == "0" or net.lower() in net_map:
                return net_map.get(net.lower(), net)
            return "_".join(path + [net])

        for instance in cell["instances"]:
            nets = [flat_net(net) for net in instance["nets"]]
            flat_path = path + [instance["name"]]
            model = instance["model"].lower()
            if model in subcircuits:
                child = subcircuits[model]
                if len(nets) != len(child["ports"]):
                    raise MergeError(f"{'_'.join(flat_path)} has {len(nets)} nets for the "
                                     f"{len(child['ports'])} ports of {child['name']}")
                child_map = {port.lower(): net for port, net in zip(child["ports"], nets)}
                child_overrides = {name: evaluate(value, scope) for name, value in instance["parameters"].items()}
                walk(child, flat_path, child_map, child_overrides, depth + 1)
            elif model in MOS_MODELS:
                if len(nets) != 4:
                    raise MergeError(f"{'_'.join(flat_path)} has {len(nets)} nets, a MOS device needs d g s b")
                values = {name: evaluate(value, scope) for name, value in instance["parameters"].items()}
                if "w" not in values or "l" not in values:
                    raise MergeError(f"{'_'.join(flat_path)} gives no w or no l")
                devices.append({"name": "_".join(flat_path), "model": instance["model"], "nets": nets,
                                "width": values["w"] * values.get("m", 1.0), "length": values["l"],
                                "fingers": round(values.get("ng", 1.0) * values.get("m", 1.0))})
            else:
                others.append({"name": "_".join(flat_path), "model": instance["model"], "nets": nets})

    walk(subcircuits[top.lower()], [], {}, {}, 0)
    return devices, others


# extraction

def read_extraction(path):
    with open(path) as handle:
        lines = logical_lines(handle.read())
    header = None
    entries = []
    for body, raw in lines:
        tokens = tokens_of(body) if body else []
        kind = "other"
        if tokens and tokens[0].lower() == ".subckt":
            kind = "header"
            header = tokens[1]
        elif tokens and tokens[0][0] in "Xx":
            positional = split_element(tokens)[0]
            if positional and positional[-1].lower() in MOS_MODELS:
                kind = "finger"
        elif tokens and tokens[0][0] in "Cc" and len(tokens) == 4 and number(tokens[3]) is not None:
            kind = "capacitor"
        entries.append({"kind": kind, "tokens": tokens, "raw": raw})
    if header is None:
        raise MergeError(f"{path} has no .subckt line")
    return header, entries


def finger_of(entry):
    positional, parameters = split_element(entry["tokens"])
    name = entry["tokens"][0]
    if len(positional) != 5:
        raise MergeError(f"finger {name} has {len(positional) - 1} nets, expected d g s b")
    unknown = sorted(set(parameters) - FINGER_PARAMETERS)
    if unknown:
        raise MergeError(f"finger {name} carries {', '.join(unknown)}, which the merge does not sum")
    values = {key: number(value) for key, value in parameters.items()}
    for key in ("w", "l"):
        if values.get(key) is None:
            raise MergeError(f"finger {name} gives no {key}")
    drain, gate, source, bulk, model = positional
    return {"name": name, "model": model, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "values": values, "key": key_of(model, drain, gate, source, bulk, values["l"])}


def merged_line(device, fingers):
    """One instance for the fingers of a device, in the device's drain and source orientation."""
    sums = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
    swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
    first = None
    for finger in fingers:
        swapped = finger["drain"].lower() != device["nets"][0].lower()
        for key in sums:
            sums[key] += finger["values"].get(swap[key] if swapped else key) or 0.0
        if first is None:
            ends = (finger["source"], finger["drain"]) if swapped else (finger["drain"], finger["source"])
            first = (ends[0], finger["gate"], ends[1], finger["bulk"])
    width = sum(finger["values"]["w"] for finger in fingers)
    fields = [device["name"], *first, fingers[0]["model"]]
    fields += [f"{key}={format_value(value, UNITS[key])}" for key, value in sums.items()]
    fields += [f"w={format_value(width, 'u')}", f"l={format_value(fingers[0]['values']['l'], 'u')}",
               f"ng={len(fingers)}", "pre_layout=0"]
    return " ".join(fields), width


def merge(extraction_path, schematic_paths, output_path):
    header, entries = read_extraction(extraction_path)
    subcircuits, globals_scope = read_schematic(schematic_paths)
    devices, others = flatten(subcircuits, globals_scope, header)
    report(f"schematic {header}: {len(devices)} MOS devices, {len(others)} other kit devices")

    # group fingers
    fingers = [finger_of(entry) for entry in entries if entry["kind"] == "finger"]
    capacitors = [entry for entry in entries if entry["kind"] == "capacitor"]
    kept = [entry for entry in entries if entry["kind"] == "other" and entry["tokens"]
            and entry["tokens"][0][0] not in "*."]
    report(f"read {len(fingers)} MOS fingers, {len(capacitors)} capacitors and {len(kept)} other elements "
           f"from {extraction_path}")
    groups = {}
    for finger in fingers:
        groups.setdefault(finger["key"], []).append(finger)

    # match groups to devices
    candidates = {}
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        candidates.setdefault(key_of(device["model"], drain, gate, source, bulk, device["length"]), []).append(device)
    problems = []
    assigned = {}
    for key, members in groups.items():
        names = ", ".join(finger["name"] for finger in members[:4]) + (" ..." if len(members) > 4 else "")
        first = members[0]
        text = describe(first["model"], first["drain"], first["gate"], first["source"], first["bulk"],
                        first["values"]["l"])
        found = candidates.get(key, [])
        if not found:
            problems.append(f"{len(members)} fingers ({names}) of {text} match no schematic device")
        elif len(found) > 1:
            problems.append(f"{len(members)} fingers ({names}) of {text} match "
                            f"{', '.join(device['name'] for device in found)}")
        else:
            assigned[found[0]["name"]] = members
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        key = key_of(device["model"], drain, gate, source, bulk, device["length"])
        if device["name"] not in assigned and len(candidates[key]) == 1:
            text = describe(device["model"], drain, gate, source, bulk, device["length"])
            problems.append(f"schematic device {device['name']} ({text}) has no extracted fingers")

    # merge fingers
    merged = []
    finger_count_notes = []
    for device in devices:
        if device["name"] not in assigned:
            continue
        line, width = merged_line(device, assigned[device["name"]])
        if abs(width - device["width"]) > WIDTH_TOLERANCE * device["width"]:
            problems.append(f"{device['name']} has {format_value(width, 'u')} of extracted width against "
                            f"{format_value(device['width'], 'u')} in the schematic")
        count = len(assigned[device["name"]])
        if count != device["fingers"]:
            finger_count_notes.append(f"{device['name']} {count} against ng={device['fingers']}")
        merged.append(line)
    if problems:
        raise MergeError("\n".join(problems))
    report(f"merged {len(fingers)} fingers into {len(merged)} devices")
    if finger_count_notes:
        report(f"finger counts differ from the schematic: {'; '.join(finger_count_notes)}")

    # sum capacitors
    totals = {}
    for entry in capacitors:
        name, first_net, second_net, value = entry["tokens"]
        pair = frozenset((first_net.lower(), second_net.lower()))
        if pair not in totals:
            totals[pair] = {"name": name, "nets": (first_net, second_net), "value": 0.0, "entries": []}
        totals[pair]["value"] += number(value)
        totals[pair]["entries"].append(entry)
    report(f"summed {len(capacitors)} capacitors into {len(totals)}")

    # report other devices
    kit_models = {}
    for entry in kept:
        if entry["tokens"][0][0] in "Xx":
            model = split_element(entry["tokens"])[0][-1]
            kit_models[model] = kit_models.get(model, 0) + 1
    schematic_models = {}
    for other in others:
        schematic_models[other["model"]] = schematic_models.get(other["model"], 0) + 1
    for model in sorted(set(kit_models) | set(schematic_models)):
        report(f"kept {kit_models.get(model, 0)} {model} lines as extracted, "
               f"{schematic_models.get(model, 0)} in the schematic")

    # write merged netlist
    firsts = {id(total["entries"][0]): total for total in totals.values()}
    output = [f"* {header}, generated by scripts/merge_extraction.py from Magic's extraction "
              f"{extraction_path}"]
    for entry in entries:
        if entry["kind"] == "finger":
            continue
        if entry["kind"] == "capacitor":
            total = firsts.get(id(entry))
            if total and len(total["entries"]) == 1:
                output.extend(entry["raw"])
            elif total:
                output.append(f"{total['name']} {total['nets'][0]} {total['nets'][1]} {total['value']:.6g}")
            continue
        output.extend(entry["raw"])
        if entry["kind"] == "header":
            output.extend(merged)
    folder = os.path.dirname(output_path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(output_path, "w") as handle:
        handle.write("\n".join(output) + "\n")
    report(f"wrote {output_path}: {len(merged)} MOS devices, {len(totals)} capacitors")


def main():
    parser = argparse.ArgumentParser(description="Merge Magic's extracted MOS fingers into schematic devices.")
    parser.add_argument("extraction", help="Magic's flat extracted netlist")
    parser.add_argument("schematic", nargs="+", help="schematic files of the cell and its subcircuits")
    parser.add_argument("output", help="merged netlist to write")
    arguments = parser.parse_args()
    try:
        merge(arguments.extraction, arguments.schematic, arguments.output)
    except (MergeError, OSError) as error:
        for line in str(error).splitlines():
            print(f"merge_extraction: {line}", file=sys.stderr)

        # Remove an older merge so that no bench runs it against a changed layout.
        if os.path.exists(arguments.output):
            os.remove(arguments.output)
            print(f"merge_extraction: removed the older {arguments.output}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
