import numpy as np
from scipy.constants import k as BOLTZMANN

from .elements import add_device, admittance_matrix, fit_device, series
from .noisy import Circuit, ModelError, noise_figure_db

CENTRE = 10  # index of the centre frequency in the block sweep


class Stage:
    def __init__(self, name, circuit, input_port, output_port):
        self.name = name
        self.circuit = circuit
        self.input_port = input_port
        self.output_port = output_port


# PARAMETERS FROM THE BLOCK SIMULATIONS

def resistance(z):
    return float(z.real)


def inductance(z, omega):
    return float(z.imag / omega)


def capacitance(z, omega):
    return float(-1 / (omega * z.imag))


def channel_noise(sc_density, y, p, kelvin):
    """Drain channel noise of a device, from its short-circuit drain noise less that of its gate resistance."""
    gate_part = 4 * BOLTZMANN * kelvin * p["rg"] * abs(y[1, 0]) ** 2
    channel = sc_density - gate_part
    if channel <= 0:
        raise ModelError(f"drain noise {sc_density:.3g} A^2/Hz is below its gate resistance's {gate_part:.3g}")
    return channel


def extract(deck, runs, noise, band, temperature):
    """Every element value of one band at the centre frequency, and the buffer over the sweep."""
    frequencies = band.frequencies
    omega = 2 * np.pi * frequencies[CENTRE]
    at = {name: admittance_matrix(deck, runs, name, ports)[CENTRE] for name, ports in {
        "sw": ["rfin", "sw"], "swoff": ["rfin"], "blk": ["coil_gate", "g"], "ex": ["g", "src"],
        "feed": ["g", "bias"], "clamp": ["g"], "idle": ["casc"], "ccg": ["cg"], "rcg": ["cg", "vdd"],
        "deq": ["drain", "load"], "dev": ["g", "casc", "src"], "cas": ["cg", "drain", "src"],
    }.items()}
    kelvin = temperature + 273.15
    p = {"temperature": temperature, "frequency": frequencies[CENTRE]}

    # Band switches
    switch = at["sw"]
    p["ron"] = resistance(series(switch))
    p["g_sw_in"], p["c_sw_in"] = (switch[0, 0] + switch[0, 1]).real, (switch[0, 0] + switch[0, 1]).imag / omega
    p["g_sw_out"], p["c_sw_out"] = (switch[1, 1] + switch[0, 1]).real, (switch[1, 1] + switch[0, 1]).imag / omega
    p["g_off"], p["c_off"] = at["swoff"][0, 0].real, at["swoff"][0, 0].imag / omega

    # Gate network
    p["c_blk"], p["r_blk"] = capacitance(series(at["blk"]), omega), resistance(series(at["blk"]))
    p["c_ex"] = capacitance(series(at["ex"]), omega)
    p["r_feed"] = resistance(series(at["feed"]))
    p["g_clamp"], p["c_clamp"] = at["clamp"][0, 0].real, at["clamp"][0, 0].imag / omega

    # Input device and cascode
    p["device"] = fit_device(at["dev"], omega)
    p["device"]["channel_noise"] = channel_noise(noise["noise_dev"] ** 2, at["dev"], p["device"], kelvin)
    p["cascode"] = fit_device(at["cas"], omega)
    p["cascode"]["channel_noise"] = channel_noise(noise["noise_cas"] ** 2, at["cas"], p["cascode"], kelvin)
    p["g_idle"], p["c_idle"] = at["idle"][0, 0].real, at["idle"][0, 0].imag / omega
    p["c_cg"] = capacitance(1 / at["ccg"][0, 0], omega)
    p["r_cg"] = resistance(series(at["rcg"]))
    p["r_deq"] = resistance(series(at["deq"]))

    # Coils
    for coil, label in (("lg", "lg_" + band.name), ("ls", "ls_" + band.name), ("l_load", "l_load"),
                        ("l_peak", "l_peak")):
        z = series(admittance_matrix(deck, runs, label, ["a", "b"])[CENTRE])
        p[coil], p["r_" + coil] = inductance(z, omega), resistance(z)

    # Buffer: measured Y over the sweep, noise currents at the centre
    p["buffer_y"] = admittance_matrix(deck, runs, "buf", ["in", "out"])
    p["buffer_noise"] = buffer_noise(noise)
    y = p["buffer_y"][CENTRE]
    p["buffer_gain"] = complex(-y[1, 0] / y[1, 1])
    p["buffer_rout"] = float((1 / y[1, 1]).real)
    return p


