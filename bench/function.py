import sys

import numpy as np

from bench.twoport import report, run_folder
from measure import MeasureError, read_wrdata

COMMON_PERIOD = 1.25e-9  # 2.4 GHz and 4.0 GHz both repeat every 1.25 ns
GAIN_SPAN = 5 * COMMON_PERIOD  # read within 0.005 dB of 20 periods at tt
BURST_LEAD = 3e-9  # tones start this long before each window opens
SETTLED = 0.02
SELECTED_MIN = 4.4e-3
IDLE_MAX = 1e-6
STEP_SETTLED = 1e-3
SPAN = 10e-9  # mean of the disabled current, and of rfout before a BAND edge

# EDGES OF THE DECK
ENABLE = 30e-9
BAND_RISE = 380e-9
BAND_FALL = 750e-9
DISABLE = 1130e-9
STOP = DISABLE + 1000e-9 + SPAN

CURRENTS = {"lb": "l.xdut.xls_lb.l1#branch", "hb": "l.xdut.xls_hb.l1#branch"}
SUPPLY = "i(vdd)"
TONES = {"lb": 2.4e9, "hb": 4.0e9}

# Settled current of each mode, 360 ns after a band change into it. In a longer run at ss_cold the
# current moved by at most 0.12% between there and 1 us after the change.
SETTLED_SPANS = {
    "lb": (BAND_FALL + 360e-9, BAND_FALL + 370e-9),
    "hb": (BAND_RISE + 360e-9, BAND_RISE + 370e-9),
}


# Mode and opening of each gain window. The bias settles more slowly from a cold start than after
# a band change, so the window after power-up opens 300 ns after EN rather than 260 ns.
WINDOWS = {
    "enable": ("lb", ENABLE + 300e-9),
    "rise": ("hb", BAND_RISE + 260e-9),
    "fall": ("lb", BAND_FALL + 260e-9),
}

# Supply current after EN falls, read this long after the edge
DISABLED = {"100ns": 100e-9, "1us": 1000e-9}

# Output step of each BAND edge, read from the edge until the next tone burst starts
STEPS = {
    "rise": (BAND_RISE, WINDOWS["rise"][1] - BURST_LEAD),
    "fall": (BAND_FALL, WINDOWS["fall"][1] - BURST_LEAD),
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


def output_step(time, output, edge, end):
    """Largest excursion of the output from its level before the edge, and when it last left 1 mV of it."""
    before = mean_between(time, output, edge - SPAN, edge)
    inside = (time >= edge) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {edge:g} and {end:g} s")
    excursion = output[inside] - before
    peak = excursion[np.argmax(np.abs(excursion))]
    outside = np.nonzero(np.abs(excursion) > STEP_SETTLED)[0]
    if outside.size == 0:
        return peak, 0.0
    if outside[-1] == excursion.size - 1:
        return peak, np.inf
    return peak, time[inside][outside[-1] + 1] - edge


def evaluate(path):
    """Figures of every window, and the list of reasons the run fails."""
    data = read_wrdata(path, required=("time", "v(emf)", "v(rfout)", *CURRENTS.values(), SUPPLY))
    time = data["time"]
    step = np.diff(time)
    if step.size == 0 or not np.allclose(step, step[0], rtol=1e-3):
        raise MeasureError(f"{path} is not on a uniform time grid, the deck must linearize")
    if time[-1] < STOP - 2 * step[0]:
        raise MeasureError(f"{path} ends at {time[-1]:g} s, before the last span it reads")
    emf = data["v(emf)"]
    output = data["v(rfout)"]
    currents = {mode: data[name] for mode, name in CURRENTS.items()}
    settled = {mode: abs(mean_between(time, currents[mode], *span)) for mode, span in SETTLED_SPANS.items()}

    figures, faults = {}, []
    for name, (mode, opens) in WINDOWS.items():
        idle_mode = "hb" if mode == "lb" else "lb"
        closes = opens + GAIN_SPAN
        selected = abs(mean_between(time, currents[mode], opens, closes))
        idle = abs(mean_between(time, currents[idle_mode], opens, closes))
        at_open = abs(mean_between(time, currents[mode], opens, opens + COMMON_PERIOD))
        error = abs(at_open / settled[mode] - 1) if settled[mode] > 0 else np.inf
        frequency = TONES[mode]
        source = tone(time, emf, frequency, opens, closes)
        gain = 2 * abs(tone(time, output, frequency, opens, closes)) / abs(source)

        figures[f"gain_{name}_db"] = 20 * np.log10(gain)
        figures[f"settle_{name}_pct"] = 100 * error
        figures[f"i_{name}_ma"] = 1e3 * selected
        figures[f"idle_{name}_ua"] = 1e6 * idle

        if selected < SELECTED_MIN:
            faults.append(f"{name}: the {mode} input device carries {1e3 * selected:.4g} mA, under {1e3 * SELECTED_MIN:g} mA")
        if idle >= IDLE_MAX:
            faults.append(f"{name}: the idle {idle_mode} input device carries {1e6 * idle:.4g} uA, not under {1e6 * IDLE_MAX:g} uA")
        if not error <= SETTLED:
            faults.append(f"{name}: the {mode} input device is {100 * error:.2f}% from its settled current when the window opens")

    figures["gain_db"] = min(figures[f"gain_{name}_db"] for name in WINDOWS)

    # DISABLED SUPPLY CURRENT
    supply = -data[SUPPLY]
    for name, after in DISABLED.items():
        figures[f"i_off_{name}_ua"] = 1e6 * mean_between(time, supply, DISABLE + after, DISABLE + after + SPAN)

    # OUTPUT STEP ON BAND EDGES
    for name, (edge, end) in STEPS.items():
        peak, settling = output_step(time, output, edge, end)
        figures[f"band_step_{name}_mv"] = 1e3 * peak
        if np.isfinite(settling):
            figures[f"band_settle_{name}_ns"] = 1e9 * settling
        else:
            faults.append(f"{name}: rfout is not back within {1e3 * STEP_SETTLED:g} mV of its level before the BAND edge "
                          f"when the tones start {1e9 * (end - edge):g} ns later")
    return figures, faults


def main():
    try:
        figures, faults = evaluate(run_folder() / "function.txt")
    except MeasureError as reason:
        sys.exit(f"function: {reason}")
    faults += [f"{name} is not finite" for name, value in figures.items() if not np.isfinite(value)]
    report({name: value for name, value in figures.items() if np.isfinite(value)})
    if faults:
        sys.exit("function: " + "; ".join(faults))


if __name__ == "__main__":
    main()
