import numpy as np

from measure import read_wrdata

from . import netlist, spice
from .netlist import instance, piece, read_subcircuit

REFERENCE_AMPS = 100e-6
SWEEP_POINTS = 21
SWEEP_SPAN = 0.04  # V either side of the bias point, at each terminal
SWEEP_STEPS = 10
TONE_SPACING = 20e6


class Band:
    def __init__(self, name, idle, centre, low, high, band_high):
        self.name = name
        self.idle = idle
        self.centre = centre
        self.low = low
        self.high = high
        self.band_high = band_high

    @property
    def path(self):
        return "X" + self.name

    @property
    def idle_path(self):
        return "X" + self.idle

    @property
    def frequencies(self):
        return np.linspace(self.low, self.high, SWEEP_POINTS)


BANDS = {
    "lb": Band("lb", "hb", 2.4e9, 2.3e9, 2.5e9, False),
    "hb": Band("hb", "lb", 4.0e9, 3.0e9, 5.0e9, True),
}


class Design:
    """The cells that signoff hands over, and how the schematic core and the macro place them."""

    def __init__(self, root, cells_path):
        self.root = root
        self.cells = netlist.subcircuits(cells_path.read_text())
        for name in ("input_path", "cascode", "buffer", "bias", "bypass"):
            if name not in self.cells:
                raise netlist.NetlistError(f"{cells_path} holds no {name}; list it in the model bench's cell")
        self.core = read_subcircuit(root / "circuit/lna_core.sp", "lna_core")
        self.macro = read_subcircuit(root / "circuit/tyrian_twopath.sp", "tyrian_twopath")

    def parameters(self, name):
        return instance(self.core, name)[2]

    def coil(self, name):
        return instance(self.macro, name)[2]

    def schematic_macro(self):
        """The schematic core and the macro under other names, built from the cells listed in the bench."""
        core = self.core
        lines = [f".subckt lna_blocks {' '.join(core.ports)}"] + core.elements + [".ends lna_blocks"]
        macro = self.macro
        lines += [f".subckt macro_blocks {' '.join(macro.ports)}"]
        lines += [line if not line.lower().startswith("xcore") else line[: line.lower().rindex("lna_core")] + "lna_blocks"
                  for line in macro.elements]
        lines += [".ends macro_blocks"]
        return "\n".join(lines) + "\n"


def header(environment):
    return f".include {environment['header']}\n.include {environment['netlist']}\n"


def coil_library(root):
    return (root / "circuit/coil.sp").read_text()


# OPERATING POINT

OPERATING_POINT = {
    "vg": "v(xdut.xcore.x{path}.g)",
    "vsrc": "v(xdut.src_{path})",
    "vcasc": "v(xdut.xcore.casc)",
    "vdrain": "v(xdut.drain)",
    "vcg": "v(xdut.xcore.xcas.cg)",
    "vbuf_in": "v(xdut.buf_in)",
    "vnbias": "v(xdut.xcore.nbias)",
    "vbias": "v(xdut.xcore.vb_{path})",
    "vg_idle": "v(xdut.xcore.x{idle}.g)",
    "vsrc_idle": "v(xdut.src_{idle})",
    "vbg": "v(xdut.xcore.xbuf.bg)",
    "vbs": "v(xdut.xcore.xbuf.bs)",
    "vrfin": "v(rfin)",
    "vsw": "v(xdut.sw_{path})",
    "vswg": "v(xdut.xcore.x{path}.swg)",
    "vtn": "v(xdut.xcore.xcas.tn)",
    "vtg": "v(xdut.xcore.xcas.tg)",
    "vout_lna": "v(xdut.xcore.xbuf.out_lna)",
    "vog": "v(xdut.xcore.xbuf.og)",
    "vrfout": "v(rfout)",
    "ipath": "l.xdut.xls_{path}.l1#branch",
}


