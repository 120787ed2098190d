import numpy as np
from scipy.constants import k as BOLTZMANN

from .elements import add_device, admittance_matrix, fit_device, series
from .distortion import Nonlinear, two_tone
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


def conductance_and_capacitance(y, omega):
    """A shunt admittance read as G + j omega C."""
    return float(y.real), float(y.imag / omega)


def channel_noise(sc_density, y, p, kelvin):
    """Drain channel noise of a device, from its short-circuit drain noise less that of its gate resistance."""
    gate_part = 4 * BOLTZMANN * kelvin * p["rg"] * abs(y[1, 0]) ** 2
    channel = sc_density - gate_part
    if channel <= 0:
        raise ModelError(f"drain noise {sc_density:.3g} A^2/Hz is below its gate resistance's {gate_part:.3g}")
    return channel


def extract(deck, runs, noise, band, temperature):
    """Every element value of one band, read at the centre frequency."""
    frequencies = band.frequencies
    omega = 2 * np.pi * frequencies[CENTRE]
    at = {name: admittance_matrix(deck, runs, name, ports)[CENTRE] for name, ports in {
        "sw": ["rfin", "sw"], "swoff": ["rfin"], "blk": ["coil_gate", "g"], "ex": ["g", "src"],
        "feed": ["g", "bias"], "clamp": ["g"], "idle": ["casc"], "ccg": ["cg"], "rcg": ["cg", "on"], "tune": ["load"],
        "tsw": ["tn"],
        "deq": ["drain", "load"], "dev": ["g", "casc", "src"], "cas": ["cg", "drain", "src"],
    }.items()}
    kelvin = temperature + 273.15
    p = {"temperature": temperature, "kelvin": kelvin, "frequency": frequencies[CENTRE]}

    # Band switches
    switch = at["sw"]
    p["ron"] = resistance(series(switch))
    p["g_sw_in"], p["c_sw_in"] = conductance_and_capacitance(switch[0, 0] + switch[0, 1], omega)
    p["g_sw_out"], p["c_sw_out"] = conductance_and_capacitance(switch[1, 1] + switch[0, 1], omega)
    p["g_off"], p["c_off"] = conductance_and_capacitance(at["swoff"][0, 0], omega)

    # Gate network
    p["c_blk"], p["r_blk"] = capacitance(series(at["blk"]), omega), resistance(series(at["blk"]))
    p["c_ex"] = capacitance(series(at["ex"]), omega)
    p["r_feed"] = resistance(series(at["feed"]))
    p["g_clamp"], p["c_clamp"] = conductance_and_capacitance(at["clamp"][0, 0], omega)

    # Input device and cascode
    p["device"] = fit_device(at["dev"], omega)
    p["device"]["channel_noise"] = channel_noise(noise["noise_dev"] ** 2, at["dev"], p["device"], kelvin)
    p["cascode"] = fit_device(at["cas"], omega)
    p["cascode"]["channel_noise"] = channel_noise(noise["noise_cas"] ** 2, at["cas"], p["cascode"], kelvin)
    p["g_idle"], p["c_idle"] = conductance_and_capacitance(at["idle"][0, 0], omega)
    p["c_cg"] = capacitance(1 / at["ccg"][0, 0], omega)
    p["r_cg"] = resistance(series(at["rcg"]))
    p["r_deq"] = resistance(series(at["deq"]))
    p["c_tune"], p["r_tune"] = capacitance(1 / at["tune"][0, 0], omega), resistance(1 / at["tune"][0, 0])
    # Tuned branch split at the switch, so the switch's channel has a node of its own
    split = split_branch(at["tune"][0, 0], at["tsw"][0, 0], omega)
    p["c_tune_series"], p["r_tune_series"], p["g_tune_switch"], p["c_tune_switch"] = split

    # Coils
    for coil, label in (("lg", "lg_" + band.name), ("ls", "ls_" + band.name), ("l_load", "l_load"),
                        ("l_peak", "l_peak")):
        z = series(admittance_matrix(deck, runs, label, ["a", "b"])[CENTRE])
        p[coil], p["r_" + coil] = inductance(z, omega), resistance(z)

    # Buffer
    buffer = {name: admittance_matrix(deck, runs, name, ports)[CENTRE] for name, ports in {
        "damp": ["in", "in_d"], "cc": ["in_d", "bg"], "rbg": ["bg", "on"], "fol": ["bg", "vdd", "bs"],
        "cs": ["bs"], "cout": ["bs", "out_lna"], "osw": ["out_lna", "out"], "buf": ["in", "out"]}.items()}
    p["r_damp"] = resistance(series(buffer["damp"]))
    p["c_c"] = capacitance(series(buffer["cc"]), omega)
    p["r_bg"] = resistance(series(buffer["rbg"]))
    p["follower"] = fit_device(buffer["fol"], omega)
    p["follower"]["channel_noise"] = channel_noise(noise["noise_fol"] ** 2, buffer["fol"], p["follower"], kelvin)
    p["g_source"], p["c_source"] = conductance_and_capacitance(buffer["cs"][0, 0], omega)
    p["source_noise"] = noise["noise_cs"] ** 2
    p["c_out"], p["r_out"] = capacitance(series(buffer["cout"]), omega), resistance(series(buffer["cout"]))
    output_switch = buffer["osw"]
    p["r_osw"] = resistance(series(output_switch))
    p["g_osw_in"], p["c_osw_in"] = conductance_and_capacitance(output_switch[0, 0] + output_switch[0, 1], omega)
    p["g_osw_out"], p["c_osw_out"] = conductance_and_capacitance(output_switch[1, 1] + output_switch[0, 1], omega)
    check_buffer(p, buffer["buf"], omega)
    return p


