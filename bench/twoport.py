import os
import sys
from pathlib import Path

import numpy as np

from measure import (MeasureError, delta_magnitude, noise_figure_db, read_wrdata, rejection_db, ripple_db, rollett_k,
                     s_from_two_runs, as_network, value_at, worst_in_band, write_s2p)

STABILITY_TOP = 10e9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def sparameters(folder, sweep):
    forward = read_wrdata(folder / f"fwd_{sweep}.txt")
    reverse = read_wrdata(folder / f"rev_{sweep}.txt")
    frequency = forward["frequency"]
    if not np.array_equal(frequency, reverse["frequency"]):
        raise MeasureError(f"the forward and reverse {sweep} sweeps have different frequencies")
    s = s_from_two_runs(frequency, forward["v(rfin)"], forward["v(rfout)"], reverse["v(rfin)"], reverse["v(rfout)"])
    return frequency, s


def decibels(values):
    return 20 * np.log10(np.abs(values))


def stability(folder):
    frequency, s = sparameters(folder, "wide")
    write_s2p(folder / "wide.s2p", as_network(frequency, s))
    k = rollett_k(s)
    below = frequency <= STABILITY_TOP * (1 + 1e-9)
    if np.count_nonzero(below) < 100:
        raise MeasureError("fewer than 100 points between 0.1 and 10 GHz for K and delta")
    return {
        "k_min": float(np.min(k[below])),
        "delta_max": float(np.max(delta_magnitude(s)[below])),
        "k_min_30g": float(np.min(k)),
    }


def band(folder, low, high):
    frequency, s = sparameters(folder, "band")
    noise = read_wrdata(folder / "noise.txt")
    if not np.allclose(noise["frequency"], frequency):
        raise MeasureError("the noise sweep does not match the band sweep")
    return frequency, s, noise_figure_db(noise["inoise_spectrum"])


def full_span(folder):
    """S21 in dB from 1 to 8 GHz, written out with S11 and S22 as full.s2p for the datasheet's curves."""
    frequency, s = sparameters(folder, "full")
    write_s2p(folder / "full.s2p", as_network(frequency, s))
    return frequency, s


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            sys.exit(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def lowband():
    folder = run_folder()
    frequency, s, nf = band(folder, 2.3e9, 2.5e9)
    s11, _ = worst_in_band(frequency, decibels(s[:, 0, 0]), 2.3e9, 2.5e9, "max")
    s22, s22_at = worst_in_band(frequency, decibels(s[:, 1, 1]), 2.3e9, 2.5e9, "max")
    span, s_span = full_span(folder)
    rejection, _, unwanted_at = rejection_db(span, decibels(s_span[:, 1, 0]), 2.44e9, (3.3e9, 5e9))
    figures = {
        "s21_db": value_at(frequency, decibels(s[:, 1, 0]), 2.4e9),
        "nf_db": value_at(frequency, nf, 2.4e9),
        "s11_max_db": s11,
        "s22_max_db": s22, "s22_max_ghz": s22_at / 1e9,
        "rejection_db": rejection, "rejection_ghz": unwanted_at / 1e9,
    }
    report(figures | stability(folder))


def highband():
    folder = run_folder()
    frequency, s, nf = band(folder, 3e9, 5e9)
    s21, s21_at = worst_in_band(frequency, decibels(s[:, 1, 0]), 3e9, 5e9, "min")
    nf_max, nf_at = worst_in_band(frequency, nf, 3e9, 5e9, "max")
    s11, s11_at = worst_in_band(frequency, decibels(s[:, 0, 0]), 3e9, 5e9, "max")
    s22, s22_at = worst_in_band(frequency, decibels(s[:, 1, 1]), 3e9, 5e9, "max")
    ripple, peak_at, _ = ripple_db(frequency, decibels(s[:, 1, 0]), 3e9, 5e9)
    span, s_span = full_span(folder)
    # five points of the full sweep lie in 2.4 to 2.5 GHz
    rejection, _, unwanted_at = rejection_db(span, decibels(s_span[:, 1, 0]), (3e9, 5e9), (2.4e9, 2.5e9),
                                             unwanted_points=5)
    figures = {
        "s21_min_db": s21, "s21_min_ghz": s21_at / 1e9,
        "nf_max_db": nf_max, "nf_max_ghz": nf_at / 1e9,
        "s11_max_db": s11, "s11_max_ghz": s11_at / 1e9,
        "s22_max_db": s22, "s22_max_ghz": s22_at / 1e9,
        "ripple_db": ripple, "ripple_peak_ghz": peak_at / 1e9,
        "rejection_db": rejection, "rejection_ghz": unwanted_at / 1e9,
    }
    report(figures | stability(folder))


def bypass():
    folder = run_folder()
    frequency, s = sparameters(folder, "band")
    s21 = decibels(s[:, 1, 0])
    s21_min, s21_min_at = worst_in_band(frequency, s21, 2.3e9, 5e9, "min")
    s21_max, s21_max_at = worst_in_band(frequency, s21, 2.3e9, 5e9, "max")
    s11, s11_at = worst_in_band(frequency, decibels(s[:, 0, 0]), 2.3e9, 5e9, "max")
    s22, s22_at = worst_in_band(frequency, decibels(s[:, 1, 1]), 2.3e9, 5e9, "max")
    figures = {
        "s21_min_db": s21_min, "s21_min_ghz": s21_min_at / 1e9,
        "s21_max_db": s21_max, "s21_max_ghz": s21_max_at / 1e9,
        "s11_max_db": s11, "s11_max_ghz": s11_at / 1e9,
        "s22_max_db": s22, "s22_max_ghz": s22_at / 1e9,
        "s21_2g44_db": value_at(frequency, s21, 2.44e9),
        "s21_4g_db": value_at(frequency, s21, 4.0e9),
    }
    report(figures | stability(folder) | switched_off(folder))


def switched_off(folder):
    """The isolation and the port matches with EN low, from 1 to 8 GHz."""
    frequency, s = sparameters(folder, "off")
    s21_db = decibels(s[:, 1, 0])
    s21, s21_at = worst_in_band(frequency, s21_db, 1e9, 8e9, "max")
    return {
        "off_s21_max_db": s21, "off_s21_max_ghz": s21_at / 1e9,
        "off_s21_2g44_db": value_at(frequency, s21_db, 2.44e9),
        "off_s21_4g_db": value_at(frequency, s21_db, 4.0e9),
        "off_s11_2g44_db": value_at(frequency, decibels(s[:, 0, 0]), 2.44e9),
        "off_s22_2g44_db": value_at(frequency, decibels(s[:, 1, 1]), 2.44e9),
    }