def operating_points(environment, design):
    """Both modes of the schematic macro at the corner, to set every block at its own bias."""
    vdd = environment["vdd"]
    control = [".control", "op"]
    for band in BANDS.values():
        if band.band_high:
            control += [f"alter vband dc = {vdd}", "op"]
        for key, expression in OPERATING_POINT.items():
            control.append(f"let {band.name}_{key} = {expression.format(path=band.name, idle=band.idle)}")
            control.append(f"print {band.name}_{key}")
    control += [".endc", ".end"]
    deck = "\n".join([
        "* operating points of the schematic macro",
        header(environment) + coil_library(design.root) + design.schematic_macro(),
        f"Vdd vdd 0 dc {vdd}",
        f"Iref vdd iref dc {REFERENCE_AMPS}",
        "Vband band 0 dc 0",
        f"Ven en 0 dc {vdd}",
        "Vbyp byp 0 dc 0",
        "Rs rfin 0 50",
        "Rl rfout 0 50",
        "Xdut rfin rfout band en byp iref vdd 0 macro_blocks",
    ] + control) + "\n"
    expect = [f"{band}_{key}" for band in BANDS for key in OPERATING_POINT]
    values = spice.run(environment["folder"], "operating_points", deck, expect)
    return {band: {key: values[f"{band}_{key}"] for key in OPERATING_POINT} for band in BANDS}


# BLOCK DECK

class Deck:
    """Pieces of the blocks, each with its own sources, driven one port group at a time."""

    def __init__(self):
        self.lines = []
        self.subcircuits = []
        self.groups = {}
        self.ports = {}

    def add(self, name, text, ports, bias, groups):
        """ports: the piece's port names, bias: DC volts at each, groups: the .ac run that drives each port."""
        self.subcircuits.append(text)
        nodes = []
        for port in ports:
            node = f"{name}_{port}"
            nodes.append(node)
            if port in bias:
                self.lines.append(f"V{name}_{port} {node}_drive 0 dc {bias[port]} ac 0")
                self.lines.append(f"Vs{name}_{port} {node}_drive {node} dc 0")
                self.ports[(name, port)] = f"vs{name}_{port}"
                if port in groups:
                    self.groups.setdefault(groups[port], []).append(f"v{name}_{port}")
        title = text.split()[1]
        self.lines.append(f"X{name} {' '.join(nodes)} {title}")

    def current(self, name, port):
        return f"i({self.ports[(name, port)]})"


def sense(deck, name, port, label):
    """A CCVS copy of a port's current, for .noise, which only takes voltages."""
    deck.lines.append(f"H{label} {label} 0 {deck.ports[(name, port)]} 1")
    deck.lines.append(f"R{label} {label} 0 1 noisy=0")


