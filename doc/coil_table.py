import math
import re
import sys
from pathlib import Path

TOP = "tyrian_twopath"
CORE = "lna_core"
COIL = "coil"

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$")
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:e[-+]?\d+)?(?:meg|[fpnumkgt])?|\.\d+(?:e[-+]?\d+)?(?:meg|[fpnumkgt])?)|([a-z_]\w*)|([-+*/()]))")


class NetlistError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is no number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def evaluate(expression, names, where):
    """Value of a .param expression of numbers, the four operations and the given names."""
    python = []
    position = 0
    text = expression.strip().strip("{}'")
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise NetlistError(f"{where}: cannot read {expression!r}")
        value, name, operator = match.groups()
        if value:
            python.append(repr(number(value, where)))
        elif name:
            if name not in names:
                raise NetlistError(f"{where}: {expression!r} uses {name}, which is no parameter")
            python.append(repr(names[name]))
        else:
            python.append(operator)
        position = match.end()
    try:
        return float(eval(" ".join(python), {"__builtins__": {}}))  # only numbers and operators reach here
    except (SyntaxError, ZeroDivisionError, TypeError) as error:
        raise NetlistError(f"{where}: cannot evaluate {expression!r} ({error})") from None


def logical_lines(path, seen=None):
    """(where, line) of a deck and the decks it includes, comments dropped and continuations joined."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise NetlistError(f"no file {path}")
    lines = []
    for number_, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.split(";")[0].split(" $ ")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number_}: a continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
            continue
        lines.append((f"{path}:{number_}", text))
    found = []
    for where, text in lines:
        if text.startswith(".include") or text.startswith(".inc "):
            parts = text.split(None, 1)
            if len(parts) != 2:
                raise NetlistError(f"{where}: .include names no file")
            found += logical_lines(path.parent / parts[1].strip("\"'"), seen)
        else:
            found.append((where, text))
    return found


def parameters(tokens, where):
    found = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"{where}: {token!r} is no name=value")
        found[name] = value
    return found


def subcircuits(lines):
    """Ports, default parameters and body of every .subckt."""
    found = {}
    current = None
    for where, text in lines:
        tokens = re.sub(r"\s*=\s*", "=", text).split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt with no name")
            current = tokens[1]
            if current in found:
                raise NetlistError(f"{where}: .subckt {current} is defined twice")
            ports = [token for token in tokens[2:] if "=" not in token]
            defaults = parameters([token for token in tokens[2:] if "=" in token], where)
            found[current] = {"ports": ports, "defaults": defaults, "body": [], "where": where}
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            current = None
        elif current is not None:
            found[current]["body"].append((where, tokens))
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def instance(where, tokens, circuits):
    """Nodes, subcircuit and parameters of an X line."""
    plain = [token for token in tokens[1:] if "=" not in token]
    if not plain:
        raise NetlistError(f"{where}: {tokens[0]} names no subcircuit")
    nodes, name = plain[:-1], plain[-1]
    if name not in circuits:
        raise NetlistError(f"{where}: {tokens[0]} is an instance of {name}, which no .subckt defines")
    ports = circuits[name]["ports"]
    if len(nodes) != len(ports):
        raise NetlistError(f"{where}: {tokens[0]} has {len(nodes)} nodes where {name} has {len(ports)} ports")
    if tokens.index(name) != len(nodes) + 1:
        raise NetlistError(f"{where}: {tokens[0]} has parameters among its nodes")
    given = parameters(tokens[len(nodes) + 2:], where)
    unknown = [key for key in given if key not in circuits[name]["defaults"]]
    if unknown:
        raise NetlistError(f"{where}: {name} has no parameter {', '.join(unknown)}")
    return nodes, name, dict(circuits[name]["defaults"], **given)


def series_resistance(circuit):
    """The .param expression that sets the coil's series resistor."""
    params = {}
    for where, tokens in circuit["body"]:
        if tokens[0] == ".param":
            params.update({key: (where, value) for key, value in parameters(tokens[1:], where).items()})
    resistors = [(where, tokens) for where, tokens in circuit["body"] if tokens[0].startswith("r")]
    if len(resistors) != 1 or len(resistors[0][1]) < 4:
        raise NetlistError(f"{circuit['where']}: {COIL} must hold exactly one series resistor")
    where, tokens = resistors[0]
    value = tokens[3].strip("{}'")
    if value in params:
        return params[value]
    return where, value


def coils(top):
    circuits = subcircuits(logical_lines(top))
    for name in (TOP, CORE, COIL):
        if name not in circuits:
            raise NetlistError(f"{top} and its includes define no .subckt {name}")
    if len(circuits[COIL]["ports"]) != 2:
        raise NetlistError(f"{circuits[COIL]['where']}: {COIL} must have two ports")
    resistance_where, resistance = series_resistance(circuits[COIL])

    core = None
    found = []
    for where, tokens in circuits[TOP]["body"]:
        if not tokens[0].startswith("x"):
            raise NetlistError(f"{where}: {tokens[0]} is not a subcircuit instance")
        nodes, name, params = instance(where, tokens, circuits)
        if name == CORE:
            if core is not None:
                raise NetlistError(f"{where}: a second {CORE}")
            core = nodes
        elif name == COIL:
            found.append((where, tokens[0], nodes, params))
        else:
            raise NetlistError(f"{where}: {tokens[0]} is an instance of {name}, neither {CORE} nor {COIL}")
    if core is None:
        raise NetlistError(f"{TOP} holds no {CORE}")
    if not found:
        raise NetlistError(f"{TOP} holds no {COIL}")

    ports = circuits[CORE]["ports"]
    rows = []
    for where, name, nodes, params in found:
        inductance = number(params["l"], where)
        frequency = number(params["f_q"], where)
        if inductance <= 0 or frequency <= 0:
            raise NetlistError(f"{where}: {name} needs a positive l and f_q")
        series = evaluate(resistance, {"l": inductance, "f_q": frequency}, resistance_where)
        if series <= 0:
            raise NetlistError(f"{resistance_where}: the series resistance of {name} is not positive")
        joined = []
        for node in nodes:
            at = [port for port, net in zip(ports, core) if net == node]
            if len(at) != 1:
                raise NetlistError(f"{where}: {name} node {node} meets {len(at)} ports of {CORE}, not one")
            joined.append(at[0])
        quality = 2 * math.pi * frequency * inductance / series
        rows.append((name[1:].capitalize(), inductance, series, quality, frequency, joined))
    return rows


def table(top, rows):
    lines = [f"<!-- Printed by doc/coil_table.py from {top}, the {COIL} model and the port order of {CORE}. -->",
             "| Coil | Inductance (nH) | Series R (ohm) | Q | At (GHz) | Core ports |",
             "|---|---|---|---|---|---|"]
    for name, inductance, series, quality, frequency, joined in rows:
        ports = ", ".join(f"`{port}`" for port in joined)
        lines.append(f"| {name} | {inductance * 1e9:g} | {series:.2f} | {quality:.3g} | {frequency * 1e-9:g} | {ports} |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 1:
        print("usage: coil_table.py NETLIST", file=sys.stderr)
        return 2
    try:
        print(table(argv[0], coils(argv[0])), end="")
    except NetlistError as error:
        print(f"coil_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
