import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import function
from measure import MeasureError

STEP = 25e-12
LB_GAIN_DB = 13.0
HB_GAIN_DB = 11.0
REJECTED_DB = -6.0
LB_AMPS = 4.75e-3
HB_AMPS = 4.6e-3
LEAKAGE = 5e-9
SUPPLY_ON = 9e-3
REFERENCE = 100e-6
DISCHARGE = 2e-3  # excess supply current when EN falls, decaying with DISCHARGE_TAU
DISCHARGE_TAU = 300e-9
STEP_RISE = 0.08
STEP_FALL = -0.05
STEP_TAU = 10e-9


def settling(time, edges, final, tau):
    """Current of one input device: zero until its mode begins, then an exponential approach."""
    current = np.full_like(time, LEAKAGE)
    for start, stop in edges:
        inside = (time >= start) & (time < stop)
        current[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
    return current


def mean_over_window(final, after_edge, tau=40e-9):
    """Exact mean of the exponential approach over a gain window that opens after_edge past its edge."""
    span = function.GAIN_SPAN
    return final * (1 - tau / span * (np.exp(-after_edge / tau) - np.exp(-(after_edge + span) / tau)))


def mean_disabled(after):
    """Exact mean of the disabled supply current over the span that opens after the EN edge."""
    span = function.SPAN
    decay = np.exp(-after / DISCHARGE_TAU) - np.exp(-(after + span) / DISCHARGE_TAU)
    return REFERENCE + DISCHARGE * DISCHARGE_TAU / span * decay


def bursts(time):
    """Envelope of the tone bursts, on from the lead before each window until it closes."""
    inside = np.zeros_like(time, dtype=bool)
    for _, opens in function.WINDOWS.values():
        inside |= (time >= opens - function.BURST_LEAD) & (time < opens + function.GAIN_SPAN)
    return inside.astype(float)


def output_steps(time, step_tau):
    """Steps that jump at each BAND edge and decay back to the level before it."""
    output = np.zeros_like(time)
    for edge, height in ((function.BAND_RISE, STEP_RISE), (function.BAND_FALL, STEP_FALL)):
        after = time >= edge
        output[after] += height * np.exp(-(time[after] - edge) / step_tau)
    return output


def write_run(folder, tau=40e-9, stuck_band=False, lb_amps=LB_AMPS, step_tau=STEP_TAU, drop=None, name="function.txt"):
    time = np.arange(0, function.STOP + STEP / 2, STEP)
    lb_spans = [(function.ENABLE, function.BAND_RISE), (function.BAND_FALL, np.inf)]
    hb_spans = [(function.BAND_RISE, function.BAND_FALL)]
    if stuck_band:
        lb_spans, hb_spans = [(function.ENABLE, np.inf)], []
    lb = settling(time, lb_spans, lb_amps, tau)
    hb = settling(time, hb_spans, HB_AMPS, tau)

    # Each mode passes its own tone and rejects the other
    amplitude = 6.3e-3 * bursts(time)
    emf = amplitude * np.sin(2 * np.pi * 2.4e9 * time) + amplitude * np.sin(2 * np.pi * 4.0e9 * time + 0.3)
    high_band = np.zeros_like(time, dtype=bool)
    for start, stop in hb_spans:
        high_band |= (time >= start) & (time < stop)
    gain_24 = np.where(high_band, 10 ** (REJECTED_DB / 20), 10 ** (LB_GAIN_DB / 20)) / 2
    gain_40 = np.where(high_band, 10 ** (HB_GAIN_DB / 20), 10 ** (REJECTED_DB / 20)) / 2
    output = (gain_24 * amplitude * np.sin(2 * np.pi * 2.4e9 * time - 1.1)
              + gain_40 * amplitude * np.sin(2 * np.pi * 4.0e9 * time + 0.3 - 2.0) + 0.01)
    output += output_steps(time, step_tau)

    # The source's branch current is negative while it delivers
    after = np.maximum(time - function.DISABLE, 0)
    supply = np.where(time < function.DISABLE, SUPPLY_ON, REFERENCE + DISCHARGE * np.exp(-after / DISCHARGE_TAU))

    columns = {"time": time, "v(emf)": emf, "v(rfout)": output, function.CURRENTS["lb"]: lb,
               function.CURRENTS["hb"]: hb, function.SUPPLY: -supply}
    columns.pop(drop, None)
    path = folder / name
    np.savetxt(path, np.column_stack(list(columns.values())), header=" ".join(columns), comments="", fmt="%.12e")
    return path


def test_known_gain_and_currents(tmp_path):
    figures, faults = function.evaluate(write_run(tmp_path))

    assert faults == []
    assert figures["gain_enable_db"] == pytest.approx(LB_GAIN_DB, abs=0.1)
    assert figures["gain_fall_db"] == pytest.approx(LB_GAIN_DB, abs=0.1)
    assert figures["gain_rise_db"] == pytest.approx(HB_GAIN_DB, abs=0.1)
    assert figures["gain_db"] == pytest.approx(HB_GAIN_DB, abs=0.1)
    enable_opens, rise_opens = function.WINDOWS["enable"][1], function.WINDOWS["rise"][1]
    assert figures["i_enable_ma"] == pytest.approx(1e3 * mean_over_window(LB_AMPS, enable_opens - function.ENABLE), rel=1e-3)
    assert figures["i_rise_ma"] == pytest.approx(1e3 * mean_over_window(HB_AMPS, rise_opens - function.BAND_RISE), rel=1e-3)
    assert figures["idle_rise_ua"] == pytest.approx(1e6 * LEAKAGE, rel=1e-6)
    assert figures["settle_fall_pct"] < 0.2


def test_known_disabled_current(tmp_path):
    figures, _ = function.evaluate(write_run(tmp_path))

    assert figures["i_off_100ns_ua"] == pytest.approx(1e6 * mean_disabled(100e-9), rel=1e-3)
    assert figures["i_off_1us_ua"] == pytest.approx(1e6 * mean_disabled(1000e-9), rel=1e-3)


def test_known_band_steps(tmp_path):
    figures, faults = function.evaluate(write_run(tmp_path))

    assert faults == []
    assert figures["band_step_rise_mv"] == pytest.approx(1e3 * STEP_RISE, rel=1e-3)
    assert figures["band_step_fall_mv"] == pytest.approx(1e3 * STEP_FALL, rel=1e-3)
    settling = {"rise": STEP_TAU * np.log(STEP_RISE / function.STEP_SETTLED),
                "fall": STEP_TAU * np.log(-STEP_FALL / function.STEP_SETTLED)}
    for name, expected in settling.items():
        assert figures[f"band_settle_{name}_ns"] == pytest.approx(1e9 * expected, abs=1e9 * STEP)


def test_unsettled_band_step_fails(tmp_path):
    figures, faults = function.evaluate(write_run(tmp_path, step_tau=100e-9))

    assert "band_settle_rise_ns" not in figures
    assert any(fault.startswith("rise: rfout is not back within 1 mV") for fault in faults)
    assert any(fault.startswith("fall: rfout is not back within 1 mV") for fault in faults)


@pytest.mark.parametrize("column", [function.SUPPLY, "v(rfout)"])
def test_missing_column_fails(tmp_path, column):
    with pytest.raises(MeasureError, match=f"no column {re.escape(column)}"):
        function.evaluate(write_run(tmp_path, drop=column))


def test_stuck_band_fails(tmp_path):
    figures, faults = function.evaluate(write_run(tmp_path, stuck_band=True))

    assert any("rise: the hb input device carries" in fault for fault in faults)
    assert any("rise: the idle lb input device" in fault for fault in faults)


def test_weak_selected_device_fails(tmp_path):
    _, faults = function.evaluate(write_run(tmp_path, lb_amps=4.0e-3))

    assert any(fault.startswith("enable: the lb input device carries") and "under 4.4 mA" in fault for fault in faults)


def test_unsettled_current_fails(tmp_path):
    figures, faults = function.evaluate(write_run(tmp_path, tau=100e-9))

    assert figures["settle_enable_pct"] > 2
    assert any("enable: the lb input device is" in fault for fault in faults)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        function.evaluate(tmp_path / "function.txt")


def test_garbled_file_fails(tmp_path):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))

    with pytest.raises(MeasureError, match="non-numeric"):
        function.evaluate(path)


def test_short_run_fails(tmp_path):
    path = write_run(tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]))

    with pytest.raises(MeasureError, match="before the last span it reads"):
        function.evaluate(path)


@pytest.mark.parametrize("stuck_band, status", [(False, 0), (True, 1)])
def test_post_step_exit_status(tmp_path, stuck_band, status):
    write_run(tmp_path, stuck_band=stuck_band)
    root = Path(function.__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, "-m", "bench.function"], cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))

    assert result.returncode == status, result.stderr
    assert "gain_db = " in result.stdout
    assert "i_off_1us_ua = " in result.stdout