def buffer_noise(noise):
    """Correlation of the buffer's short-circuit noise currents, from four .noise outputs.

    |i1 - i2|^2 gives the real part of <i1 i2*> and |i1 + j i2|^2 its imaginary part.
    """
    inner, outer = noise["noise_buf_in"] ** 2, noise["noise_buf_out"] ** 2
    real = (inner + outer - noise["noise_buf_diff"] ** 2) / 2
    imaginary = (noise["noise_buf_quad"] ** 2 - inner - outer) / 2
    cross = complex(real, imaginary)
    if abs(cross) ** 2 > inner * outer * (1 + 1e-6):
        raise ModelError("the buffer's noise correlation exceeds one")
    return np.array([[inner, cross], [np.conj(cross), outer]])


# STAGES OF ONE BAND

def input_network(p):
    circuit = Circuit(p["temperature"] + 273.15)
    circuit.shunt("rfin", p["g_off"], p["c_off"])
    circuit.shunt("rfin", p["g_sw_in"], p["c_sw_in"])
    circuit.resistor("rfin", "sw", p["ron"])
    circuit.shunt("sw", p["g_sw_out"], p["c_sw_out"])
    circuit.coil("sw", "coil_gate", p["lg"], p["r_lg"])
    circuit.capacitor("coil_gate", "g", p["c_blk"], p["r_blk"])
    return Stage("input network", circuit, "rfin", "g")


def input_stage(p):
    circuit = Circuit(p["temperature"] + 273.15)
    device = p["device"]
    circuit.resistor("g", "0", p["r_feed"])
    circuit.shunt("g", p["g_clamp"], p["c_clamp"])
    circuit.capacitor("g", "src", p["c_ex"])
    add_device(circuit, "g", "casc", "src", device, "input")
    circuit.noise_current("casc", "src", device["channel_noise"])
    circuit.coil("src", "0", p["ls"], p["r_ls"])
    return Stage("input stage", circuit, "g", "casc")


def cascode_stage(p):
    circuit = Circuit(p["temperature"] + 273.15)
    device = p["cascode"]
    circuit.shunt("casc", p["g_idle"], p["c_idle"])
    add_device(circuit, "cg", "drain", "casc", device, "cascode")
    circuit.noise_current("drain", "casc", device["channel_noise"])
    circuit.capacitor("cg", "0", p["c_cg"])
    circuit.resistor("cg", "0", p["r_cg"])
    circuit.resistor("drain", "load", p["r_deq"])
    circuit.coil("load", "0", p["l_load"], p["r_l_load"])
    circuit.coil("drain", "buf_in", p["l_peak"], p["r_l_peak"])
    return Stage("cascode stage", circuit, "casc", "buf_in")


def buffer_stage(p, frequencies):
    circuit = Circuit(p["temperature"] + 273.15)
    table = {round(f): index for index, f in enumerate(frequencies)}

    def stamp(omega):
        index = table.get(round(omega / (2 * np.pi)))
        if index is None:
            raise ModelError(f"the buffer was simulated only over its sweep, not at {omega / 2 / np.pi:.4g} Hz")
        return p["buffer_y"][index], p["buffer_noise"]

    circuit.multiport(["buf_in", "rfout"], stamp)
    return Stage("buffer", circuit, "buf_in", "rfout")


def stages(p, frequencies):
    return [input_network(p), input_stage(p), cascode_stage(p), buffer_stage(p, frequencies)]


def cascade(parts, frequencies):
    """The band's noisy two-port, stage by stage with scikit-rf's noise cascade."""
    networks = [part.circuit.two_port(part.input_port, part.output_port, frequencies) for part in parts]
    result = networks[0]
    for network in networks[1:]:
        result = result ** network
    return result


def whole(parts):
    circuit = Circuit(parts[0].circuit.temperature)
    for part in parts:
        circuit.merge(part.circuit)
    return circuit


