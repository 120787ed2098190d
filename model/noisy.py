import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

T0 = 290.0  # K, source temperature of the noise figure
Z0 = 50.0


class ModelError(ValueError):
    pass


class Circuit:
    """A linear nodal network with noise current sources, node "0" being ground.

    Every element is a function of angular frequency that gives its admittance stamp and the
    correlation matrix of its noise currents (one-sided, A^2/Hz), so that the network can be
    solved at any frequency.
    """

    def __init__(self, temperature):
        self.temperature = temperature
        self.nodes = []
        self.elements = []

    def node(self, name):
        if name == "0":
            return None
        if name not in self.nodes:
            self.nodes.append(name)
        return self.nodes.index(name)

    def add(self, nodes, stamp):
        indices = [self.node(name) for name in nodes]
        self.elements.append((indices, stamp))

    def merge(self, other):
        for indices, stamp in other.elements:
            self.add([other.nodes[index] if index is not None else "0" for index in indices], stamp)
        return self

    # TWO-TERMINAL ELEMENTS

    def admittance(self, a, b, admittance, noisy=True):
        """A passive branch at the circuit temperature; its noise is 4 k T Re(Y)."""
        temperature = self.temperature

        def stamp(omega):
            y = complex(admittance(omega))
            pattern = np.array([[1, -1], [-1, 1]])
            noise = 4 * BOLTZMANN * temperature * y.real * pattern if noisy else 0 * pattern
            return y * pattern, noise

        self.add([a, b], stamp)

    def resistor(self, a, b, resistance, noisy=True):
        self.admittance(a, b, lambda omega: 1 / resistance, noisy)

    def capacitor(self, a, b, capacitance, resistance=0.0):
        self.admittance(a, b, lambda omega: 1 / (resistance + 1 / (1j * omega * capacitance)))

    def coil(self, a, b, inductance, resistance):
        self.admittance(a, b, lambda omega: 1 / (resistance + 1j * omega * inductance))

    def shunt(self, a, conductance, capacitance):
        self.admittance(a, "0", lambda omega: conductance + 1j * omega * capacitance)

    def noise_current(self, a, b, density):
        """A white noise current between a and b, density in A^2/Hz."""
        def stamp(omega):
            return np.zeros((2, 2)), density * np.array([[1, -1], [-1, 1]])

        self.add([a, b], stamp)

    def transconductance(self, out_positive, out_negative, in_positive, in_negative, gm):
        """A current gm (v_in+ - v_in-) that flows from out+ through the element to out-."""
        def stamp(omega):
            y = np.array([[gm, -gm], [-gm, gm]], dtype=complex)
            return np.block([[np.zeros((2, 2)), y], [np.zeros((2, 2)), np.zeros((2, 2))]]), np.zeros((4, 4))

        self.add([out_positive, out_negative, in_positive, in_negative], stamp)

    # SOLUTION

    def matrices(self, omega):
        size = len(self.nodes)
        y = np.zeros((size, size), dtype=complex)
        noise = np.zeros((size, size), dtype=complex)
        for indices, stamp in self.elements:
            element, element_noise = stamp(omega)
            for row, i in enumerate(indices):
                if i is None:
                    continue
                for column, j in enumerate(indices):
                    if j is None:
                        continue
                    y[i, j] += element[row, column]
                    noise[i, j] += element_noise[row, column]
        return y, noise

    def reduce(self, ports, omega):
        """Admittance and noise correlation matrices at the ports, every other node eliminated."""
        y, noise = self.matrices(omega)
        outer = [self.nodes.index(port) for port in ports]
        inner = [index for index in range(len(self.nodes)) if index not in outer]
        y_oo, y_oi = y[np.ix_(outer, outer)], y[np.ix_(outer, inner)]
        y_io, y_ii = y[np.ix_(inner, outer)], y[np.ix_(inner, inner)]
        elimination = -y_oi @ np.linalg.inv(y_ii) if inner else np.zeros((len(outer), 0))
        transform = np.hstack([np.eye(len(outer)), elimination])
        order = outer + inner
        return (y_oo + elimination @ y_io,
                transform @ noise[np.ix_(order, order)] @ transform.conj().T)

    def voltages(self, omega, injected):
        """Node voltages for currents injected into nodes, {node: amps}."""
        y, _ = self.matrices(omega)
        current = np.zeros(len(self.nodes), dtype=complex)
        for name, amps in injected.items():
            current[self.nodes.index(name)] += amps
        solution = np.linalg.solve(y, current)
        return {name: solution[index] for index, name in enumerate(self.nodes)}

    def two_port(self, input_port, output_port, frequencies):
        """The circuit between two ports as a scikit-rf network that carries its noise."""
        admittances, correlations = [], []
        for frequency in frequencies:
            y, noise = self.reduce([input_port, output_port], 2 * np.pi * frequency)
            admittances.append(y)
            correlations.append(noise)
        return network(frequencies, np.array(admittances), np.array(correlations))


def network(frequencies, admittance, correlation):
    """A noisy two-port from its Y matrix and the correlation matrix of its Y-form noise currents.

    scikit-rf keeps noise in chain (ABCD) form, as a series voltage and a shunt current at the
    input, so the short-circuit currents are moved there: v = B i2 and i = i1 + D i2.
    """
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="hz")
    result = skrf.Network(frequency=frequency, s=skrf.network.y2s(admittance, z0=Z0), z0=Z0)
    chain = result.a
    transform = np.zeros_like(chain)
    transform[:, 0, 1] = chain[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = chain[:, 1, 1]
    result.noise = transform @ correlation @ np.conj(np.transpose(transform, (0, 2, 1)))
    result.noise_freq = frequency
    return result


def noise_figure_db(two_port, source_impedance=Z0):
    """IEEE noise figure with the source at 290 K; scikit-rf's own T0 is 290 K."""
    if not two_port.noisy:
        raise ModelError("the network carries no noise")
    factor = np.real(two_port.nf(source_impedance))
    if np.any(~np.isfinite(factor)) or np.any(factor < 1 - 1e-9):
        raise ModelError(f"noise factor out of range: {factor}")
    return 10 * np.log10(factor)
