import math
from pathlib import Path

import numpy as np
import pytest

from model import spice
from model.distortion import Nonlinear, two_tone
from model.elements import DEVICE_PARAMETERS, device_y, fit_device, taylor_coefficients
from model.lna import cascade_coefficients, intercept_amplitude, referred_through, split_branch
from model.noisy import Circuit, ModelError, noise_figure_db

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = [1e9, 2.4e9]


def matched_pad(loss_db, kelvin):
    """A matched pi attenuator between 50 ohm ports."""
    ratio = 10 ** (loss_db / 20)
    shunt, series = 50 * (ratio + 1) / (ratio - 1), 50 * (ratio ** 2 - 1) / (2 * ratio)
    circuit = Circuit(kelvin)
    circuit.resistor("in", "0", shunt)
    circuit.resistor("in", "out", series)
    circuit.resistor("out", "0", shunt)
    return circuit.two_port("in", "out", FREQUENCIES)


def amplifier(gm, kelvin):
    """Matched 50 ohm in and out; its only noise is the input resistor's, so F = 1 + T / T0."""
    circuit = Circuit(kelvin)
    circuit.resistor("in", "0", 50.0)
    circuit.transconductance("0", "out", "in", "0", gm)
    circuit.resistor("out", "0", 50.0, noisy=False)
    return circuit.two_port("in", "out", FREQUENCIES)


# NOISE ALGEBRA

@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_matched_pad_at_290_k_has_its_loss_as_noise_figure(loss_db):
    np.testing.assert_allclose(noise_figure_db(matched_pad(loss_db, 290.0)), loss_db, atol=0.01)


def test_hot_pad_follows_its_temperature():
    # F = 1 + (L - 1) T / T0, so a 3 dB pad at 580 K has F = 3
    np.testing.assert_allclose(noise_figure_db(matched_pad(10 * math.log10(2), 580.0)), 10 * math.log10(3), atol=0.01)


def test_friis_order():
    # gain (25 gm)^2: 25 for 0.2 S and 4 for 0.08 S; F = 2 at 290 K and 11 at 2900 K
    quiet, loud = amplifier(0.2, 290.0), amplifier(0.08, 2900.0)
    np.testing.assert_allclose(np.abs(quiet.s[:, 1, 0]) ** 2, 25, rtol=1e-9)
    forward = 10 ** (noise_figure_db(quiet ** loud) / 10)
    backward = 10 ** (noise_figure_db(loud ** quiet) / 10)
    np.testing.assert_allclose(forward, 2 + (11 - 1) / 25, rtol=1e-6)
    np.testing.assert_allclose(backward, 11 + (2 - 1) / 4, rtol=1e-6)


# INTERCEPT

def two_tone_intercept(transfer, amplitude=1e-3):
    """Input amplitude of the third-order intercept of a memoryless transfer, from its spectrum."""
    count, first, second = 4096, 100, 110
    time = np.arange(count) / count
    out = transfer(amplitude * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time)))
    spectrum = np.abs(np.fft.rfft(out)) * 2 / count
    return amplitude * math.sqrt(spectrum[first] / spectrum[2 * first - second])


def test_intercept_of_one_stage():
    expected = math.sqrt(4 / 3 * 10 / 0.75)
    assert intercept_amplitude(10.0, -0.75) == pytest.approx(expected, rel=1e-12)
    assert two_tone_intercept(lambda x: 10 * x - 0.75 * x ** 3) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("order", ["gain first", "buffer first"])
def test_intercept_of_two_stages_in_both_orders(order):
    gain, buffer = (10.0, -40.0), (0.5, -0.3)
    first, second = (gain, buffer) if order == "gain first" else (buffer, gain)
    total = cascade_coefficients(first, second)

    def chain(x):
        middle = first[0] * x + first[1] * x ** 3
        return second[0] * middle + second[1] * middle ** 3

    assert intercept_amplitude(*total) == pytest.approx(two_tone_intercept(chain), rel=2e-3)
    # both compress, so the stages' 1 / A^2 add, the second referred back by the first's gain
    alone = 1 / intercept_amplitude(*first) ** 2 + first[0] ** 2 / intercept_amplitude(*second) ** 2
    assert intercept_amplitude(*total) == pytest.approx(1 / math.sqrt(alone), rel=1e-9)


