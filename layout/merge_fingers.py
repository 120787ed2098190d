#!/usr/bin/env python3
import argparse
import ast
import operator
import re
import sys
from collections import defaultdict
from pathlib import Path

SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
    "a": 1e-18,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
NUMBER_IN_EXPRESSION = re.compile(
    r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])(?![\w.])", re.IGNORECASE
)
OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.Pow: operator.pow,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}
DIFFUSION = {"ad": "as", "pd": "ps"}  # drain parameter and its source twin
TOLERANCE = 1e-6  # relative, for widths read back from rounded SPICE numbers


class MergeError(Exception):
    pass


# NUMBERS
def parse_number(text):
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def format_number(value):
    for exponent, suffix in ((-6, "u"), (-9, "n"), (-12, "p"), (-15, "f")):
        if abs(value) >= 10.0**exponent:
            return f"{value / 10.0**exponent:.6g}{suffix}"
    return f"{value:.6g}"


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def evaluate(text, scope):
    """Value of a SPICE number or of a braced expression over the parameters in scope."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    else:
        try:
            return parse_number(text)
        except ValueError:
            pass
    text = NUMBER_IN_EXPRESSION.sub(lambda match: repr(parse_number(match.group(0))), text)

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

    try:
        return walk(ast.parse(text, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise MergeError(f"cannot evaluate {text} ({error})") from None


def split_tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{]|\{[^}]*\})+", line)


def split_instance(tokens):
    """Positional tokens and the key=value parameters that follow them."""
    positional = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or key.lower() in parameters:
                raise ValueError(token)
            parameters[key.lower()] = value
        elif parameters:
            raise ValueError(token)
        else:
            positional.append(token)
    return positional, parameters


# SCHEMATIC
def read_schematic_lines(path, lines=None, seen=None):
    lines = [] if lines is None else lines
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return lines
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise MergeError(f"{path}: cannot read the schematic ({error.strerror})") from None

    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{path}: continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
            continue
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("\"'")
            read_schematic_lines(path.parent / name, lines, seen)
            continue
        lines.append(line.strip().lower())
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in read_schematic_lines(path):
        tokens = split_tokens(line)
        if tokens[0] == ".subckt":
            try:
                positional, defaults = split_instance(tokens[1:])
            except ValueError as error:
                raise MergeError(f"{path}: garbled subcircuit header near {error}") from None
            current = {"ports": positional[1:], "defaults": defaults, "body": []}
            subcircuits[positional[0]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            current["body"].append(tokens)
    return subcircuits


def rf_cells(subcircuits, cell):
    """The rfmode=1 devices of the flattened cell, with nets named as the extraction names them."""
    if cell not in subcircuits:
        raise MergeError(f"the schematic has no subcircuit {cell}")
    found = []

    def descend(name, nets, scope, prefix):
        subcircuit = subcircuits[name]
        local = dict(scope)
        for tokens in subcircuit["body"]:
            if tokens[0] == ".param":
                for token in tokens[1:]:
                    key, _, value = token.partition("=")
                    local[key] = evaluate(value, local)

        def net(node):
            if node in nets:
                return nets[node]
            if node in ("0", "gnd"):
                return node
            return prefix + node

        for tokens in subcircuit["body"]:
            if not tokens[0].startswith("x"):
                continue
            try:
                positional, parameters = split_instance(tokens)
            except ValueError as error:
                raise MergeError(f"schematic: garbled instance {tokens[0]} near {error}") from None
            model = positional[-1]
            nodes = [net(node) for node in positional[1:-1]]
            if model in subcircuits:
                inner = subcircuits[model]
                inner_scope = {key: evaluate(value, {}) for key, value in inner["defaults"].items()}
                inner_scope.update({key: evaluate(value, local) for key, value in parameters.items()})
                descend(model, dict(zip(inner["ports"], nodes)), inner_scope, f"{prefix}{tokens[0]}_")
                continue
            if "rfmode" not in parameters or evaluate(parameters["rfmode"], local) != 1:
                continue
            if "m" in parameters and evaluate(parameters["m"], local) != 1:
                raise MergeError(f"schematic: {prefix}{tokens[0]} has m, give each RF cell its own instance")
            if len(nodes) != 4:
                raise MergeError(f"schematic: {prefix}{tokens[0]} has {len(nodes)} nodes, not 4")
            if "w" not in parameters or "l" not in parameters:
                raise MergeError(f"schematic: {prefix}{tokens[0]} needs w and l")
            found.append(
                {
                    "name": prefix + tokens[0],
                    "model": model,
                    "nodes": nodes,
                    "w": evaluate(parameters["w"], local),
                    "l": evaluate(parameters["l"], local),
                    "ng": round(evaluate(parameters.get("ng", "1"), local)),
                }
            )

    top = subcircuits[cell]
    defaults = {key: evaluate(value, {}) for key, value in top["defaults"].items()}
    descend(cell, {port: port for port in top["ports"]}, defaults, "")
    return found


# EXTRACTED NETLIST
def read_extracted(path):
    """Logical lines of the extracted netlist, each with its raw text and, for a device, its fields."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MergeError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    if not text.strip():
        raise MergeError(f"{path}: the extracted netlist is empty")

    entries = []
    for number, raw in enumerate(text.splitlines(keepends=True), 1):
        if raw.startswith("+"):
            if not entries or entries[-1]["kind"] != "device":
                raise MergeError(f"{path}:{number}: continuation line with no device before it")
            entries[-1]["raw"] += raw
            entries[-1]["text"] += " " + raw[1:].strip()
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            kind = "comment"
        elif stripped.lower().startswith((".subckt", ".ends")):
            kind = stripped.split()[0].lower()
        elif stripped.startswith("."):
            raise MergeError(f"{path}:{number}: unexpected directive: {stripped}")
        else:
            kind = "device"
        entries.append({"kind": kind, "raw": raw, "text": stripped, "line": number})

    subckts = [entry for entry in entries if entry["kind"] == ".subckt"]
    if len(subckts) != 1 or not any(entry["kind"] == ".ends" for entry in entries):
        raise MergeError(f"{path}: expected exactly one .subckt with its .ends, found {len(subckts)}")
    if not any(entry["kind"] == "device" for entry in entries):
        raise MergeError(f"{path}: the extracted netlist holds no devices")

    for entry in entries:
        if entry["kind"] == "device":
            parse_device(entry, path)
    return entries, subckts[0]["text"].split()[1].lower()