def split_branch(branch, end, omega):
    """A series branch to ground read as a series C and R, then the shunt G and C of its grounded end.

    branch is the whole branch's admittance and end that of the grounded piece alone.
    """
    rest = 1 / branch - 1 / end
    return capacitance(rest, omega), resistance(rest), *conductance_and_capacitance(end, omega)


def check_buffer(p, measured, omega, tolerance=0.03):
    """The buffer built from its pieces must match the whole buffer simulated at once."""
    built = buffer_stage(p).circuit.reduce(["buf_in", "rfout"], omega)[0]
    misfit = float(np.max(np.abs(built - measured)) / np.max(np.abs(measured)))
    if misfit > tolerance:
        raise ModelError(f"the buffer's pieces miss the whole buffer's Y by {misfit:.3f}")
    p["buffer_misfit"] = misfit
    p["buffer_gain"] = complex(-built[1, 0] / built[1, 1])
    p["buffer_rout"] = float((1 / built[1, 1]).real)


# STAGES OF ONE BAND

def input_network(p):
    circuit = Circuit(p["kelvin"])
    circuit.shunt("rfin", p["g_off"], p["c_off"])
    circuit.shunt("rfin", p["g_sw_in"], p["c_sw_in"])
    circuit.resistor("rfin", "sw", p["ron"])
    circuit.shunt("sw", p["g_sw_out"], p["c_sw_out"])
    circuit.coil("sw", "coil_gate", p["lg"], p["r_lg"])
    circuit.capacitor("coil_gate", "g", p["c_blk"], p["r_blk"])
    return Stage("input network", circuit, "rfin", "g")


def input_stage(p):
    circuit = Circuit(p["kelvin"])
    device = p["device"]
    circuit.resistor("g", "0", p["r_feed"])
    circuit.shunt("g", p["g_clamp"], p["c_clamp"])
    circuit.capacitor("g", "src", p["c_ex"])
    add_device(circuit, "g", "casc", "src", device, "input")
    circuit.noise_current("casc", "src", device["channel_noise"])
    circuit.coil("src", "0", p["ls"], p["r_ls"])
    return Stage("input stage", circuit, "g", "casc")


def cascode_stage(p):
    circuit = Circuit(p["kelvin"])
    device = p["cascode"]
    circuit.shunt("casc", p["g_idle"], p["c_idle"])
    add_device(circuit, "cg", "drain", "casc", device, "cascode")
    circuit.noise_current("drain", "casc", device["channel_noise"])
    circuit.capacitor("cg", "0", p["c_cg"])
    circuit.resistor("cg", "0", p["r_cg"])
    circuit.resistor("drain", "load", p["r_deq"])
    circuit.coil("load", "0", p["l_load"], p["r_l_load"])
    circuit.capacitor("load", "tune_n", p["c_tune_series"], p["r_tune_series"])
    circuit.shunt("tune_n", p["g_tune_switch"], p["c_tune_switch"])
    circuit.coil("drain", "buf_in", p["l_peak"], p["r_l_peak"])
    return Stage("cascode stage", circuit, "casc", "buf_in")


def buffer_stage(p):
    circuit = Circuit(p["kelvin"])
    follower = p["follower"]
    circuit.resistor("buf_in", "buf_d", p["r_damp"])
    circuit.capacitor("buf_d", "buf_g", p["c_c"])
    circuit.resistor("buf_g", "0", p["r_bg"])
    add_device(circuit, "buf_g", "0", "buf_s", follower, "follower")
    circuit.noise_current("0", "buf_s", follower["channel_noise"])
    circuit.shunt("buf_s", p["g_source"], p["c_source"])
    circuit.noise_current("buf_s", "0", p["source_noise"])
    circuit.capacitor("buf_s", "out_lna", p["c_out"], p["r_out"])
    circuit.shunt("out_lna", p["g_osw_in"], p["c_osw_in"])
    circuit.resistor("out_lna", "rfout", p["r_osw"])
    circuit.shunt("rfout", p["g_osw_out"], p["c_osw_out"])
    return Stage("buffer", circuit, "buf_in", "rfout")


