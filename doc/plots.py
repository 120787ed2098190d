import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.twoport import decibels, sparameters  # noqa: E402
from measure import noise_figure_db, read_wrdata, rollett_k  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ss_bcs", "ff_cold"]
TITLES = {"lowband": "Low-band mode", "highband": "High-band mode"}


def band_plot(runs, bench, output):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.4))
    for corner in CORNERS:
        folder = runs / bench / corner
        frequency, s = sparameters(folder, "band")
        noise = read_wrdata(folder / "noise.txt")
        ghz = frequency / 1e9
        axes[0].plot(ghz, decibels(s[:, 1, 0]), label=corner)
        axes[1].plot(ghz, decibels(s[:, 0, 0]), label=corner)
        axes[2].plot(noise["frequency"] / 1e9, noise_figure_db(noise["inoise_spectrum"]), label=corner)
    limits = {0: ("S21 (dB)", 10 if bench == "lowband" else 8), 1: ("S11 (dB)", -7), 2: ("NF (dB)", 3.5 if bench == "lowband" else 4.5)}
    for index, (label, bar) in limits.items():
        axes[index].axhline(bar, color="black", linestyle="--", linewidth=0.8)
        axes[index].set_xlabel("Frequency (GHz)")
        axes[index].set_ylabel(label)
        axes[index].grid(alpha=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{TITLES[bench]}, extracted core with the lumped coils, five corners")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def stability_plot(runs, output):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for bench in TITLES:
        frequency, s = sparameters(runs / bench / "ff_cold", "wide")
        axis.semilogy(frequency / 1e9, rollett_k(s), label=f"{bench}, ff_cold")
    axis.axhline(1, color="black", linestyle="--", linewidth=0.8)
    axis.set_xscale("log")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("K")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    runs, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)
    band_plot(runs, "lowband", target / "lowband.png")
    band_plot(runs, "highband", target / "highband.png")
    stability_plot(runs, target / "stability.png")


if __name__ == "__main__":
    main()
