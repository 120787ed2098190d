import sys

import numpy as np

from bench.twoport import report, run_folder
from measure import MeasureError, read_wrdata

COMMON_PERIOD = 1.25e-9  # 2.4 GHz and 4.0 GHz both repeat every 1.25 ns
WINDOW = 40 * COMMON_PERIOD
SETTLED = 0.02

# Each mode's gain window, then the span that stands for its final bias
MODES = {
    "lb": {"tone": 2.4e9, "opens": 270e-9, "final": (320e-9, 330e-9), "current": "l.xdut.xls_lb.l1#branch"},
    "hb": {"tone": 4.0e9, "opens": 590e-9, "final": (630e-9, 640e-9), "current": "l.xdut.xls_hb.l1#branch"},
}


def tone(time, values, frequency, start, stop):
    inside = (time >= start) & (time < stop)
    if np.count_nonzero(inside) < 200:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples between {start:g} and {stop:g} s")
    phase = np.exp(-2j * np.pi * frequency * time[inside])
    return 2 * np.mean(values[inside] * phase)


def mean_between(time, values, start, stop):
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(values[inside]))


def main():
    data = read_wrdata(run_folder() / "function.txt")
    time = data["time"]
    step = np.diff(time)
    if not np.allclose(step, step[0], rtol=1e-3):
        raise MeasureError("function.txt is not on a uniform time grid, the deck must linearize")

    figures, unsettled = {}, []
    for mode, setting in MODES.items():
        opens = setting["opens"]
        current = data[setting["current"]]
        at_open = mean_between(time, current, opens, opens + COMMON_PERIOD)
        final = mean_between(time, current, *setting["final"])
        error = abs(at_open / final - 1)
        figures[f"settle_{mode}_pct"] = 100 * error
        figures[f"i_{mode}_ma"] = 1000 * final
        if error > SETTLED:
            unsettled.append(f"{mode} input device is {100 * error:.2f}% from its final current when its window opens")

        emf = tone(time, data["v(emf)"], setting["tone"], opens, opens + WINDOW)
        output = tone(time, data["v(rfout)"], setting["tone"], opens, opens + WINDOW)
        figures[f"gain_{mode}_db"] = 20 * np.log10(2 * abs(output) / abs(emf))

    figures["gain_db"] = min(figures["gain_lb_db"], figures["gain_hb_db"])
    report(figures)
    if unsettled:
        sys.exit("; ".join(unsettled))


if __name__ == "__main__":
    main()