def stages(p):
    return [input_network(p), input_stage(p), cascode_stage(p), buffer_stage(p)]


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
    two_port = cascade(stages(p), frequencies)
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


def nonlinear_devices(coefficients):
    return {
        "input": Nonlinear("input", "input_gi", "casc", "src", coefficients["input"]),
        "cascode": Nonlinear("cascode", "cascode_gi", "drain", "casc", coefficients["cascode"]),
        "band_switch": Nonlinear("band_switch", None, "rfin", "sw", coefficients["band_switch"]),
        "tune_switch": Nonlinear("tune_switch", None, "tune_n", "0", coefficients["tune_switch"]),
        "follower": Nonlinear("follower", "follower_gi", "0", "buf_s", coefficients["follower"]),
        "source": Nonlinear("source", "0", "buf_s", "0", coefficients["source"]),
        "output_switch": Nonlinear("output_switch", None, "out_lna", "rfout", coefficients["output_switch"]),
    }


def stage_coefficients(result, node, low, high):
    """(a1, a3) at one node, averaged over both tones and both products as the two-tone bench does."""
    tones, products = result["tones"][node], result["products"][node]
    fundamental = np.sqrt((abs(tones[low]) ** 2 + abs(tones[high]) ** 2) / 2)
    third = np.sqrt((abs(products[2 * low - high]) ** 2 + abs(products[2 * high - low]) ** 2) / 2)
    return fundamental, 4 / 3 * third


FRONT_END = ("input", "cascode", "band_switch", "tune_switch")
BUFFER = ("follower", "source", "output_switch")


def iip3(p, coefficients, spacing):
    """IIP3 at the centre frequency, in dBm of available power a tone from the 50 ohm source.

    Besides the whole, each device alone is read at the output of its stage, the front end's at
    buf_in and the buffer's at rfout.
    """
    circuit = whole(stages(p))
    circuit.resistor("rfin", "0", 50.0, noisy=False)
    circuit.resistor("rfout", "0", 50.0, noisy=False)
    devices = nonlinear_devices(coefficients)
    low, high = p["frequency"], p["frequency"] + spacing

    def run(names):
        return two_tone(circuit, "rfin", [devices[name] for name in names], p["frequency"], spacing)

    def intercept(result, node):
        return dbm_from_emf(intercept_amplitude(*stage_coefficients(result, node, low, high)))

    every = run(devices)
    front = run(FRONT_END)
    back = run(BUFFER)
    front_stage = stage_coefficients(front, "buf_in", low, high)
    buffer_alone = stage_coefficients(back, "rfout", low, high)
    to_buffer = stage_coefficients(back, "buf_in", low, high)[0]
    # The buffer referred to its own input, for the two-stage cascade
    buffer_stage_coefficients = (buffer_alone[0] / to_buffer, buffer_alone[1] / to_buffer ** 3)
    cascaded = cascade_coefficients(front_stage, buffer_stage_coefficients)
    figures = {
        "iip3_dbm": intercept(every, "rfout"),
        "iip3_buf_in_dbm": intercept(every, "buf_in"),
        "iip3_front_end_dbm": dbm_from_emf(intercept_amplitude(*front_stage)),
        "iip3_buffer_dbm": dbm_from_emf(intercept_amplitude(*buffer_alone)),
        "iip3_cascade_dbm": dbm_from_emf(intercept_amplitude(*cascaded)),
        "buf_in_gain": float(abs(every["tones"]["buf_in"][low])),
    }
    for group, node in ((FRONT_END, "buf_in"), (BUFFER, "rfout")):
        for name in group:
            figures[f"iip3_{name}_dbm"] = intercept(run([name]), node)
    return figures


# Drawn wiring that the schematic blocks leave out. In the run of the model beside the drawn cells' two
# tones at the five corners, the drawn cells read 0.01 to 0.50 dB below the intercept referred through
# their gain, so the model keeps 0.6 dB below that intercept.
WIRING_ALLOWANCE_DB = 0.6


def referred_through(iip3_dbm, model_gain, drawn_gain):
    """An intercept referred to the input through the drawn cells' gain to buf_in instead of the model's.

    Every nonlinear device sits behind the input match, so a gain to buf_in higher by some dB drives
    each of them harder and lowers the input intercept by as much.
    """
    if model_gain <= 0 or drawn_gain <= 0:
        raise ModelError(f"no gain to buf_in to refer the intercept through ({model_gain}, {drawn_gain})")
    return iip3_dbm - 20 * np.log10(drawn_gain / model_gain)
