import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import largesignal
from measure import (MeasureError, blocker_loss_db, input_p1db, mos_terminals, read_netlist, read_wrdata,
                     terminal_stress)

ROOT = Path(largesignal.__file__).resolve().parents[1]

# Cubic y = A1 x - A3 x^3 of tests/cases/largesignal_cubic.txt, whose 1 dB point is -20 dBm
A1 = 3.0
A3 = 4 / 3 * A1 * (1 - 10 ** (-1 / 20)) / (8 * 50 * 1e-3 * 10 ** (-20 / 10))
P1DB_DBM = -20.0
BLOCKING_A3 = 54.4  # costs a -60 dBm tone 1.0 dB beside a -20 dBm blocker
LEVELS = (-40, -23, -19, -14)
STOP = 8e-9  # past the second window of every single tone
BLOCKER_STOP = 11e-9

DEVICES = {
    "xdut.xc.xm1": ("xdut.mid", "a", "0", "0"),
    "xdut.xp1": ("y", "xdut.mid", "xdut.src", "vdd"),
}


def emf_amplitude(level):
    return np.sqrt(8 * largesignal.SOURCE_OHMS * 1e-3 * 10 ** (level / 10))


def cubic_gain_db(level, a1=A1, a3=A3):
    return 20 * np.log10(2 * (a1 - 0.75 * a3 * emf_amplitude(level) ** 2))


def cubic_p1db_dbm(a1, a3):
    amplitude_squared = 4 / 3 * a1 / a3 * (1 - 10 ** (-1 / 20))
    return 10 * np.log10(amplitude_squared / (8 * largesignal.SOURCE_OHMS) / 1e-3)


def cubic_p1db_from_dbm(a1, a3, reference):
    """Level at which the cubic's gain is 1 dB below its gain at the reference level."""
    per_milliwatt = 0.75 * a3 * 8 * largesignal.SOURCE_OHMS * 1e-3
    ratio = 10 ** (-1 / 20)
    return 10 * np.log10((a1 - ratio * (a1 - per_milliwatt * 10 ** (reference / 10))) / per_milliwatt)


def uneven_time(stop, seed=11, shortest=4e-12, longest=5e-12):
    # Steps of 4 to 5 ps, as the simulator takes them under a 5 ps cap
    generator = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(generator.uniform(shortest, longest, int(stop / shortest) + 10))))
    return time[time <= stop]


def write_run(path, time, emf, output, names=("time", "v(emf)", "v(rfout)")):
    columns = {"time": time, "v(emf)": emf, "v(rfout)": output}
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="", fmt="%.15e")


def write_p1db(folder, levels=LEVELS, a1=A1, a3=A3, tone=2.44e9, stop=STOP, drift=0.0, drifting=None, time=None):
    """Runs p1db_TONE_LEVEL.txt of the cubic, whose gain may rise linearly in time at the drifting levels."""
    time = uneven_time(stop) if time is None else time
    for level in levels:
        emf = emf_amplitude(level) * np.sin(2 * np.pi * tone * time)
        rise = drift if drifting is None or level in drifting else 0.0
        output = (a1 * emf - a3 * emf ** 3) * (1 + rise * time / 1e-9)
        write_run(Path(folder) / f"p1db_{largesignal.tone_name(tone)}_{level}.txt", time, emf, output)


def write_blocker(folder, wanted, blockers, a1=A1, a3=BLOCKING_A3, leak_db=None, blocker_dbm=-20):
    """blocker_alone.txt, and blocker_both and blocker_only of each blocker; a3 may be given per blocker."""
    time = uneven_time(BLOCKER_STOP)
    tone = emf_amplitude(-60) * np.sin(2 * np.pi * wanted * time)
    write_run(Path(folder) / "blocker_alone.txt", time, tone, a1 * tone - BLOCKING_A3 * tone ** 3)
    for blocker in blockers:
        name = largesignal.tone_name(blocker)
        cube = a3[blocker] if isinstance(a3, dict) else a3
        strong = emf_amplitude(blocker_dbm) * np.sin(2 * np.pi * blocker * time)
        for run, emf in (("both", tone + strong), ("only", strong)):
            output = a1 * emf - cube * emf ** 3
            if run == "only" and leak_db is not None:
                output = output + 10 ** (leak_db / 20) * blocked_amplitude(a1, cube) * np.cos(2 * np.pi * wanted * time)
            write_run(Path(folder) / f"blocker_{run}_{name}.txt", time, emf, output)