def block_deck(environment, design, band, bias):
    vdd = environment["vdd"]
    path = design.cells["input_path"]
    cascode = design.cells["cascode"]
    selected = design.parameters(band.path)
    idle = design.parameters(band.idle_path)
    cascode_parameters = design.parameters("Xcas")
    deck = Deck()

    # Input device at its bias, three terminals, bulk at vss
    deck.add("dev", piece(path, [r"XMin\d+"], ["casc", "g", "src", "vss"], "dev_cells", selected),
             ["casc", "g", "src", "vss"],
             {"casc": bias["vcasc"], "g": bias["vg"], "src": bias["vsrc"], "vss": 0},
             {"g": 1, "casc": 2, "src": 3})

    # Idle input device, gate clamped, on the shared node
    deck.add("idle", piece(path, [r"XMin\d+"], ["casc", "g", "src", "vss"], "idle_cells", idle),
             ["casc", "g", "src", "vss"],
             {"casc": bias["vcasc"], "g": bias["vg_idle"], "src": bias["vsrc_idle"], "vss": 0}, {"casc": 1})

    # Band switches, on and off
    deck.add("sw", piece(path, ["XMsw", "XRsw"], ["rfin", "sw", "sel", "vss"], "switch_on", selected),
             ["rfin", "sw", "sel", "vss"], {"rfin": 0, "sw": 0, "sel": vdd, "vss": 0}, {"rfin": 1, "sw": 2})
    deck.add("swoff", piece(path, ["XMsw", "XRsw"], ["rfin", "sw", "sel", "vss"], "switch_off", idle),
             ["rfin", "sw", "sel", "vss"], {"rfin": 0, "sw": 0, "sel": 0, "vss": 0}, {"rfin": 1})

    # Gate network
    deck.add("blk", piece(path, ["XCblk"], ["coil_gate", "g"], "block_cap", selected),
             ["coil_gate", "g"], {"coil_gate": 0, "g": bias["vg"]}, {"coil_gate": 1, "g": 2})
    deck.add("ex", piece(path, ["XCex"], ["g", "src"], "extra_cap", selected),
             ["g", "src"], {"g": bias["vg"], "src": bias["vsrc"]}, {"g": 1, "src": 2})
    deck.add("feed", piece(path, ["XRfeed"], ["bias", "g", "vss"], "gate_feed", selected),
             ["bias", "g", "vss"], {"bias": bias["vbias"], "g": bias["vg"], "vss": 0}, {"g": 1, "bias": 2})
    deck.add("clamp", piece(path, ["XMclamp"], ["g", "clamp", "vss"], "gate_clamp", selected),
             ["g", "clamp", "vss"], {"g": bias["vg"], "clamp": 0, "vss": 0}, {"g": 1})

    # Cascode device, its gate network and the de-Q resistor
    deck.add("cas", piece(cascode, ["XMcas"], ["drain", "cg", "src", "vss"], "cascode_device", cascode_parameters),
             ["drain", "cg", "src", "vss"], {"drain": bias["vdrain"], "cg": bias["vcg"], "src": bias["vcasc"], "vss": 0},
             {"cg": 1, "drain": 2, "src": 3})
    deck.add("ccg", piece(cascode, ["XCcg"], ["cg", "vss"], "cascode_gate_cap", cascode_parameters),
             ["cg", "vss"], {"cg": bias["vcg"], "vss": 0}, {"cg": 1})
    deck.add("rcg", piece(cascode, ["XRcg"], ["on", "cg", "vss"], "cascode_gate_feed", cascode_parameters),
             ["on", "cg", "vss"], {"on": vdd, "cg": bias["vcg"], "vss": 0}, {"cg": 1, "on": 2})
    deck.add("deq", piece(cascode, ["XRdeq"], ["drain", "load", "vss"], "deq_resistor", cascode_parameters),
             ["drain", "load", "vss"], {"drain": bias["vdrain"], "load": vdd, "vss": 0}, {"drain": 1, "load": 2})
    tune = 0 if band.band_high else vdd
    deck.add("tune", piece(cascode, ["XCtune", "XRtune", "XMtune", "XRtg", "XRhold"], ["load", "tune", "vss"], "load_tuning",
                           cascode_parameters),
             ["load", "tune", "vss"], {"load": vdd, "tune": tune, "vss": 0}, {"load": 1})
    deck.add("tsw", piece(cascode, ["XMtune", "XRtg", "XRhold"], ["tn", "tune", "vss"], "tuning_switch",
                          cascode_parameters),
             ["tn", "tune", "vss"], {"tn": bias["vtn"], "tune": tune, "vss": 0}, {"tn": 1})

    # Buffer, piece by piece, and whole to check the pieces
    buffer = design.cells["buffer"]
    buffer_parameters = design.parameters("Xbuf")
    deck.add("damp", piece(buffer, ["XRdamp"], ["in", "in_d", "vss"], "damping_resistor", buffer_parameters),
             ["in", "in_d", "vss"], {"in": bias["vbuf_in"], "in_d": bias["vbuf_in"], "vss": 0}, {"in": 1, "in_d": 2})
    deck.add("cc", piece(buffer, ["XCc"], ["in_d", "bg"], "coupling_cap", buffer_parameters),
             ["in_d", "bg"], {"in_d": bias["vbuf_in"], "bg": bias["vbg"]}, {"in_d": 1, "bg": 2})
    deck.add("rbg", piece(buffer, ["XRbg"], ["on", "bg", "vss"], "follower_gate_feed", buffer_parameters),
             ["on", "bg", "vss"], {"on": vdd, "bg": bias["vbg"], "vss": 0}, {"bg": 1, "on": 2})
    deck.add("fol", piece(buffer, ["XMbuf"], ["vdd", "bg", "bs", "vss"], "follower", buffer_parameters),
             ["vdd", "bg", "bs", "vss"], {"vdd": vdd, "bg": bias["vbg"], "bs": bias["vbs"], "vss": 0},
             {"bg": 1, "vdd": 2, "bs": 3})
    deck.add("cs", piece(buffer, ["XMcs"], ["bs", "nbias", "vss"], "current_source", buffer_parameters),
             ["bs", "nbias", "vss"], {"bs": bias["vbs"], "nbias": bias["vnbias"], "vss": 0}, {"bs": 1})
    deck.add("cout", piece(buffer, [r"XCout\d"], ["bs", "out_lna"], "output_caps", buffer_parameters),
             ["bs", "out_lna"], {"bs": bias["vbs"], "out_lna": 0}, {"bs": 1, "out_lna": 2})
    deck.add("osw", piece(buffer, ["XMosw", "XRog", "XRodc"], ["out_lna", "out", "on", "vss"], "output_switch",
                          buffer_parameters),
             ["out_lna", "out", "on", "vss"], {"out_lna": 0, "out": 0, "on": vdd, "vss": 0}, {"out_lna": 1, "out": 2})
    deck.add("buf", piece(buffer, [r"X\w+"], buffer.ports, "buffer_block", buffer_parameters), buffer.ports,
             {"in": bias["vbuf_in"], "out": 0, "nbias": bias["vnbias"], "on": vdd, "vdd": vdd, "vss": 0},
             {"in": 1, "out": 2})

    # Coils, each between two grounded sources
    for coil in ("Xlg_" + band.name, "Xls_" + band.name, "Xl_load", "Xl_peak", "Xlg_" + band.idle):
        values = design.coil(coil)
        label = coil[1:].lower()
        text = f".subckt coil_{label} a b\nX1 a b coil l={values['l']} f_q={values['f_q']}\n.ends coil_{label}\n"
        deck.add(label, text, ["a", "b"], {"a": 0, "b": 0}, {"a": 1, "b": 2})

    sense(deck, "dev", "casc", "noise_dev")
    sense(deck, "cas", "drain", "noise_cas")
    sense(deck, "fol", "vdd", "noise_fol")
    sense(deck, "cs", "bs", "noise_cs")
    return deck


