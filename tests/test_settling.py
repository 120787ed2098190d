import numpy as np
import pytest

from bench import modes
from measure import MeasureError
from measure.settling import settling_error_db, time_average, transducer_gain_db, worst_change


def test_gain_of_a_known_divider():
    # A 50 ohm source straight into 50 ohm gives half the EMF at the load, which is 0 dB
    assert transducer_gain_db(2.0, 1.0) == pytest.approx(0.0)
    assert transducer_gain_db(2.0, 0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert transducer_gain_db(1.0j, 2.0) == pytest.approx(12.0412, abs=1e-4)


def test_zero_source_fails():
    with pytest.raises(MeasureError):
        transducer_gain_db(0.0, 1.0)


def test_error_has_no_sign():
    assert settling_error_db(-5.0, -5.7) == pytest.approx(0.7)
    assert settling_error_db(-5.7, -5.0) == pytest.approx(0.7)


def test_error_of_a_missing_gain_fails():
    with pytest.raises(MeasureError):
        settling_error_db(np.nan, -5.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_change_in_both_orders(order):
    errors = dict(list({"first": 0.05, "second": 0.61, "third": 0.2}.items())[::order])
    assert worst_change(errors) == ("second", pytest.approx(0.61))


def test_no_change_fails():
    with pytest.raises(MeasureError):
        worst_change({})


def test_time_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    values = 2.0 * time
    # The mean of 2 t over [1, 4] is 5
    assert time_average(time, values, 1.0, 4.0) == pytest.approx(5.0)
    assert time_average(time, values, 0.5, 3.0) == pytest.approx(3.5)


def test_time_average_outside_the_run_fails():
    with pytest.raises(MeasureError):
        time_average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], 1.0, 3.0)


def synthetic_run(path, late_change=None, bypass_gain=0.5, supply_amps=100e-6):
    """A run of the mode-change deck with fixed gains, each mode's own, on uneven steps."""
    generator = np.random.default_rng(3)
    steps = generator.uniform(10e-12, 20e-12, int(9.9e-6 / 15e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= 9.88e-6]
    emf = 6.3e-3 * (np.sin(2 * np.pi * 2.4e9 * time) + np.sin(2 * np.pi * 4.0e9 * time))
    gain = np.full(time.shape, bypass_gain)
    for edge, mode in (modes.CHANGES["byp_fall_lb"], modes.CHANGES["byp_fall_hb"]):
        gain[(time > edge) & (time < edge + 1.45e-6)] = 2.0 if mode == "lb" else 2.5
    edge = modes.CHANGES["en_fall_byp"][0]
    gain[(time > edge) & (time < edge + 1.45e-6)] = 1e-3
    if late_change:
        name, factor = late_change
        edge = modes.CHANGES[name][0]
        early = (time > edge + 0.9e-6) & (time < edge + 1.2e-6)
        gain[early] *= factor
    output = gain * emf / 2
    supply = np.full(time.shape, -supply_amps)
    table = np.column_stack([time, emf, output, supply])
    np.savetxt(path, table, header="time v(emf) v(rfout) i(vdd)", comments="", fmt="%.12e")
    return path


def test_settled_run(tmp_path):
    figures, _ = modes.evaluate(synthetic_run(tmp_path / "modes.txt"))
    assert figures["settle_max_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_byp_rise_lb_2g4_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)
    assert figures["gain_byp_fall_hb_4g0_db"] == pytest.approx(20 * np.log10(2.5), abs=0.01)
    assert figures["gain_en_fall_byp_2g4_db"] == pytest.approx(-60.0, abs=0.05)
    assert figures["i_bypass_ua"] == pytest.approx(100.0, rel=1e-6)


def test_late_change_is_found(tmp_path):
    # The low-band gain is 1 dB short 1 us after BYP falls
    figures, worst = modes.evaluate(synthetic_run(tmp_path / "modes.txt", ("byp_fall_lb", 10 ** (-1 / 20))))
    assert worst == "byp_fall_lb"
    assert figures["settle_max_db"] == pytest.approx(1.0, abs=0.02)


def test_truncated_run_fails(tmp_path):
    path = synthetic_run(tmp_path / "modes.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasureError):
        modes.evaluate(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "modes.txt"
    path.write_text("time v(emf) v(rfout)\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(MeasureError):
        modes.evaluate(path)