SWEEP = (-30, -25, -15)


def write_curve(folder, wanted, blockers, levels=SWEEP):
    time = uneven_time(BLOCKER_STOP)
    tone = emf_amplitude(-60) * np.sin(2 * np.pi * wanted * time)
    write_run(Path(folder) / "blocker_alone.txt", time, tone, A1 * tone - BLOCKING_A3 * tone ** 3)
    for blocker in blockers:
        for level in levels:
            emf = tone + emf_amplitude(level) * np.sin(2 * np.pi * blocker * time)
            path = Path(folder) / f"blocker_sweep_{largesignal.tone_name(blocker)}_{level}.txt"
            write_run(path, time, emf, A1 * emf - BLOCKING_A3 * emf ** 3)


def blocked_amplitude(a1, a3, level=-20):
    """Output amplitude of the wanted tone beside the blocker, from the cubic's describing function."""
    wanted, strong = emf_amplitude(-60), emf_amplitude(level)
    return wanted * (a1 - 0.75 * a3 * wanted ** 2 - 1.5 * a3 * strong ** 2)


def cubic_loss_db(a3, level=-20):
    alone = emf_amplitude(-60) * (A1 - 0.75 * a3 * emf_amplitude(-60) ** 2)
    return 20 * np.log10(alone / blocked_amplitude(A1, a3, level))