def block_simulations(environment, design, band, bias):
    deck = block_deck(environment, design, band, bias)
    folder = environment["folder"]
    sweep = f"lin {SWEEP_POINTS} {band.low} {band.high}"
    centre = f"lin 3 {band.centre * 0.999} {band.centre * 1.001}"
    control = [".control", "set wr_vecnames", "set wr_singlescale", "op"]
    currents = [deck.current(*key) for key in deck.ports]
    for group in sorted(deck.groups):
        for source in deck.groups[group]:
            control.append(f"alter {source} acmag = 1")
        control += [f"ac {sweep}", f"wrdata {band.name}_ac{group}.txt {' '.join(currents)}"]
        for source in deck.groups[group]:
            control.append(f"alter {source} acmag = 0")

    outputs = {"dev": "v(noise_dev)", "cas": "v(noise_cas)", "fol": "v(noise_fol)", "cs": "v(noise_cs)"}
    for name, output in outputs.items():
        control += [f"noise {output} vdev_g {centre}", "setplot previous",
                    f"let noise_{name} = onoise_spectrum[1]", f"print noise_{name}", "setplot const"]

    control += [".endc", ".end"]
    text = "\n".join([f"* {band.name} block simulations", header(environment), coil_library(design.root)]
                     + deck.subcircuits + deck.lines + control) + "\n"
    values = spice.run(folder, f"blocks_{band.name}", text, [f"noise_{name}" for name in outputs])
    runs = {group: read_wrdata(folder / f"{band.name}_ac{group}.txt", required=tuple(currents))
            for group in deck.groups}
    return deck, runs, values


# DC SWEEPS FOR THE NONLINEAR COEFFICIENTS

SWEPT = ("g", "d", "s")


def sweep_points():
    step = 2 * SWEEP_SPAN / SWEEP_STEPS
    return [round(-SWEEP_SPAN + index * step, 9) for index in range(SWEEP_STEPS + 1)]


