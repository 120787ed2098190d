import numpy as np

from measure import read_wrdata

from . import spice
from .blocks import BANDS, Deck, header, sweep_devices
from .distortion import Nonlinear, two_tone
from .elements import admittance_matrix, taylor_coefficients
from .lna import dbm_from_emf, intercept_amplitude, stage_coefficients
from .netlist import piece
from .noisy import Circuit

FREQUENCIES = (2.44e9, 4.0e9)
TONE_SPACING = 20e6
# Each pad switch with its drain, gate and source, as the sweeps take them
SWITCHES = (("padin", "XMin", ("rfin", "gin", "mid")), ("padout", "XMout", ("mid", "gout", "rfout")))


def branches(circuit, nodes, y, omega):
    """A reciprocal Y among nodes, laid out as a conductance and a capacitance on every branch."""
    for row, a in enumerate(nodes):
        total = sum(y[row, column] for column in range(len(nodes)))
        circuit.shunt(a, float(total.real), float(total.imag / omega))
        for column in range(row + 1, len(nodes)):
            link = -y[row, column]
            conductance, capacitance = float(link.real), float(link.imag / omega)
            circuit.admittance(a, nodes[column], lambda w, g=conductance, c=capacitance: g + 1j * w * c)


def block_deck(environment, design):
    """The pad's pieces on, and what hangs on each port in bypass, each driven one port group at a time."""
    vdd = environment["vdd"]
    pad = design.cells["bypass"]
    path = design.cells["input_path"]
    buffer = design.cells["buffer"]
    deck = Deck()

    # Pad switches on, gate as a port so that its coupling is kept
    for name, element, ports in SWITCHES:
        drain, gate, source = ports
        deck.add(name, piece(pad, [element], list(ports) + ["vss"], "pad_switch_" + name, design.parameters("Xbyp")),
                 list(ports) + ["vss"], {drain: 0, gate: vdd, source: 0, "vss": 0}, {gate: 1, drain: 2, source: 3})
    deck.add("feed", piece(pad, ["XRin"], ["on", "gin", "vss"], "pad_gate_feed", design.parameters("Xbyp")),
             ["on", "gin", "vss"], {"on": vdd, "gin": vdd, "vss": 0}, {"gin": 1})
    deck.add("shunt", piece(pad, ["XRsh"], ["mid", "vss"], "pad_shunt", design.parameters("Xbyp")),
             ["mid", "vss"], {"mid": 0, "vss": 0}, {"mid": 1})

    # Both band switches open on rfin, and the output switch open on rfout
    for band in BANDS.values():
        deck.add("off_" + band.name, piece(path, ["XMsw", "XRsw"], ["rfin", "sw", "sel", "vss"],
                                           "band_switch_off_" + band.name, design.parameters(band.path)),
                 ["rfin", "sw", "sel", "vss"], {"rfin": 0, "sw": 0, "sel": 0, "vss": 0}, {"rfin": 1})
    deck.add("osw", piece(buffer, ["XMosw", "XRog", "XRodc"], ["out_lna", "out", "on", "vss"], "output_switch_off",
                          design.parameters("Xbuf")),
             ["out_lna", "out", "on", "vss"], {"out_lna": 0, "out": 0, "on": 0, "vss": 0}, {"out": 1})
    return deck


def block_simulations(environment, design):
    deck = block_deck(environment, design)
    folder = environment["folder"]
    currents = [deck.current(*key) for key in deck.ports]
    control = [".control", "set wr_vecnames", "set wr_singlescale", "op"]
    for group in sorted(deck.groups):
        for source in deck.groups[group]:
            control.append(f"alter {source} acmag = 1")
        for index, frequency in enumerate(FREQUENCIES):
            control += [f"ac lin 1 {frequency} {frequency}",
                        f"wrdata bypass_ac{group}_{index}.txt {' '.join(currents)}"]
        for source in deck.groups[group]:
            control.append(f"alter {source} acmag = 0")
    control += [".endc", ".end"]
    text = "\n".join(["* bypass block simulations", header(environment)] + deck.subcircuits + deck.lines + control)
    spice.run(folder, "blocks_bypass", text + "\n")
    runs = []
    for index, frequency in enumerate(FREQUENCIES):
        runs.append({group: read_wrdata(folder / f"bypass_ac{group}_{index}.txt", required=tuple(currents))
                     for group in deck.groups})
        if not all(np.allclose(run["frequency"], [frequency]) for run in runs[-1].values()):
            raise spice.SimulationError(f"a bypass block run is not at {frequency:g} Hz alone")
    return deck, runs