def test_expanding_stage_cancels_a_compressing_one():
    # 0.1 from the first stage against -0.0125 times 2^3 from the second
    total = cascade_coefficients((2.0, 0.1), (1.0, -0.0125))
    assert abs(total[1]) < 1e-12


def test_no_third_order_fails():
    with pytest.raises(ModelError):
        intercept_amplitude(1.0, 0.0)


# BLOCK READ-OFFS

def test_device_fit_recovers_its_values():
    known = {"rg": 6.0, "cgs": 240e-15, "cgd": 130e-15, "cgb": 5e-15, "gm": 0.06, "gmb": 0.007,
             "gds": 0.004, "cdb": 65e-15, "csb": 70e-15}
    omega = 2 * math.pi * 2.4e9
    fitted = fit_device(device_y(known, omega), omega)
    for name in DEVICE_PARAMETERS:
        assert fitted[name] == pytest.approx(known[name], rel=0.01), name


def test_device_fit_refuses_a_negative_transconductance():
    known = {"rg": 6.0, "cgs": 240e-15, "cgd": 130e-15, "cgb": 5e-15, "gm": 0.06, "gmb": 0.007,
             "gds": 0.004, "cdb": 65e-15, "csb": 70e-15}
    omega = 2 * math.pi * 2.4e9
    y = device_y(known, omega)
    y[1, :] *= -1
    with pytest.raises(ModelError):
        fit_device(y, omega)


def test_taylor_coefficients_of_a_known_law():
    axis = np.linspace(-0.04, 0.04, 9)
    points = np.array([(g, d, s) for s in axis for d in axis for g in axis])
    g, d, s = points.T
    current = 5e-3 + 0.06 * g + 0.004 * d + 0.2 * g ** 2 - 0.3 * g ** 3 + 0.05 * g * d - 0.02 * g ** 2 * s
    found = taylor_coefficients(points, current)
    assert found[(1, 0, 0)] == pytest.approx(0.06, rel=1e-6)
    assert found[(2, 0, 0)] == pytest.approx(0.2, rel=1e-6)
    assert found[(3, 0, 0)] == pytest.approx(-0.3, rel=1e-6)
    assert found[(1, 1, 0)] == pytest.approx(0.05, rel=1e-6)
    assert found[(2, 0, 1)] == pytest.approx(-0.02, rel=1e-6)
    with pytest.raises(ModelError):
        taylor_coefficients(points + 0.05, current)


def test_tuned_branch_splits_at_its_switch():
    # 1 pF and 30 ohm in series with a 19 ohm switch that has 20 fF across it
    omega = 2 * math.pi * 2.4e9
    end = 1 / 19.0 + 1j * omega * 20e-15
    branch = 1 / (30.0 + 1 / (1j * omega * 1e-12) + 1 / end)
    c_series, r_series, g_end, c_end = split_branch(branch, end, omega)
    assert c_series == pytest.approx(1e-12, rel=1e-9)
    assert r_series == pytest.approx(30.0, rel=1e-9)
    assert g_end == pytest.approx(1 / 19.0, rel=1e-9)
    assert c_end == pytest.approx(20e-15, rel=1e-9)


# VOLTERRA TWO-TONE

def degenerated_stage(g1, g2, g3, degeneration, load):
    """A transconductor with its source resistor; the gate sits on a 50 ohm termination."""
    circuit = Circuit(290.0)
    circuit.resistor("in", "0", 50.0, noisy=False)
    circuit.resistor("in", "0", 50.0, noisy=False)  # source
    circuit.transconductance("out", "src", "in", "src", g1)
    circuit.resistor("src", "0", degeneration, noisy=False)
    circuit.resistor("out", "0", load, noisy=False)
    # the law in the gate-source voltage, written in terminal voltages to ground
    law = {(2, 0, 0): g2, (1, 0, 1): -2 * g2, (0, 0, 2): g2,
           (3, 0, 0): g3, (2, 0, 1): -3 * g3, (1, 0, 2): 3 * g3, (0, 0, 3): -g3}
    return circuit, Nonlinear("m", "in", "out", "src", law)