def figures(p, frequencies):
    two_port = cascade(stages(p, frequencies), frequencies)
    return {
        "frequency": np.asarray(frequencies),
        "s21_db": 20 * np.log10(np.abs(two_port.s[:, 1, 0])),
        "s11_db": 20 * np.log10(np.abs(two_port.s[:, 0, 0])),
        "nf_db": noise_figure_db(two_port),
    }


# THIRD-ORDER INTERCEPT

def intercept_amplitude(first, third):
    """Input amplitude at which the third-order product of y = a1 x + a3 x^3 equals the fundamental."""
    if third == 0:
        raise ModelError("no third-order coefficient")
    return float(np.sqrt(4 / 3 * abs(first / third)))


def cascade_coefficients(first_stage, second_stage):
    """First- and third-order coefficients of two stages in a row, each given as (a1, a3).

    Phasors are kept, so products of unlike sign cancel; a3 multiplies x1^2 x2*, as for the
    product at 2 f1 - f2.
    """
    a1, a3 = first_stage
    b1, b3 = second_stage
    return b1 * a1, b1 * a3 + b3 * a1 * abs(a1) ** 2


def dbm_from_emf(amplitude, source_ohms=50.0):
    """Available power of a source of this peak EMF."""
    return float(10 * np.log10(amplitude ** 2 / (8 * source_ohms) / 1e-3))


def buffer_coefficients(data, tones, window, amplitudes):
    """b1, b2 and b3 of the buffer from its two-tone run, one set for each input level."""
    from measure import phasors

    first, second = tones
    products = (first, second, 2 * first - second, first + second)
    sets = []
    for index, _ in enumerate(amplitudes):
        time = data["time"]
        drive = phasors(time, data[f"v(in{index})"], (first, second), *window)
        out = phasors(time, data[f"v(out{index})"], products, *window)
        sets.append({
            "b1": out[0] / drive[0],
            "b2": out[3] / (drive[0] * drive[1]),
            "b3": 4 / 3 * out[2] / (drive[0] ** 2 * np.conj(drive[1])),
        })
    return sets


def gate_feedback(circuit, omega):
    """Gate-source voltage per ampere injected from drain to source of the input device."""
    voltages = circuit.voltages(omega, {"casc": -1.0, "src": 1.0})
    return voltages["input_gi"] - voltages["src"]


def iip3(p, frequencies, device, buffer, spacing):
    """IIP3 at the centre frequency, in dBm of available power a tone, from the 50 ohm source.

    The input device's third-order current, with the second-order terms that its source and gate
    network feed back at the tone spacing and at twice the tone, is carried to the buffer input by
    the linear network; the buffer adds its own third-order term there.
    """
    omega = 2 * np.pi * p["frequency"]
    parts = stages(p, frequencies)
    circuit = whole(parts)
    circuit.resistor("rfin", "0", 50.0, noisy=False)
    circuit.resistor("rfout", "0", 50.0, noisy=False)

    signal = circuit.voltages(omega, {"rfin": 1 / 50.0})
    gate_source = signal["input_gi"] - signal["src"]
    to_buffer = signal["buf_in"]
    nonlinear = circuit.voltages(omega, {"casc": -1.0, "src": 1.0})["buf_in"]

    front = whole(parts[:3])
    front.resistor("rfin", "0", 50.0, noisy=False)
    difference = -gate_feedback(front, 2 * np.pi * spacing)
    double = -gate_feedback(front, 2 * omega)
    epsilon = device["gm3"] - 2 / 3 * device["gm2"] ** 2 * (2 * difference + double)

    input_stage_coefficients = (to_buffer, nonlinear * epsilon * gate_source * abs(gate_source) ** 2)
    buffer_stage_coefficients = (buffer["b1"], buffer["b3"])
    total = cascade_coefficients(input_stage_coefficients, buffer_stage_coefficients)
    return {
        "iip3_dbm": dbm_from_emf(intercept_amplitude(*total)),
        "iip3_input_stage_dbm": dbm_from_emf(intercept_amplitude(*input_stage_coefficients)),
        "iip3_buffer_dbm": dbm_from_emf(intercept_amplitude(*buffer_stage_coefficients) / abs(to_buffer)),
        "gain_to_buffer_db": float(20 * np.log10(abs(to_buffer))),
        "buffer_gain_linear": complex(signal["rfout"] / to_buffer),
        "epsilon_ratio": complex(epsilon / device["gm3"]),
    }
