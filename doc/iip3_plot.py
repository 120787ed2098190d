import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.iip3 import READ_AT_DBM, intercept, read_points  # noqa: E402
from measure import MeasureError  # noqa: E402

LIMIT_DBM = -10
MARKERS = "o^sDv"


def main():
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    folder = runs / "iip3"
    corners = sorted(corner for corner in folder.iterdir() if corner.is_dir()) if folder.is_dir() else []
    if not corners:
        sys.exit(f"no iip3 runs under {runs}")

    figure, axis = plt.subplots(figsize=(6, 4))
    colors = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    readings = []
    for color, marker, corner in zip(colors, MARKERS, corners):
        points = read_points(corner)
        pin = np.array([point["pin"] for point in points.values()])
        axis.plot(pin, [point["fundamental"] for point in points.values()], marker, color=color, markersize=5,
                  label=f"{corner.name}, fundamental")
        axis.plot(pin, [point["im3"] for point in points.values()], marker, color=color, markersize=5, mfc="none",
                  label=f"{corner.name}, IM3")

        # 1:1 and 3:1 lines through the reading point, crossing at the intercept
        reading = points[READ_AT_DBM]
        iip3 = intercept(reading)
        span = np.array([pin.min() - 5, iip3 + 5])
        axis.plot(span, reading["fundamental"] + (span - reading["pin"]), "-", color=color, linewidth=0.8)
        axis.plot(span, reading["im3"] + 3 * (span - reading["pin"]), "--", color=color, linewidth=0.8)
        axis.plot(iip3, reading["fundamental"] + iip3 - reading["pin"], "x", color=color, markersize=8)
        readings.append(f"{corner.name}: {iip3:.2f} dBm")

    axis.axvline(LIMIT_DBM, color="black", linestyle=":", linewidth=0.8)
    axis.text(0.03, 0.95, f"IIP3 at {READ_AT_DBM} dBm a tone\n" + "\n".join(readings), transform=axis.transAxes,
              va="top", fontsize=8)
    axis.set_xlabel("Available input power a tone (dBm)")
    axis.set_ylabel("Output power into 50 ohm (dBm)")
    axis.set_ylim(-130, 20)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("Two tones at 2.40 and 2.42 GHz, low-band mode, schematic", fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as reason:
        sys.exit(f"iip3_plot: {reason}")