def time_domain_intercept(g1, g2, g3, degeneration, load, emf=1e-3):
    """The same stage solved point by point in time, its products read by an FFT."""
    count, first, second = 4096, 100, 101
    time = np.arange(count) / count
    gate = emf / 2 * (np.cos(2 * np.pi * first * time) + np.cos(2 * np.pi * second * time))
    current = g1 * gate / (1 + g1 * degeneration)
    for _ in range(60):
        control = gate - degeneration * current
        law = g1 * control + g2 * control ** 2 + g3 * control ** 3
        slope = -degeneration * (g1 + 2 * g2 * control + 3 * g3 * control ** 2) - 1
        current = current - (law - current) / slope
    spectrum = np.abs(np.fft.rfft(load * current)) * 2 / count
    return emf * math.sqrt(spectrum[first] / spectrum[2 * first - second])


@pytest.mark.parametrize("degeneration", [0.0, 10.0])
def test_two_tone_matches_a_time_domain_solution(degeneration):
    g1, g2, g3, load = 0.06, 0.23, -0.3, 200.0
    circuit, device = degenerated_stage(g1, g2, g3, max(degeneration, 1e-9), load)
    result = two_tone(circuit, "in", [device], 2.4e9, 20e6, emf=1.0)
    fundamental = abs(result["tones"]["out"][2.4e9])
    product = abs(result["products"]["out"][2.38e9])
    expected = time_domain_intercept(g1, g2, g3, degeneration, load)
    assert intercept_amplitude(fundamental, 4 / 3 * product) == pytest.approx(expected, rel=0.01)


def test_floating_gate_follows_the_channel():
    # i = 2 vg vd with the gate at the mean of 0.2 V and 0.1 V
    switch = Nonlinear("switch", None, "a", "b", {(1, 1, 0): 2.0})
    voltages = switch.voltages({"a": 0.2, "b": 0.1})
    assert voltages == pytest.approx([0.15, 0.2, 0.1])
    assert switch.quadratic(voltages, voltages) == pytest.approx(0.06)
    tied = Nonlinear("device", "g", "a", "b", {(1, 1, 0): 2.0})
    assert tied.voltages({"a": 0.2, "b": 0.1}) == pytest.approx([0.0, 0.2, 0.1])


def test_more_drawn_gain_lowers_the_intercept():
    assert referred_through(-9.0, 2.0, 2.0 * 10 ** (0.5 / 20)) == pytest.approx(-9.5, abs=1e-9)
    assert referred_through(-9.0, 4.0, 2.0) == pytest.approx(-9.0 + 20 * math.log10(2), abs=1e-9)
    with pytest.raises(ModelError):
        referred_through(-9.0, 0.0, 2.0)


def test_two_tone_needs_whole_multiples():
    circuit, device = degenerated_stage(0.06, 0.2, -0.3, 1.0, 100.0)
    with pytest.raises(ModelError):
        two_tone(circuit, "in", [device], 2.41e9, 20e6)


# SIMULATOR OUTPUT

def test_missing_printed_value_fails(tmp_path):
    deck = "* divider\nV1 a 0 dc 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert spice.run(tmp_path, "divider", deck, ["v(b)"])["v(b)"] == pytest.approx(0.5)
    with pytest.raises(spice.SimulationError, match="printed no"):
        spice.run(tmp_path, "divider", deck, ["v(c)"])


def test_garbled_deck_fails(tmp_path):
    deck = "* broken\nV1 a 0 dc 1\nR1 a b\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "broken", deck, ["v(a)"])


def test_only_the_resistor_iterate_warning_passes():
    iterate = "OSDI(debug) n.xdut.xcore.xcas.xrcg.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax"
    assert spice.failed_lines(iterate + "\nv(b) = 5.0e-01\n") == []
    current = "OSDI(debug) n.xr1.nr1: WARNING: Ip1 current density is greater than specified by jmax"
    dropped = "Warning: unknown line ignored: xq1 a b c"
    assert spice.failed_lines(f"{iterate}\n{current}\n{dropped}\n") == [current, dropped]


def test_garbled_line_is_not_read_as_a_value():
    values = spice.parse_printed("v(b) = 5.0e-01\nv(c) = 1.0e-0x1\nv(d) = 2.0,3.0\n")
    assert values == {"v(b)": 0.5, "v(d)": complex(2.0, 3.0)}


def test_command_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()
