import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines of a SPICE netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def split_parameters(fields):
    """Positional fields and name=value parameters of one line."""
    positional, parameters = [], {}
    for field in fields:
        if "=" in field:
            name, value = field.split("=", 1)
            parameters[name.lower()] = value
        else:
            positional.append(field)
    return positional, parameters


class Subcircuit:
    def __init__(self, name, ports, parameters, elements):
        self.name = name
        self.ports = ports
        self.parameters = parameters
        self.elements = elements

    def element(self, name):
        for line in self.elements:
            if line.split()[0].lower() == name.lower():
                return line
        raise NetlistError(f"{self.name} has no element {name}")


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current:
                raise NetlistError(f".subckt {fields[1]} opens inside {current.name}")
            positional, parameters = split_parameters(fields[2:])
            current = Subcircuit(fields[1].lower(), [port.lower() for port in positional], parameters, [])
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends with no .subckt")
            found[current.name] = current
            current = None
        elif current:
            current.elements.append(line)
    if current:
        raise NetlistError(f".subckt {current.name} never ends")
    return found


def read_subcircuit(path, name):
    found = subcircuits(Path(path).read_text())
    if name.lower() not in found:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    return found[name.lower()]


def instance(subcircuit, name):
    """Nodes, cell and parameters of one X line of a subcircuit."""
    positional, parameters = split_parameters(subcircuit.element(name).split())
    return positional[1:-1], positional[-1].lower(), parameters


def piece(cell, names, ports, title, parameters=None):
    """A subcircuit holding some elements of a cell, with the cell's parameters set as one instance sets them.

    Nets of those elements that are not in ports stay inside the piece.
    """
    values = dict(cell.parameters)
    for key, value in (parameters or {}).items():
        if key not in values:
            raise NetlistError(f"{cell.name} has no parameter {key}")
        values[key] = value
    lines = []
    for name in names:
        pattern = re.compile(name, re.IGNORECASE)
        matched = [line for line in cell.elements if pattern.fullmatch(line.split()[0])]
        if not matched:
            raise NetlistError(f"{cell.name} has no element matching {name}")
        lines += matched
    header = " ".join([".subckt", title] + list(ports) + [f"{key}={value}" for key, value in values.items()])
    return "\n".join([header] + lines + [f".ends {title}"]) + "\n"


def without_includes(path):
    """A netlist's text with its .include lines dropped, for decks that get the cells elsewhere."""
    return "".join(line + "\n" for line in Path(path).read_text().splitlines()
                   if not line.lstrip().lower().startswith(".include"))
