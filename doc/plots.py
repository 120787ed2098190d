import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.twoport import decibels, sparameters  # noqa: E402
from measure import noise_figure_db, read_wrdata, rollett_k  # noqa: E402

TITLES = {"lowband": "Low-band mode", "highband": "High-band mode"}
LIMITS = {"lowband": (10, -7, 3.5), "highband": (8, -7, 4.5)}
NETLISTS = [("drawn cells", "-"), ("schematic", "--")]
DPI = 80


def limit_line(axis, value):
    axis.axhline(value, color="black", linestyle=":", linewidth=0.8)


def finish(figure, axes, labels, title, output, legend_size):
    for axis, label in zip(axes, labels):
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=legend_size)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def band_plot(runs, corner, bench, output):
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.6))
    for (netlist, style), color in zip(NETLISTS, ["tab:blue", "tab:orange"]):
        folder = runs[netlist] / bench / corner
        frequency, s = sparameters(folder, "band")
        noise = read_wrdata(folder / "noise.txt")
        ghz = frequency / 1e9
        axes[0].plot(ghz, decibels(s[:, 1, 0]), style, color=color, label=netlist)
        axes[1].plot(ghz, decibels(s[:, 0, 0]), style, color=color)
        axes[2].plot(noise["frequency"] / 1e9, noise_figure_db(noise["inoise_spectrum"]), style, color=color)

    for axis, value in zip(axes, LIMITS[bench]):
        limit_line(axis, value)
    finish(figure, axes, ["S21 (dB)", "S11 (dB)", "NF (dB)"], f"{TITLES[bench]} at {corner}, lumped coils", output, 8)


def stability_plot(runs, corner, output):
    figure, axis = plt.subplots(figsize=(5, 2.6))
    for bench, color in zip(TITLES, ["tab:blue", "tab:green"]):
        for netlist, style in NETLISTS:
            frequency, s = sparameters(runs[netlist] / bench / corner, "wide")
            axis.loglog(frequency / 1e9, rollett_k(s), style, color=color, label=f"{bench}, {netlist}")
    limit_line(axis, 1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("K")
    axis.set_title(f"Stability at {corner}", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def model_plot(runs, corner, output):
    """S21 and NF of the model beside the drawn cells and the schematic, both bands."""
    curves = json.loads((runs["drawn cells"] / "model" / corner / "model_curves.json").read_text())
    figure, axes = plt.subplots(1, 2, figsize=(7, 2.8))
    for (bench, band), color in zip((("lowband", "lb"), ("highband", "hb")), ["tab:blue", "tab:green"]):
        for netlist, style in NETLISTS:
            folder = runs[netlist] / bench / corner
            frequency, s = sparameters(folder, "band")
            noise = read_wrdata(folder / "noise.txt")
            label = f"{bench}, {netlist}"
            axes[0].plot(frequency / 1e9, decibels(s[:, 1, 0]), style, color=color, label=label)
            axes[1].plot(noise["frequency"] / 1e9, noise_figure_db(noise["inoise_spectrum"]), style, color=color)
        model = curves[band]
        model_ghz = [value / 1e9 for value in model["frequency"]]
        axes[0].plot(model_ghz, model["s21_db"], ":", color=color, linewidth=2, label=f"{bench}, model")
        axes[1].plot(model_ghz, model["nf_db"], ":", color=color, linewidth=2)
    finish(figure, axes, ["S21 (dB)", "NF (dB)"], f"Model beside the transistors at {corner}", output, 6)


def modes_plot(runs, corner, output):
    """Gain, S11 and S22 of every mode from 1 to 8 GHz on the drawn cells, with S21 of the off mode."""
    figure, axes = plt.subplots(1, 3, figsize=(10, 2.8))
    folder = runs["drawn cells"]
    modes = [("low band", folder / "lowband" / corner, "wide", "tab:blue"),
             ("high band", folder / "highband" / corner, "wide", "tab:green"),
             ("bypass", folder / "bypass" / corner, "wide", "tab:red"),
             ("off", folder / "bypass" / corner, "off", "tab:gray")]
    for label, run, sweep, color in modes:
        frequency, s = sparameters(run, sweep)
        inside = (frequency >= 1e9 * (1 - 1e-9)) & (frequency <= 8e9 * (1 + 1e-9))
        ghz = frequency[inside] / 1e9
        axes[0].plot(ghz, decibels(s[inside, 1, 0]), color=color, label=label)
        if label != "off":
            axes[1].plot(ghz, decibels(s[inside, 0, 0]), color=color)
            axes[2].plot(ghz, decibels(s[inside, 1, 1]), color=color)
    for axis in axes[1:]:
        limit_line(axis, -10)
    finish(figure, axes, ["S21 (dB)", "S11 (dB)", "S22 (dB)"],
           f"Every mode from 1 to 8 GHz at {corner}, drawn cells, lumped coils", output, 7)


def selectivity_plot(runs, corners, output):
    """S21 of both LNA modes from 1 to 8 GHz on the drawn cells, at tt and at the worst corner, with the bands."""
    figure, axis = plt.subplots(figsize=(6, 3))
    for (bench, label), color in zip((("lowband", "low-band mode"), ("highband", "high-band mode")),
                                     ["tab:blue", "tab:green"]):
        for corner, style in zip(corners, ["-", "--"]):
            frequency, s = sparameters(runs["drawn cells"] / bench / corner, "full")
            axis.plot(frequency / 1e9, decibels(s[:, 1, 0]), style, color=color, label=f"{label}, {corner}")
    axis.axvspan(2.4, 2.5, color="tab:blue", alpha=0.1)
    axis.axvspan(3.0, 5.0, color="tab:green", alpha=0.1)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_ylim(-15, 25)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Gain of both modes, drawn cells, lumped coils", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plots.py CORNER EXTRACTED_RUNS SCHEMATIC_RUNS TARGET")
    corner, target = sys.argv[1], Path(sys.argv[4])
    runs = {"drawn cells": Path(sys.argv[2]), "schematic": Path(sys.argv[3])}
    target.mkdir(parents=True, exist_ok=True)
    for bench in TITLES:
        band_plot(runs, corner, bench, target / f"{bench}.png")
    stability_plot(runs, corner, target / "stability.png")
    model_plot(runs, corner, target / "model.png")
    modes_plot(runs, corner, target / "modes.png")
    selectivity_plot(runs, ["tt", corner], target / "selectivity.png")


if __name__ == "__main__":
    main()