def run_post(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "bench.largesignal", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def survival_folder(folder, cases, runs):
    shutil.copy(cases / "largesignal_run.sp", folder / "run.sp")
    shutil.copy(cases / "largesignal_cells.spice", folder / "largesignal_cells.spice")
    for mode, case in runs.items():
        shutil.copy(cases / case, folder / f"survival_{mode}.txt")
    return folder


# INPUT 1 DB COMPRESSION

def test_cubic_case_holds_its_curve(cases):
    table = np.loadtxt(cases / "largesignal_cubic.txt", skiprows=1)

    np.testing.assert_allclose(table[:, 1], cubic_gain_db(table[:, 0]), atol=1e-8)
    assert cubic_p1db_dbm(A1, A3) == pytest.approx(P1DB_DBM)


def test_cubic_p1db(cases):
    table = np.loadtxt(cases / "largesignal_cubic.txt", skiprows=1)
    result = input_p1db(table)

    # A straight line in power is exact on a cubic, which reads 0.04 dB above its true point from -40 dBm
    assert result.input_dbm == pytest.approx(cubic_p1db_from_dbm(A1, A3, -40), abs=1e-9)
    assert result.input_dbm == pytest.approx(P1DB_DBM + 0.04, abs=0.005)
    assert result.small_signal_db == pytest.approx(cubic_gain_db(-40), abs=1e-6)
    assert result.output_dbm == pytest.approx(result.input_dbm + result.small_signal_db - 1)
    assert not result.lower_bound


@pytest.mark.parametrize(
    "points, expected",
    [
        ([(-30, 10.0), (-20, 9.0), (-10, 8.0)], -20.0),
        # falls of 0.05 and 0.15 at 0.01 and 0.1 mW reach 1 dB (0.1087) at 0.0629 mW
        ([(-40, 10.0), (-20, 10 + 20 * np.log10(0.95)), (-10, 10 + 20 * np.log10(0.85))], -12.0153),
        # from the lowest level itself: 2 dB down at 0.01 mW puts 1 dB at 0.00576 mW
        ([(-30, 10.0), (-20, 8.0), (-10, 7.0)], -22.3967),
    ],
)
def test_straight_line_in_power_between_bracketing_levels(points, expected):
    result = input_p1db(points)

    assert result.input_dbm == pytest.approx(expected, abs=1e-4)
    assert result.small_signal_db == 10.0
    assert not result.lower_bound


def test_no_compression_is_a_lower_bound():
    result = input_p1db([(-10, 0.5), (0, 0.3), (10, -0.4)])

    assert result.lower_bound
    assert result.input_dbm == 10
    assert result.small_signal_db == 0.5


@pytest.mark.parametrize(
    "points, message",
    [
        ([(-30, 10.0), (-20, 8.0)], "at least 3 levels"),
        ([(-30, 10.0), (-10, 8.0), (-20, 9.0)], "rise without repeats"),
        ([(-30, 10.0), (-20, 9.5), (-20, 9.0), (-10, 8.0)], "rise without repeats"),
        ([(-30, 10.0), (-20, np.nan), (-10, 8.0)], "NaN"),
        ([(np.nan, 10.0), (-20, 9.0), (-10, 8.0)], "NaN"),
        ([(-30, 10.0), (-20, 11.5), (-10, 8.0)], "undecided"),
        ([(-30, 10.0), (-20, 8.5), (-10, 9.5)], "not bracketed once"),
        ([(-30, "ten"), (-20, 8.5), (-10, 9.5)], "pairs"),
    ],
)
def test_bad_compression_points_fail(points, message):
    with pytest.raises(MeasureError, match=message):
        input_p1db(points)


# BLOCKER LOSS

def test_blocker_loss_is_gain_alone_less_gain_blocked():
    assert blocker_loss_db(15.0, 13.75) == pytest.approx(1.25)
    assert blocker_loss_db(13.75, 15.0) == pytest.approx(-1.25)
    with pytest.raises(MeasureError, match="finite"):
        blocker_loss_db(15.0, np.nan)


# TERMINAL VOLTAGES

def test_terminals_follow_ngspice_names(cases):
    assert mos_terminals(read_netlist(cases / "largesignal_run.sp")) == DEVICES
    assert largesignal.terminals(cases / "largesignal_run.sp") == "v(a) v(vdd) v(xdut.mid) v(xdut.src) v(y)"


@pytest.mark.parametrize(
    "case, expected, worst",
    [
        ("largesignal_worst_first.txt",
         {"xdut.xc.xm1": (1.9, ("g", "s"), 2e-9), "xdut.xp1": (1.4, ("g", "b"), 2e-9)}, "xdut.xc.xm1"),
        ("largesignal_worst_last.txt",
         {"xdut.xc.xm1": (0.9, ("g", "s"), 2e-9), "xdut.xp1": (2.1, ("d", "b"), 3e-9)}, "xdut.xp1"),
    ],
)
def test_largest_terminal_voltage(cases, case, expected, worst):
    stresses, found = terminal_stress(DEVICES, read_wrdata(cases / case))

    assert set(stresses) == set(expected)
    for device, (volts, pair, time) in expected.items():
        assert stresses[device].volts == pytest.approx(volts)
        assert stresses[device].terminals == pair
        assert stresses[device].time == pytest.approx(time)
    assert found.device == worst
    assert found.volts == pytest.approx(expected[worst][0])


def test_missing_terminal_waveform_fails(cases):
    with pytest.raises(MeasureError, match=r"xdut\.src \(xdut\.xp1 s\)"):
        terminal_stress(DEVICES, read_wrdata(cases / "largesignal_missing_node.txt"))


def test_missing_include_fails(cases, tmp_path):
    shutil.copy(cases / "largesignal_run.sp", tmp_path / "run.sp")

    with pytest.raises(MeasureError, match="largesignal_cells.spice: no such file"):
        read_netlist(tmp_path / "run.sp")


def test_netlist_without_devices_fails(cases):
    with pytest.raises(MeasureError, match="no sg13_lv MOS"):
        terminal_stress(mos_terminals("* empty\nR1 a 0 1k\n"), read_wrdata(cases / "largesignal_worst_last.txt"))


def test_wrong_port_count_fails():
    text = "* deck\n.subckt cell a b\nXM1 a b 0 0 sg13_lv_nmos\n.ends\nX1 n1 cell\n"

    with pytest.raises(MeasureError, match="joins 1 nodes to cell, which has 2 ports"):
        mos_terminals(text)


# SURVIVAL POST STEP

def test_survival_figures(cases, tmp_path):
    folder = survival_folder(tmp_path, cases, {"lb": "largesignal_worst_first.txt",
                                               "hb": "largesignal_worst_last.txt"})
    figures = largesignal.survival(folder)

    assert figures["devices"] == 2
    assert figures["v_max_lb_v"] == pytest.approx(1.9)
    assert figures["v_max_hb_v"] == pytest.approx(2.1)
    assert figures["v_max_v"] == pytest.approx(2.1)
    assert figures["pin_lb_dbm"] == pytest.approx(0.0, abs=0.01)
    assert figures["span_hb_ns"] == pytest.approx(4.0)
    table = (folder / "survival_devices.txt").read_text().splitlines()
    assert table[0].split()[:2] == ["hb", "xdut.xp1"]
    assert table[2].split()[:2] == ["lb", "xdut.xc.xm1"]


@pytest.mark.parametrize(
    "case, message",
    [
        ("largesignal_missing_node.txt", "have no waveform"),
        ("largesignal_truncated.txt", "line 6"),
    ],
)
def test_survival_bad_waveforms_fail(cases, tmp_path, case, message):
    folder = survival_folder(tmp_path, cases, {"lb": case})

    with pytest.raises(MeasureError, match=message):
        largesignal.survival(folder)


def test_survival_without_runs_fails(cases, tmp_path):
    result = run_post(survival_folder(tmp_path, cases, {}), "survival")

    assert result.returncode != 0
    assert "survival: " in result.stderr and "no survival_MODE.txt" in result.stderr


# P1DB POST STEP

def test_p1db_from_waveforms(tmp_path):
    write_p1db(tmp_path)
    figures, results = largesignal.p1db(tmp_path, [2.44e9])

    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db_from_dbm(A1, A3, -40), abs=0.005)
    assert figures["p1db_2g44_dbm"] == figures["p1db_dbm"]
    assert figures["p1db_ghz"] == pytest.approx(2.44)
    assert figures["gain_db"] == pytest.approx(cubic_gain_db(-40), abs=0.002)
    assert figures["gain_2g44_m19_db"] == pytest.approx(cubic_gain_db(-19), abs=0.002)
    assert figures["gain_2g44_m14_db"] < figures["gain_2g44_m19_db"]
    assert figures["p1db_lower_bound"] == 0
    assert figures["window_change_db"] < 0.005
    assert not results[2.44e9].lower_bound