def parse_device(entry, path):
    where = f"{path}:{entry['line']}"
    try:
        positional, parameters = split_instance(entry["text"].split())
    except ValueError as error:
        raise MergeError(f"{where}: garbled device line near '{error}': {entry['text']}") from None

    letter = positional[0][0].lower()
    if letter in "rc":
        if len(positional) != 4 or parameters:
            raise MergeError(f"{where}: garbled device line: {entry['text']}")
        values = [positional[3]]
    elif letter == "x":
        if len(positional) < 3:
            raise MergeError(f"{where}: garbled device line: {entry['text']}")
        values = list(parameters.values())
    else:
        raise MergeError(f"{where}: unexpected device: {entry['text']}")

    for value in values:
        try:
            parse_number(value)
        except ValueError:
            raise MergeError(f"{where}: garbled value '{value}': {entry['text']}") from None

    entry["name"] = positional[0]
    entry["nodes"] = [node.lower() for node in positional[1:-1]] if letter == "x" else positional[1:3]
    entry["model"] = positional[-1].lower() if letter == "x" else letter
    entry["parameters"] = parameters


def is_rf_finger(entry):
    if entry["kind"] != "device" or "rfmode" not in entry["parameters"]:
        return False
    return parse_number(entry["parameters"]["rfmode"]) == 1


def group_key(model, nodes, length):
    drain, gate, source, bulk = nodes
    return (model, gate, bulk, frozenset((drain, source)), round(length * 1e12))


def describe(key):
    model, gate, bulk, channel, _ = key
    return f"{model} with gate {gate} between {' and '.join(sorted(channel))}"


