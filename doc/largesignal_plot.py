"""P1dB and blocker curves of every mode at every corner, read from the waveforms of one run of
the p1db and blocker benches, with the table of the datasheet's section on large signals.

usage: largesignal_plot.py RUNS TARGET, where RUNS holds p1db_lb, p1db_hb, p1db_bypass,
blocker_lb and blocker_hb, each with a folder a corner. A missing bench or corner fails.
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
COMPRESSION = {  # bench: (title, tone in Hz)
    "p1db_lb": ("Low band, 2.44 GHz", 2.44e9),
    "p1db_hb": ("High band, 4.0 GHz", 4.0e9),
    "p1db_bypass": ("Bypass, 2.44 GHz", 2.44e9),
}
BLOCKING = {  # bench: (title, wanted, blocker in Hz)
    "blocker_lb": ("Low band: 2.44 GHz wanted, 5.49 GHz blocker", 2.44e9, 5.49e9),
    "blocker_hb": ("High band: 3.5 GHz wanted, 2.45 GHz blocker", 3.5e9, 2.45e9),
}
HEADLINE_DBM = -20  # the blocker level of the blocker benches' loss_db
DPI = 80


def folder(runs, bench, corner):
    path = runs / bench / corner
    if not path.is_dir():
        raise MeasureError(f"{path}: no run")
    return path


def compression_curve(path, tone):
    figures, result = largesignal.p1db(path, tone)
    levels = list(largesignal.level_files(path, "p1db"))
    gains = [figures[f"gain_{largesignal.level_name(level)}_db"] for level in levels]
    return levels, gains, result


def blocker_curve(path, wanted, blocker):
    figures = largesignal.blocker(path, wanted, blocker)
    losses = {HEADLINE_DBM: figures["loss_db"]}
    for level in largesignal.level_files(path, "blocker_sweep"):
        losses[level] = figures[f"loss_{largesignal.level_name(level)}_db"]
    return dict(sorted(losses.items())), figures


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

    figure, axes = plt.subplots(1, len(COMPRESSION), figsize=(10, 2.9))
    for axis, (bench, (title, tone)) in zip(axes, COMPRESSION.items()):
        for corner in CORNERS:
            levels, gains, result = compression_curve(folder(runs, bench, corner), tone)
            line, = axis.plot(levels, gains, "o-", markersize=3, label=corner)
            if not result.lower_bound:
                axis.plot(result.input_dbm, result.small_signal_db - 1, "x", color=line.get_color(), markersize=8)
            table[corner][bench] = (result.input_dbm, result.lower_bound)
    finish(figure, axes, [title for title, _ in COMPRESSION.values()], "Available input power (dBm)",
           "Transducer gain (dB)", "Gain against input power, drawn cells; x marks the input P1dB", target / "p1db.png")

    figure, axes = plt.subplots(1, len(BLOCKING), figsize=(8, 2.9))
    for axis, (bench, (title, wanted, blocker)) in zip(axes, BLOCKING.items()):
        for corner in CORNERS:
            losses, figures = blocker_curve(folder(runs, bench, corner), wanted, blocker)
            axis.plot(list(losses), list(losses.values()), "o-", markersize=3, label=corner)
            table[corner][bench] = figures["loss_db"]
    finish(figure, axes, [title for title, _, _ in BLOCKING.values()], "Blocker, available power (dBm)",
           "Gain lost by a -60 dBm tone (dB)", "Blocking, drawn cells", target / "blocker.png")

    print("Corner   P1dB lb   P1dB hb   P1dB bypass   loss lb   loss hb   (dBm, dB at a -20 dBm blocker)")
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
