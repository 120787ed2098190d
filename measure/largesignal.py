import re
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import numpy as np

from .errors import MeasureError

COMPRESSION_DB = 1.0
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
GROUNDS = ("0", "gnd")
DEPTH_LIMIT = 50


@dataclass(frozen=True)
class Compression:
    input_dbm: float
    small_signal_db: float
    lower_bound: bool  # no level compressed by 1 dB, so input_dbm is the highest level run

    @property
    def output_dbm(self):
        return self.input_dbm + self.small_signal_db - COMPRESSION_DB


@dataclass(frozen=True)
class Stress:
    device: str
    volts: float
    terminals: tuple[str, str]  # such as ("g", "b")
    nodes: tuple[str, str]
    time: float


# INPUT 1 DB COMPRESSION

def input_p1db(points):
    """Input level at which the gain has fallen 1 dB below that of the lowest level."""
    try:
        table = np.array([(float(level), float(gain)) for level, gain in points], dtype=float)
    except (TypeError, ValueError) as reason:
        raise MeasureError(f"P1dB needs (level dBm, gain dB) pairs ({reason})") from reason
    if table.shape[0] < 3:
        raise MeasureError(f"P1dB needs at least 3 levels, got {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise MeasureError("P1dB levels or gains contain NaN or infinite values")
    levels, gains = table[:, 0], table[:, 1]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError(f"P1dB levels must rise without repeats, got {levels.tolist()}")

    small_signal = gains[0]
    compression = small_signal - gains
    expanded = np.nonzero(compression < -COMPRESSION_DB)[0]
    if expanded.size:
        level = levels[expanded[0]]
        raise MeasureError(f"the gain at {level:g} dBm is {-compression[expanded[0]]:.2f} dB above the lowest level's, "
                           "so the 1 dB point is undecided")

    over = np.nonzero(compression >= COMPRESSION_DB)[0]
    if over.size == 0:
        return Compression(float(levels[-1]), float(small_signal), True)
    first = over[0]
    if over.size != levels.size - first:
        back = levels[first + np.nonzero(compression[first:] < COMPRESSION_DB)[0][0]]
        raise MeasureError(f"the gain is 1 dB down at {levels[first]:g} dBm but back within 1 dB at {back:g} dBm, "
                           "so the 1 dB point is not bracketed once")

    # The fall of the voltage gain is taken as a straight line in input power between the two levels
    # that bracket it. A third-order term makes it exactly that, and on the drawn cells levels 4 dB
    # apart read the point within 0.05 dB, where a straight line in dB read it up to 0.4 dB low.
    below = first - 1
    fall = 1 - 10 ** (-compression / 20)
    power = 10 ** (levels / 10)
    share = (1 - 10 ** (-COMPRESSION_DB / 20) - fall[below]) / (fall[first] - fall[below])
    level = 10 * np.log10(power[below] + share * (power[first] - power[below]))
    return Compression(float(level), float(small_signal), False)


# BLOCKER

def blocker_loss_db(alone_db, blocked_db):
    """Gain of the wanted tone alone less its gain beside the blocker; positive is a loss."""
    values = np.array([alone_db, blocked_db], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"blocker gains must be finite, got {alone_db!r} and {blocked_db!r}")
    return float(values[0] - values[1])


# NETLIST

def read_netlist(path, depth=0):
    """Text of a deck with its .include files inlined. Kit libraries (.lib) are left out."""
    path = Path(path)
    if depth > DEPTH_LIMIT:
        raise MeasureError(f"{path}: includes nest deeper than {DEPTH_LIMIT}")
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise MeasureError(f"{path}: cannot read ({reason})") from reason

    text = []
    for line in lines:
        fields = line.split(maxsplit=1)
        if len(fields) == 2 and fields[0].lower() in (".include", ".inc"):
            name = fields[1].strip().strip("'\"")
            text.append(read_netlist(path.parent / name, depth + 1))
        else:
            text.append(line)
    return "\n".join(text)


def _statements(text):
    """Lines of a netlist, lower case, continuations joined, comments and control blocks dropped."""
    joined = []
    for line in text.splitlines()[1:]:  # the first line of a deck is its title
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1] += " " + line[1:]
            continue
        joined.append(line)

    statements, control = [], False
    for line in joined:
        line = re.sub(r"\s*=\s*", "=", line.strip().lower())
        if line.startswith(".control"):
            control = True
        elif line.startswith(".endc"):
            control = False
        elif not control:
            statements.append(line.split())
    return statements