def device_sweeps(environment, design, bias):
    """Drain current of each nonlinear device of the LNA over a box of gate, drain and source voltages."""
    vdd = environment["vdd"]
    path, cascode, buffer = design.cells["input_path"], design.cells["cascode"], design.cells["buffer"]
    devices = {
        "input": (piece(path, [r"XMin\d+"], ["casc", "g", "src", "vss"], "input_cells", design.parameters("Xlb")),
                  {"g": bias["vg"], "d": bias["vcasc"], "s": bias["vsrc"]}),
        "cascode": (piece(cascode, ["XMcas"], ["drain", "cg", "src", "vss"], "cascode_device", design.parameters("Xcas")),
                    {"g": bias["vcg"], "d": bias["vdrain"], "s": bias["vcasc"]}),
        "band_switch": (piece(path, ["XMsw"], ["rfin", "swg", "sw", "vss"], "band_switch", design.parameters("Xlb")),
                        {"g": bias["vswg"], "d": bias["vrfin"], "s": bias["vsw"]}),
        "tune_switch": (piece(cascode, ["XMtune"], ["tn", "tg", "vss"], "tuning_switch", design.parameters("Xcas")),
                        {"g": bias["vtg"], "d": bias["vtn"], "s": 0.0}),
        "follower": (piece(buffer, ["XMbuf"], ["vdd", "bg", "bs", "vss"], "follower", design.parameters("Xbuf")),
                     {"g": bias["vbg"], "d": vdd, "s": bias["vbs"]}),
        "source": (piece(buffer, ["XMcs"], ["bs", "nbias", "vss"], "current_source", design.parameters("Xbuf")),
                   {"g": bias["vnbias"], "d": bias["vbs"], "s": 0.0}),
        "output_switch": (piece(buffer, ["XMosw"], ["out_lna", "og", "out", "vss"], "output_switch",
                                design.parameters("Xbuf")),
                          {"g": bias["vog"], "d": bias["vout_lna"], "s": bias["vrfout"]}),
    }
    # The current source's and the tuning switch's pieces have their source and bulk on one port
    return sweep_devices(environment, devices, "device_sweeps", merged_bulk=("source", "tune_switch"))


def sweep_devices(environment, devices, title, merged_bulk=()):
    """Drain current of each device over a box of gate, drain and source voltages about its bias.

    devices maps a name to (piece, levels), the piece's ports being drain, gate, source and bulk in
    that order, unless the name is in merged_bulk. Every device rides on three common sweep sources,
    so one nested sweep covers all of them: gate and drain by the dc analysis, the source by an
    outer loop.
    """
    lines = [f"* {title}: devices swept about their bias", header(environment)]
    lines += [text for text, _ in devices.values()]
    lines += [f"Vsweep_{terminal} sweep_{terminal} 0 dc 0" for terminal in SWEPT]
    for name, (text, levels) in devices.items():
        for terminal in SWEPT:
            lines.append(f"V{name}_{terminal} {name}_{terminal} sweep_{terminal} dc {levels[terminal]}")
        bulk = "" if name in merged_bulk else " 0"
        lines.append(f"X{name} {name}_d {name}_g {name}_s{bulk} {text.split()[1]}")
    points = sweep_points()
    step = points[1] - points[0]
    control = [".control", "set wr_vecnames", "set wr_singlescale"]
    for index, source_level in enumerate(points):
        control += [f"alter vsweep_s dc = {source_level}",
                    f"dc vsweep_g {points[0]} {points[-1]} {step:.6g} vsweep_d {points[0]} {points[-1]} {step:.6g}"]
        control += [f"let {name}_current = -i(v{name}_d)" for name in devices]
        control.append(f"wrdata {title}_{index}.txt {' '.join(name + '_current' for name in devices)}")
        control.append("destroy all")
    control += [".endc", ".end"]
    spice.run(environment["folder"], title, "\n".join(lines + control) + "\n")

    grid = []
    currents = {name: [] for name in devices}
    first = next(iter(devices))
    for index, source_level in enumerate(points):
        data = read_wrdata(environment["folder"] / f"{title}_{index}.txt",
                           required=tuple(name + "_current" for name in devices))
        count = len(points) ** 2
        if len(data[first + "_current"]) != count:
            raise spice.SimulationError(f"{title}_{index}.txt holds {len(data[first + '_current'])} points, not {count}")
        # ngspice sweeps the first source of a nested dc fastest
        grid += [(gate_level, drain_level, source_level) for drain_level in points for gate_level in points]
        for name in devices:
            currents[name] += list(data[name + "_current"])
    return np.array(grid), {name: np.array(values) for name, values in currents.items()}