def test_p1db_of_other_cubic_and_tone(tmp_path):
    write_p1db(tmp_path, a3=2 * A3, tone=4e9)

    figures, _ = largesignal.p1db(tmp_path, [4e9])

    assert figures["p1db_4g0_dbm"] == pytest.approx(cubic_p1db_from_dbm(A1, 2 * A3, -40), abs=0.005)
    # twice the cubic term: 3.01 dB lower, and 0.08 dB above it from -40 dBm
    assert figures["p1db_dbm"] == pytest.approx(P1DB_DBM - 3.01 + 0.08, abs=0.01)


@pytest.mark.parametrize("steep, other", [(3.3e9, 5e9), (5e9, 3.3e9)])
def test_p1db_is_the_least_of_the_tones(tmp_path, steep, other):
    write_p1db(tmp_path, a3=2 * A3, tone=steep)
    write_p1db(tmp_path, a3=A3, tone=other)
    figures, _ = largesignal.p1db(tmp_path, [3.3e9, 5e9])

    low, high = cubic_p1db_from_dbm(A1, 2 * A3, -40), cubic_p1db_from_dbm(A1, A3, -40)
    assert figures["p1db_dbm"] == pytest.approx(low, abs=0.005)
    assert figures["p1db_ghz"] == pytest.approx(steep / 1e9)
    assert figures[f"p1db_{largesignal.tone_name(steep)}_dbm"] == pytest.approx(low, abs=0.005)
    assert figures[f"p1db_{largesignal.tone_name(other)}_dbm"] == pytest.approx(high, abs=0.005)