def _split_call(fields):
    """Nodes and target of an instance or a subcircuit definition, ahead of its parameters."""
    names = []
    for field in fields:
        if "=" in field or field == "params:":
            break
        names.append(field)
    return names


def mos_terminals(text):
    """Terminal nodes (d, g, s, b) of every sg13_lv MOS, named as ngspice saves the nodes of the flattened deck."""
    subcircuits, top, globals_ = {}, [], set(GROUNDS)
    current = None
    for fields in _statements(text):
        keyword = fields[0]
        if keyword == ".subckt":
            names = _split_call(fields[1:])
            if not names:
                raise MeasureError("a .subckt line has no name")
            current = names[0]
            subcircuits[current] = (names[1:], [])
        elif keyword == ".ends":
            current = None
        elif keyword == ".global":
            globals_.update(fields[1:])
        elif keyword.startswith("x"):
            (subcircuits[current][1] if current else top).append(fields)

    devices = {}

    def expand(calls, prefix, ports, depth):
        if depth > DEPTH_LIMIT:
            raise MeasureError(f"subcircuits nest deeper than {DEPTH_LIMIT} under {prefix}")

        def node(name):
            if name in ports:
                return ports[name]
            if name in globals_:
                return "0" if name in GROUNDS else name
            return prefix + name

        for fields in calls:
            names = _split_call(fields)
            if len(names) < 2:
                raise MeasureError(f"instance {prefix}{fields[0]} names no subcircuit")
            instance, nodes, target = prefix + names[0], names[1:-1], names[-1]
            if target in MOS_MODELS:
                if len(nodes) != len(TERMINALS):
                    raise MeasureError(f"{instance} has {len(nodes)} terminals, a {target} has {len(TERMINALS)}")
                devices[instance] = tuple(node(name) for name in nodes)
            elif target in subcircuits:
                inner, body = subcircuits[target]
                if len(nodes) != len(inner):
                    raise MeasureError(f"{instance} joins {len(nodes)} nodes to {target}, which has {len(inner)} ports")
                expand(body, instance + ".", dict(zip(inner, map(node, nodes))), depth + 1)

    expand(top, "", {}, 0)
    return devices


# TERMINAL VOLTAGES

def _waveform(waveforms, name, length):
    if name == "0":
        return np.zeros(length)
    for key in (f"v({name})", name):
        if key in waveforms:
            return np.asarray(waveforms[key], dtype=float)
    return None


def terminal_stress(devices, waveforms):
    """Largest voltage between any two terminals of each device, and the worst device.

    waveforms maps saved node names, bare or as v(name), to samples on one time scale ("time").
    """
    if not devices:
        raise MeasureError("no sg13_lv MOS device in the netlist")
    if "time" not in waveforms:
        raise MeasureError("the waveforms have no time scale")
    time = np.asarray(waveforms["time"], dtype=float)

    missing = {}
    for device, nodes in devices.items():
        for terminal, name in zip(TERMINALS, nodes):
            if _waveform(waveforms, name, time.size) is None:
                missing.setdefault(name, f"{device} {terminal}")
    if missing:
        listed = ", ".join(f"{name} ({where})" for name, where in sorted(missing.items())[:5])
        raise MeasureError(f"{len(missing)} device terminals have no waveform: {listed}")

    stresses, pairs = {}, {}
    for device, nodes in devices.items():
        best = None
        for (first, second) in combinations(range(len(TERMINALS)), 2):
            key = (nodes[first], nodes[second])
            if key not in pairs:
                difference = np.abs(_waveform(waveforms, key[0], time.size) - _waveform(waveforms, key[1], time.size))
                if not np.all(np.isfinite(difference)):
                    raise MeasureError(f"the waveforms of {key[0]} or {key[1]} hold NaN or infinite values")
                index = int(np.argmax(difference))
                pairs[key] = (float(difference[index]), float(time[index]))
            volts, when = pairs[key]
            if best is None or volts > best.volts:
                best = Stress(device, volts, (TERMINALS[first], TERMINALS[second]), key, when)
        stresses[device] = best

    worst = max(stresses.values(), key=lambda stress: stress.volts)
    return stresses, worst