# MERGE
def merge(extracted_path, schematic_path):
    entries, cell = read_extracted(extracted_path)

    # Fingers per cell come from the schematic, whose w and ng the layout script draws, and to which LVS
    # holds the drawn widths. Counting gates in the GDS would need the layout's geometry and still could
    # not place a flat finger in its cell. LVS compares total width only, so a row redrawn with another
    # finger count needs the schematic's ng changed with it.
    cells = defaultdict(list)
    for device in rf_cells(read_subcircuits(schematic_path), cell):
        cells[group_key(device["model"], device["nodes"], device["l"])].append(device)

    fingers = defaultdict(list)
    for entry in entries:
        if not is_rf_finger(entry):
            continue
        if len(entry["nodes"]) != 4:
            raise MergeError(f"{extracted_path}:{entry['line']}: RF device with {len(entry['nodes'])} nodes, not 4")
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in entry["parameters"]]
        if missing:
            raise MergeError(f"{extracted_path}:{entry['line']}: RF device without {', '.join(missing)}")
        if "m" in entry["parameters"] and parse_number(entry["parameters"]["m"]) != 1:
            raise MergeError(f"{extracted_path}:{entry['line']}: RF device with m")
        if entry["nodes"][0] == entry["nodes"][2]:
            raise MergeError(f"{extracted_path}:{entry['line']}: RF device with drain and source on one net")
        length = parse_number(entry["parameters"]["l"])
        fingers[group_key(entry["model"], entry["nodes"], length)].append(entry)

    for key in cells.keys() - fingers.keys():
        raise MergeError(f"the schematic's RF cells ({describe(key)}) have no fingers in {extracted_path}")
    for key in fingers.keys() - cells.keys():
        raise MergeError(f"RF fingers in {extracted_path} ({describe(key)}) match no RF cell of the schematic")

    merged = {}
    for key, group in fingers.items():
        merged[id(group[0])] = merge_group(key, group, cells[key])

    lines = []
    for entry in entries:
        if not is_rf_finger(entry):
            lines.append(entry["raw"] if entry["raw"].endswith("\n") else entry["raw"] + "\n")
        elif id(entry) in merged:
            lines.extend(merged[id(entry)])
    return "".join(lines)


def merge_group(key, group, schematic):
    sizes = {(device["w"], device["ng"]) for device in schematic}
    if len(sizes) != 1:
        raise MergeError(f"RF cells of several sizes share their nets ({describe(key)}), so fingers cannot be assigned")
    cell_width, cell_fingers = sizes.pop()
    count = len(schematic)

    finger_count = sum(round(parse_number(entry["parameters"].get("ng", "1"))) for entry in group)
    width = sum(parse_number(entry["parameters"]["w"]) for entry in group)
    if finger_count % cell_fingers:
        raise MergeError(
            f"{finger_count} fingers ({describe(key)}) are not a whole number of drawn cells of {cell_fingers}"
        )
    if not close(width, count * cell_width):
        raise MergeError(
            f"total width {format_number(width)} ({describe(key)}) differs from the schematic's "
            f"{format_number(count * cell_width)}"
        )
    if finger_count != count * cell_fingers:
        raise MergeError(
            f"{finger_count // cell_fingers} drawn cells ({describe(key)}) where the schematic has {count}"
        )

    # Sum each diffusion to the net it sits on, whichever end of a finger is called drain
    totals = defaultdict(float)
    for entry in group:
        drain, _, source, _ = entry["nodes"]
        for drain_key, source_key in DIFFUSION.items():
            totals[drain, drain_key] += parse_number(entry["parameters"][drain_key])
            totals[source, drain_key] += parse_number(entry["parameters"][source_key])

    # Fingers on the same nets cannot be told apart in a flat netlist, so every cell gets an equal
    # share of the sums, which is exact for the identical cells of a row.
    template = group[0]
    lines = []
    for device in schematic:
        drain, gate, source, bulk = device["nodes"]
        values = {
            "ad": totals[drain, "ad"] / count,
            "pd": totals[drain, "pd"] / count,
            "as": totals[source, "ad"] / count,
            "ps": totals[source, "pd"] / count,
            "w": cell_width,
        }
        parameters = []
        for name, value in template["parameters"].items():
            if name == "ng":
                continue
            parameters.append(f"{name}={format_number(values[name]) if name in values else value}")
            if name == "l":
                parameters.append(f"ng={cell_fingers}")
        name = "X" + device["name"][1:]
        lines.append(f"{name} {drain} {gate} {source} {bulk} {template['model']} {' '.join(parameters)}\n")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Merge the RF fingers of an extracted netlist into the drawn cells.")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("schematic", help="the cell's schematic, with its includes")
    parser.add_argument("output")
    arguments = parser.parse_args()

    try:
        text = merge(arguments.extracted, arguments.schematic)
    except MergeError as error:
        sys.exit(f"merge_fingers: {error}")

    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)


if __name__ == "__main__":
    main()