def test_p1db_missing_tone_fails(tmp_path):
    write_p1db(tmp_path, tone=3.3e9)
    write_p1db(tmp_path, tone=4e9)

    with pytest.raises(MeasureError, match="no p1db_5g0_LEVEL.txt"):
        largesignal.p1db(tmp_path, [3.3e9, 4e9, 5e9])


def test_p1db_wrong_level_fails(tmp_path):
    write_p1db(tmp_path)
    os.replace(tmp_path / "p1db_2g44_-19.txt", tmp_path / "p1db_2g44_-20.txt")

    with pytest.raises(MeasureError, match="not -20 dBm"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_missing_column_fails(tmp_path):
    write_p1db(tmp_path)
    time = uneven_time(STOP)
    write_run(tmp_path / "p1db_2g44_-19.txt", time, np.sin(time), np.sin(time), names=("time", "v(emf)"))

    with pytest.raises(MeasureError, match=r"no column v\(rfout\)"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_garbled_run_fails(tmp_path):
    write_p1db(tmp_path)
    path = tmp_path / "p1db_2g44_-23.txt"
    lines = path.read_text().splitlines()
    lines[1200] = lines[1200].replace("e-", "x-", 1)
    path.write_text("\n".join(lines))

    with pytest.raises(MeasureError, match="line 1201: non-numeric"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_truncated_run_fails(tmp_path):
    write_p1db(tmp_path)
    path = tmp_path / "p1db_2g44_-14.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1300]))

    with pytest.raises(MeasureError, match="not 5e-09 to 6.2.*e-09 s"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_coarse_run_fails(tmp_path):
    write_p1db(tmp_path, time=uneven_time(STOP, shortest=18e-12, longest=20e-12))

    with pytest.raises(MeasureError, match="time points between 5e-09 and"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_unsettled_run_fails(tmp_path):
    write_p1db(tmp_path, drift=0.005)

    with pytest.raises(MeasureError, match="p1db_2g44_-40.txt: .* has not settled"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_unsettled_bracket_fails(tmp_path):
    write_p1db(tmp_path, drift=0.005, drifting=[-19])

    with pytest.raises(MeasureError, match="p1db_2g44_-19.txt: .* has not settled"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_level_past_the_bracket_may_creep(tmp_path):
    write_p1db(tmp_path, drift=0.005, drifting=[-14])
    figures, _ = largesignal.p1db(tmp_path, [2.44e9])

    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db_from_dbm(A1, A3, -40), abs=0.005)
    assert figures["window_change_db"] < 0.005


def test_p1db_reads_the_later_window(tmp_path):
    write_p1db(tmp_path, drift=0.0003)
    figures, _ = largesignal.p1db(tmp_path, [2.44e9])

    # A gain rising linearly in time reads its value at each window's centre
    rises = [20 * np.log10(1 + 0.0003 * (start + stop) / 2 / 1e-9) for start, stop in largesignal.windows([2.44e9])]
    assert figures["gain_2g44_m40_db"] == pytest.approx(cubic_gain_db(-40) + rises[1], abs=0.002)
    assert figures["window_change_db"] == pytest.approx(rises[1] - rises[0], abs=0.002)


def test_p1db_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="no p1db_2g44_LEVEL.txt"):
        largesignal.p1db(tmp_path, [2.44e9])


def test_p1db_post_fails_unless_a_bound_is_accepted(tmp_path):
    write_p1db(tmp_path, levels=[-40, -35, -30, -28])

    refused = run_post(tmp_path, "p1db", "--tone", "2.44e9")
    accepted = run_post(tmp_path, "p1db", "--tone", "2.44e9", "--lower-bound")

    assert refused.returncode != 0
    assert "p1db: " in refused.stderr and "do not bracket" in refused.stderr
    assert accepted.returncode == 0, accepted.stderr
    assert "p1db_lower_bound = 1" in accepted.stdout
    assert "p1db_dbm = -28" in accepted.stdout


def test_p1db_post_fails_on_any_open_tone(tmp_path):
    write_p1db(tmp_path, tone=3.3e9)
    write_p1db(tmp_path, levels=[-40, -35, -30, -28], tone=4e9)

    refused = run_post(tmp_path, "p1db", "--tone", "3.3e9", "--tone", "4e9")

    assert refused.returncode != 0
    assert "at 4e+09 Hz" in refused.stderr and "do not bracket" in refused.stderr
    assert "p1db_3g3_dbm = " in refused.stdout and "p1db_4g0_lower_bound = 1" in refused.stdout


# BLOCKER POST STEP

@pytest.mark.parametrize("wanted, blocker", [(2.44e9, 5.49e9), (2.44e9, 3.4857142857e9), (3.5e9, 2.45e9)])
def test_blocker_loss_from_waveforms(tmp_path, wanted, blocker):
    write_blocker(tmp_path, wanted, [blocker], leak_db=-50)
    figures = largesignal.blocker(tmp_path, wanted, [blocker])

    name = largesignal.tone_name(blocker)
    assert figures["loss_db"] == pytest.approx(cubic_loss_db(BLOCKING_A3), abs=0.01)
    assert figures["loss_db"] == pytest.approx(1.0, abs=0.02)
    assert figures[f"loss_{name}_db"] == figures["loss_db"]
    assert figures["loss_blocker_ghz"] == pytest.approx(blocker / 1e9)
    assert figures["gain_alone_db"] == pytest.approx(20 * np.log10(2 * A1), abs=0.01)
    assert figures["wanted_dbm"] == pytest.approx(-60, abs=0.01)
    assert figures[f"blocker_{name}_dbm"] == pytest.approx(-20, abs=0.01)
    assert figures["leakage_db"] == pytest.approx(-50, abs=0.1)


@pytest.mark.parametrize("harder, softer", [(3.4857142857e9, 5.49e9), (5.49e9, 3.4857142857e9)])
def test_blocker_loss_is_the_greater(tmp_path, harder, softer):
    write_blocker(tmp_path, 2.44e9, [3.4857142857e9, 5.49e9], a3={harder: BLOCKING_A3, softer: BLOCKING_A3 / 4})
    figures = largesignal.blocker(tmp_path, 2.44e9, [3.4857142857e9, 5.49e9])

    assert figures["loss_db"] == pytest.approx(cubic_loss_db(BLOCKING_A3), abs=0.01)
    assert figures["loss_blocker_ghz"] == pytest.approx(harder / 1e9)
    assert figures[f"loss_{largesignal.tone_name(softer)}_db"] == pytest.approx(cubic_loss_db(BLOCKING_A3 / 4),
                                                                                abs=0.01)
    assert cubic_loss_db(BLOCKING_A3 / 4) < 0.3


def test_blocker_leakage_fails_the_post(tmp_path):
    write_blocker(tmp_path, 2.44e9, [3.4857142857e9, 5.49e9], leak_db=-30)
    result = run_post(tmp_path, "blocker", "--wanted", "2.44e9", "--blocker", "3.4857142857e9", "--blocker", "5.49e9")

    assert result.returncode != 0
    assert "leakage_db = -30" in result.stdout
    assert "above -40 dB" in result.stderr


def test_blocker_missing_run_fails(tmp_path):
    write_blocker(tmp_path, 2.44e9, [3.4857142857e9, 5.49e9])
    (tmp_path / "blocker_only_5g49.txt").unlink()

    with pytest.raises(MeasureError, match="blocker_only_5g49.txt: no such file"):
        largesignal.blocker(tmp_path, 2.44e9, [3.4857142857e9, 5.49e9])


def test_blocker_at_the_wrong_level_fails(tmp_path):
    write_blocker(tmp_path, 3.5e9, [2.45e9], blocker_dbm=-19)

    with pytest.raises(MeasureError, match="blocker_both_2g45.txt: .* not -20 dBm"):
        largesignal.blocker(tmp_path, 3.5e9, [2.45e9])


def test_blocker_garbled_run_fails(tmp_path):
    write_blocker(tmp_path, 3.5e9, [2.45e9])
    path = tmp_path / "blocker_both_2g45.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:900] + [lines[900].rsplit(maxsplit=1)[0]] + lines[901:]))

    with pytest.raises(MeasureError, match="line 901: 2 columns"):
        largesignal.blocker(tmp_path, 3.5e9, [2.45e9])


# BLOCKER CURVE

def test_blocker_curve_from_waveforms(tmp_path):
    write_curve(tmp_path, 2.44e9, [5.49e9, 3.4857142857e9])
    figures = largesignal.curve(tmp_path, 2.44e9, [5.49e9, 3.4857142857e9])

    for name in ("5g49", "3g486"):
        for level in SWEEP:
            expected = cubic_loss_db(BLOCKING_A3, level)
            assert figures[f"loss_{name}_{largesignal.level_name(level)}_db"] == pytest.approx(expected, abs=0.01)
        assert figures[f"loss_{name}_m30_db"] < figures[f"loss_{name}_m25_db"] < figures[f"loss_{name}_m15_db"]


def test_blocker_curve_needs_its_sweep(tmp_path):
    write_curve(tmp_path, 2.44e9, [5.49e9])

    with pytest.raises(MeasureError, match="no blocker_sweep_3g486_LEVEL.txt files"):
        largesignal.curve(tmp_path, 2.44e9, [5.49e9, 3.4857142857e9])


def test_blocker_sweep_at_the_wrong_level_fails(tmp_path):
    write_curve(tmp_path, 3.5e9, [2.45e9], levels=(-25,))
    (tmp_path / "blocker_sweep_2g45_-25.txt").rename(tmp_path / "blocker_sweep_2g45_-26.txt")

    with pytest.raises(MeasureError, match="not -26 dBm"):
        largesignal.curve(tmp_path, 3.5e9, [2.45e9])


# WINDOWS

@pytest.mark.parametrize(
    "tones, period",
    [
        ([2.44e9], 1 / 2.44e9),
        ([2.44e9, 5.49e9], 4 / 2.44e9),
        ([2.44e9, 3.4857142857e9], 7 / 2.44e9),
        ([3.5e9, 2.45e9], 10 / 3.5e9),
    ],
)
def test_common_period(tones, period):
    assert largesignal.common_period(tones) == pytest.approx(period, rel=1e-9)


@pytest.mark.parametrize(
    "tones, message",
    [
        ([2.44e9, 5.5e9], "repeat together only every 5e-08 s"),
        ([2.44e9, 3.51e9], "repeat together only every 1e-07 s"),
        ([2.44e9, 3.4857e9], "share no period"),
        ([0.0, 2.44e9], "positive"),
    ],
)
def test_tones_without_a_short_common_period_fail(tones, message):
    with pytest.raises(MeasureError, match=message):
        largesignal.common_period(tones)


def test_windows_hold_whole_common_periods():
    (first, second), (third, fourth) = largesignal.windows([2.44e9])
    assert first == largesignal.SETTLED
    assert (second - first) * 2.44e9 == pytest.approx(3)
    assert second == third and fourth - third == pytest.approx(second - first)
    (first, second), _ = largesignal.windows([2.44e9, 5.49e9])
    assert (second - first) * 5.49e9 == pytest.approx(9)


@pytest.mark.parametrize(
    "frequency, name",
    [(2.44e9, "2g44"), (3.3e9, "3g3"), (4e9, "4g0"), (5e9, "5g0"), (3.4857142857e9, "3g486"), (5.49e9, "5g49")],
)
def test_tone_names(frequency, name):
    assert largesignal.tone_name(frequency) == name


def test_tones_too_close_to_name_fail():
    with pytest.raises(MeasureError, match="too close"):
        largesignal.tone_names([4e9, 4.0002e9])
