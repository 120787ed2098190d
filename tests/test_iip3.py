import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import iip3
from measure import MeasureError

A1 = 4.0
IIP3_DBM = -10.0


def cubic_a3(a1, iip3_dbm):
    """a3 of a compressive cubic whose two-tone intercept is iip3_dbm of available power from 50 ohm."""
    amplitude_squared = 8 * iip3.SOURCE_OHMS * 1e-3 * 10 ** (iip3_dbm / 10)
    return -4 / 3 * a1 / amplitude_squared


def write_levels(folder, a1=A1, a3=cubic_a3(A1, IIP3_DBM), levels=iip3.LEVELS_DBM):
    # Uneven steps of 4 to 10 ps, as the simulator takes them
    generator = np.random.default_rng(7)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(4e-12, 10e-12, 12000))))
    time = time[time <= iip3.START + iip3.BEAT + 1e-9]

    for level in levels:
        amplitude = np.sqrt(8 * iip3.SOURCE_OHMS * 1e-3 * 10 ** (level / 10))
        emf = amplitude * (np.sin(2 * np.pi * 2.40e9 * time) + np.sin(2 * np.pi * 2.42e9 * time))
        output = a1 * emf + a3 * emf ** 3
        table = np.column_stack([time, emf, output])
        np.savetxt(iip3.level_file(folder, level), table, header="time v(emf) v(rfout)", comments="", fmt="%.15e")


def expected_dbm(a1, a3):
    amplitude = np.sqrt(4 / 3 * abs(a1 / a3))
    return 10 * np.log10(amplitude ** 2 / (8 * iip3.SOURCE_OHMS) / 1e-3)


def test_cubic_intercept_and_slope(tmp_path):
    write_levels(tmp_path)
    figures = iip3.analyse(tmp_path)

    assert expected_dbm(A1, cubic_a3(A1, IIP3_DBM)) == pytest.approx(IIP3_DBM)
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert figures["iip3_m50_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    assert figures["gain_db"] == pytest.approx(10 * np.log10(4 * A1 ** 2), abs=0.05)


def test_other_intercept(tmp_path):
    a3 = cubic_a3(2.0, 5.0)
    write_levels(tmp_path, a1=2.0, a3=a3)

    assert iip3.analyse(tmp_path)["iip3_dbm"] == pytest.approx(expected_dbm(2.0, a3), abs=0.2)


def test_missing_level_fails(tmp_path):
    write_levels(tmp_path)
    iip3.level_file(tmp_path, -35).unlink()

    with pytest.raises(MeasureError, match="no such file"):
        iip3.analyse(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_levels(tmp_path)
    path = iip3.level_file(tmp_path, -40)
    lines = path.read_text().splitlines()
    lines[300] = lines[300][:20]
    path.write_text("\n".join(lines))

    with pytest.raises(MeasureError, match="line 301"):
        iip3.analyse(tmp_path)


def test_wrong_level_fails(tmp_path):
    write_levels(tmp_path)
    os.replace(iip3.level_file(tmp_path, -40), iip3.level_file(tmp_path, -45))

    with pytest.raises(MeasureError, match="not -45 dBm each"):
        iip3.analyse(tmp_path)


def test_short_run_fails(tmp_path):
    write_levels(tmp_path)
    path = iip3.level_file(tmp_path, -25)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]))

    with pytest.raises(MeasureError, match="not 1.5e-08 to 6.5e-08 s"):
        iip3.analyse(tmp_path)


def test_post_step_fails_on_missing_run(tmp_path):
    root = Path(iip3.__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, "-m", "bench.iip3"], cwd=root, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))

    assert result.returncode != 0
    assert "iip3: " in result.stderr and "no such file" in result.stderr


def write_setup(folder, setup, a1, a3, seed, step_max, steps):
    """The cubic's output for every level of a two-tone set-up, at uneven steps of 4 ps to step_max."""
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(4e-12, step_max, steps))))
    time = time[time <= setup.start + setup.beat + 1e-9]
    for level in setup.levels:
        amplitude = np.sqrt(8 * iip3.SOURCE_OHMS * 1e-3 * 10 ** (level / 10))
        emf = amplitude * (np.sin(2 * np.pi * setup.tones[0] * time) + np.sin(2 * np.pi * setup.tones[1] * time))
        table = np.column_stack([time, emf, a1 * emf + a3 * emf ** 3])
        np.savetxt(iip3.level_file(folder, level), table, header="time v(emf) v(rfout)", comments="", fmt="%.15e")


def test_bypass_setup_reads_its_own_tones(tmp_path):
    setup = iip3.BYPASS
    write_setup(tmp_path, setup, 0.55, cubic_a3(0.55, 24.0), seed=11, step_max=10e-12, steps=6000)

    figures = iip3.analyse(tmp_path, setup)
    assert figures["iip3_dbm"] == pytest.approx(24.0, abs=0.2)
    assert figures["iip3_p0_dbm"] == pytest.approx(24.0, abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    # The low-band set-up looks for other tones and levels in the same folder
    with pytest.raises(MeasureError):
        iip3.analyse(tmp_path)


def test_high_band_setup_reads_4_ghz_tones(tmp_path):
    setup = iip3.HIGHBAND
    a1, a3 = 7.9, cubic_a3(7.9, -13.0)
    write_setup(tmp_path, setup, a1, a3, seed=13, step_max=5e-12, steps=16000)

    assert setup.products == pytest.approx((3.98e9, 4.04e9))
    figures = iip3.analyse(tmp_path, setup)
    assert figures["iip3_dbm"] == pytest.approx(expected_dbm(a1, a3), abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.01)
    # The low band's tones are not in these runs
    with pytest.raises(MeasureError):
        iip3.analyse(tmp_path)


def test_row_setup_reads_two_levels(tmp_path):
    setup = iip3.ROW
    a1, a3 = 5.4, cubic_a3(5.4, -9.3)
    write_setup(tmp_path, setup, a1, a3, seed=17, step_max=8e-12, steps=12000)

    assert setup.levels == (-40, -30) and setup.read_at == -40
    figures = iip3.analyse(tmp_path, setup)
    assert figures["iip3_dbm"] == pytest.approx(expected_dbm(a1, a3), abs=0.05)
    assert figures["iip3_m30_dbm"] == pytest.approx(expected_dbm(a1, a3), abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3, abs=0.02)
    # The low band's six levels are not all there
    with pytest.raises(MeasureError):
        iip3.analyse(tmp_path)
