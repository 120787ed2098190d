"""P1dB and blocker curves of every mode at every corner, read from the waveforms of one run of
the p1db, blocker and blocker curve benches, with the table of the datasheet's section on large signals.

usage: largesignal_plot.py RUNS TARGET, where RUNS holds p1db_lb, p1db_hb, p1db_bypass, blocker_lb,
blocker_hb, blocker_curve_lb and blocker_curve_hb, each with a folder a corner. A missing bench or corner fails.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench import largesignal  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_bcs", "ff_cold")
COMPRESSION = {  # bench: tones in Hz, each a panel
    "p1db_lb": (2.44e9,),
    "p1db_hb": (3.3e9, 4.0e9, 5.0e9),
    "p1db_bypass": (2.44e9,),
}
MODES = {"p1db_lb": "Low band", "p1db_hb": "High band", "p1db_bypass": "Bypass"}
BLOCKING = {  # bench: (mode, wanted, blockers in Hz, curve bench)
    "blocker_lb": ("Low band", 2.44e9, (3.4857142857e9, 5.49e9), "blocker_curve_lb"),
    "blocker_hb": ("High band", 3.5e9, (2.45e9,), "blocker_curve_hb"),
}
DPI = 80


def folder(runs, bench, corner):
    path = runs / bench / corner
    if not path.is_dir():
        raise MeasureError(f"{path}: no run")
    return path


def compression_curve(path, tone, figures):
    name = largesignal.tone_name(tone)
    levels = list(largesignal.level_files(path, f"p1db_{name}"))
    gains = [figures[f"gain_{name}_{largesignal.level_name(level)}_db"] for level in levels]
    return levels, gains


def blocker_curve(path, blocker, figures):
    name = largesignal.tone_name(blocker)
    losses = {level: figures[f"loss_{name}_{largesignal.level_name(level)}_db"]
              for level in largesignal.level_files(path, f"blocker_sweep_{name}")}
    return losses


def finish(figure, axes, titles, xlabel, ylabel, suptitle, output):
    for axis, title in zip(axes, titles):
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(xlabel)
        axis.set_ylabel(ylabel)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(suptitle, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: largesignal_plot.py RUNS TARGET")
    runs, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.mkdir(parents=True, exist_ok=True)
    table = {corner: {} for corner in CORNERS}

    readings = {}
    for bench, tones in COMPRESSION.items():
        for corner in CORNERS:
            path = folder(runs, bench, corner)
            readings[bench, corner] = (path, *largesignal.p1db(path, tones))
            figures = readings[bench, corner][1]
            table[corner][bench] = (figures["p1db_dbm"], figures["p1db_lower_bound"] > 0)

    panels = [(bench, tone) for bench, tones in COMPRESSION.items() for tone in tones]
    figure, axes = plt.subplots(1, len(panels), figsize=(3.3 * len(panels), 2.9))
    for axis, (bench, tone) in zip(axes, panels):
        for corner in CORNERS:
            path, figures, results = readings[bench, corner]
            levels, gains = compression_curve(path, tone, figures)
            line, = axis.plot(levels, gains, "o-", markersize=3, label=corner)
            if not results[tone].lower_bound:
                axis.plot(results[tone].input_dbm, results[tone].small_signal_db - 1, "x", color=line.get_color(),
                          markersize=8)
    finish(figure, axes, [f"{MODES[bench]}, {tone / 1e9:.2f} GHz" for bench, tone in panels],
           "Available input power (dBm)", "Transducer gain (dB)",
           "Gain against input power, drawn cells; x marks the input P1dB", target / "p1db.png")

    curves = {}
    for bench, (_, wanted, blockers, curve_bench) in BLOCKING.items():
        for corner in CORNERS:
            table[corner][bench] = largesignal.blocker(folder(runs, bench, corner), wanted, blockers)["loss_db"]
            path = folder(runs, curve_bench, corner)
            curves[bench, corner] = (path, largesignal.curve(path, wanted, blockers))

    panels = [(bench, blocker) for bench, (_, _, blockers, _) in BLOCKING.items() for blocker in blockers]
    figure, axes = plt.subplots(1, len(panels), figsize=(3.8 * len(panels), 2.9))
    for axis, (bench, blocker) in zip(axes, panels):
        for corner in CORNERS:
            path, figures = curves[bench, corner]
            losses = blocker_curve(path, blocker, figures)
            axis.plot(list(losses), list(losses.values()), "o-", markersize=3, label=corner)
    finish(figure, axes, [f"{BLOCKING[bench][0]}: {BLOCKING[bench][1] / 1e9:.2f} GHz wanted, "
                          f"{blocker / 1e9:.2f} GHz blocker" for bench, blocker in panels],
           "Blocker, available power (dBm)", "Gain lost by a -60 dBm tone (dB)", "Blocking, drawn cells",
           target / "blocker.png")

    print("Corner   P1dB lb   P1dB hb   P1dB bypass   loss lb   loss hb   "
          "(dBm, the least tone; dB, the greater blocker at -20 dBm)")
    for corner, row in table.items():
        cells = []
        for bench in COMPRESSION:
            value, bound = row[bench]
            cells.append(f"{'>=' if bound else '  '}{value:6.2f}")
        cells += [f"{row[bench]:7.3f}" for bench in BLOCKING]
        print(f"{corner:8} " + "   ".join(cells))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as reason:
        sys.exit(f"largesignal_plot: {reason}")