def pad_circuit(deck, runs, index, kelvin):
    """The bypass path at one frequency of the block runs, ports rfin and rfout."""
    omega = 2 * np.pi * FREQUENCIES[index]
    y = {name: admittance_matrix(deck, runs[index], name, ports)[0] for name, ports in {
        "padin": ["gin", "rfin", "mid"], "padout": ["gout", "mid", "rfout"], "feed": ["gin"], "shunt": ["mid"],
        "off_lb": ["rfin"], "off_hb": ["rfin"], "osw": ["out"]}.items()}
    circuit = Circuit(kelvin)
    for name in ("off_lb", "off_hb"):
        circuit.shunt("rfin", float(y[name][0, 0].real), float(y[name][0, 0].imag / omega))
    branches(circuit, ["gin", "rfin", "mid"], y["padin"], omega)
    branches(circuit, ["gout", "mid", "rfout"], y["padout"], omega)
    gate_feed = float(1 / y["feed"][0, 0].real)
    circuit.resistor("gin", "0", gate_feed)
    circuit.resistor("gout", "0", gate_feed)
    circuit.shunt("mid", float(y["shunt"][0, 0].real), float(y["shunt"][0, 0].imag / omega))
    circuit.shunt("rfout", float(y["osw"][0, 0].real), float(y["osw"][0, 0].imag / omega))
    return circuit, 1 / y["shunt"][0, 0].real


def switch_sweeps(environment, design):
    """Channel current of each pad switch about its on state, gate at vdd and channel at 0 V."""
    vdd = environment["vdd"]
    pad = design.cells["bypass"]
    devices = {name: (piece(pad, [element], list(ports) + ["vss"], "swept_" + name, design.parameters("Xbyp")),
                      {"g": vdd, "d": 0.0, "s": 0.0}) for name, element, ports in SWITCHES}
    return sweep_devices(environment, devices, "bypass_sweeps")


def figures(environment, design):
    """Bypass S21 at each frequency and IIP3 at the first, from the pad's pieces."""
    deck, runs = block_simulations(environment, design)
    kelvin = environment["temp"] + 273.15
    result = {}
    for index, frequency in enumerate(FREQUENCIES):
        circuit, _ = pad_circuit(deck, runs, index, kelvin)
        network = circuit.two_port("rfin", "rfout", [frequency])
        result[f"s21_{index}"] = float(20 * np.log10(abs(network.s[0, 1, 0])))

    grid, currents = switch_sweeps(environment, design)
    circuit, shunt_ohms = pad_circuit(deck, runs, 0, kelvin)
    circuit.resistor("rfin", "0", 50.0, noisy=False)
    circuit.resistor("rfout", "0", 50.0, noisy=False)
    devices = [Nonlinear("padin", "gin", "rfin", "mid", taylor_coefficients(grid, currents["padin"])),
               Nonlinear("padout", "gout", "mid", "rfout", taylor_coefficients(grid, currents["padout"]))]
    low, high = FREQUENCIES[0], FREQUENCIES[0] + TONE_SPACING
    tones = two_tone(circuit, "rfin", devices, FREQUENCIES[0], TONE_SPACING)
    result["iip3_dbm"] = dbm_from_emf(intercept_amplitude(*stage_coefficients(tones, "rfout", low, high)))
    result["shunt_ohm"] = float(shunt_ohms)
    return result
