import numpy as np

from .noisy import ModelError

SAMPLES = 2048  # per beat period, enough for the third harmonic of the upper tone


class Nonlinear:
    """A drain current d -> s that is a polynomial of the terminal voltages (gate, drain, source) to ground.

    A switch's gate floats behind its bias resistor and has no node of its own in the network. Give it
    as None: its channel capacitances then hold it at the mean of drain and source.
    """

    def __init__(self, name, gate, drain, source, coefficients):
        self.name = name
        self.nodes = (gate, drain, source)
        self.coefficients = coefficients

    def voltages(self, phasors):
        gate, drain, source = [phasors.get(node, 0) for node in self.nodes]
        if self.nodes[0] is None:
            gate = (drain + source) / 2
        return [gate, drain, source]

    def quadratic(self, first, second):
        """Bilinear form of the second-degree terms, so that quadratic(v, v) is their value."""
        total = 0
        for exponents, value in self.coefficients.items():
            if sum(exponents) != 2:
                continue
            i, j = [index for index in range(3) for _ in range(exponents[index])]
            total = total + value * (first[i] * second[j] + first[j] * second[i]) / 2
        return total

    def cubic(self, v):
        total = 0
        for (a, b, c), value in self.coefficients.items():
            if a + b + c == 3:
                total = total + value * v[0] ** a * v[1] ** b * v[2] ** c
        return total


def waveforms(phasors, harmonics, time):
    """Real signals from peak phasors at harmonics of the beat frequency."""
    return {node: sum((values[k] * np.exp(2j * np.pi * k * time)).real for k in harmonics if k in values)
            for node, values in phasors.items()}


def phasor(signal, harmonic, time):
    return 2 * np.mean(signal * np.exp(-2j * np.pi * harmonic * time))


def inject(circuit, devices, currents, frequency):
    """Node voltages for the devices' currents d -> s at one frequency."""
    injected = {}
    for device in devices:
        _, drain, source = device.nodes
        amps = currents[device.name]
        if drain != "0":
            injected[drain] = injected.get(drain, 0) - amps
        if source != "0":
            injected[source] = injected.get(source, 0) + amps
    return circuit.voltages(2 * np.pi * frequency, injected)


def two_tone(circuit, drive, devices, centre, spacing, emf=1e-3):
    """Third-order intermodulation of the circuit by Volterra's method of nonlinear currents.

    Two tones of equal EMF at centre and centre + spacing drive the node drive through its 50 ohm
    Norton source. The first-order node voltages give each device's second-order current at the
    difference, the sum and twice each tone; the network's answer to those currents mixes again with
    the first-order voltages, and with the third-degree terms gives the third-order currents.
    Returns peak phasors of every node at each tone and at each product, per volt of EMF.
    """
    ratio = centre / spacing
    low = int(round(ratio))
    if abs(ratio - low) > 1e-6:
        raise ModelError("the tone frequency must be a whole multiple of the spacing")
    high = low + 1
    time = np.arange(SAMPLES) / SAMPLES
    if 3 * high >= SAMPLES // 2:
        raise ModelError("too few samples for the third harmonic")

    first = {}
    for harmonic in (low, high):
        for node, value in circuit.voltages(2 * np.pi * harmonic * spacing, {drive: emf / 50.0}).items():
            first.setdefault(node, {})[harmonic] = value
    first_time = waveforms(first, (low, high), time)

    second_harmonics = (high - low, 2 * low, low + high, 2 * high)
    second = {}
    for harmonic in second_harmonics:
        currents = {device.name: phasor(device.quadratic(device.voltages(first_time), device.voltages(first_time)),
                                        harmonic, time) for device in devices}
        for node, value in inject(circuit, devices, currents, harmonic * spacing).items():
            second.setdefault(node, {})[harmonic] = value
    second_time = waveforms(second, second_harmonics, time)

    products = {}
    for harmonic in (2 * low - high, 2 * high - low):
        currents = {}
        for device in devices:
            v1, v2 = device.voltages(first_time), device.voltages(second_time)
            signal = 2 * device.quadratic(v1, v2) + device.cubic(v1)
            currents[device.name] = phasor(signal, harmonic, time)
        for node, value in inject(circuit, devices, currents, harmonic * spacing).items():
            products.setdefault(node, {})[harmonic] = value

    scale = {1: 1 / emf, 3: 1 / emf ** 3}
    return {
        "tones": {node: {k * spacing: v * scale[1] for k, v in values.items()} for node, values in first.items()},
        "products": {node: {k * spacing: v * scale[3] for k, v in values.items()} for node, values in products.items()},
    }
