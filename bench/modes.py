import sys

import numpy as np

from bench.twoport import report, run_folder
from measure import MeasureError, phasors, read_wrdata
from measure.settling import settling_error_db, time_average, transducer_gain_db, worst_change

TONES = {"lb": (2.4e9,), "hb": (4.0e9,), "bypass": (2.4e9, 4.0e9), "off": (2.4e9, 4.0e9)}
SPAN = 25e-9  # twenty common periods of both tones
EARLY = 1000e-9  # the gain must have settled this long after the edge
FINAL = 1400e-9

# EDGES OF THE DECK, WITH THE MODE THAT EACH ONE ENTERS
CHANGES = {
    "byp_rise_lb": (50e-9, "bypass"),
    "byp_fall_lb": (1500e-9, "lb"),
    "byp_rise_hb": (3500e-9, "bypass"),
    "byp_fall_hb": (4950e-9, "hb"),
    "en_fall_byp": (7000e-9, "off"),
    "en_rise_byp": (8450e-9, "bypass"),
}

# Supply current in bypass, over 100 ns before the early window of each edge into bypass
SUPPLY_SPAN = 100e-9


def gains(time, emf, output, mode, start):
    stop = start + SPAN
    source = phasors(time, emf, TONES[mode], start, stop)
    response = phasors(time, output, TONES[mode], start, stop)
    return [transducer_gain_db(a, b) for a, b in zip(source, response)]


def evaluate(path):
    data = read_wrdata(path, required=("time", "v(emf)", "v(rfout)", "i(vdd)"))
    time, emf, output = data["time"], data["v(emf)"], data["v(rfout)"]
    figures, errors = {}, {}
    for name, (edge, mode) in CHANGES.items():
        early = gains(time, emf, output, mode, edge + EARLY)
        final = gains(time, emf, output, mode, edge + FINAL)
        errors[name] = max(settling_error_db(a, b) for a, b in zip(early, final))
        figures[f"settle_{name}_db"] = errors[name]
        for frequency, value in zip(TONES[mode], final):
            figures[f"gain_{name}_{frequency / 1e9:.1f}_db".replace(".", "g")] = value
        if mode == "bypass":
            start = edge + EARLY - SUPPLY_SPAN
            figures[f"i_bypass_{name}_ua"] = -1e6 * time_average(time, data["i(vdd)"], start, edge + EARLY)
    worst, figures["settle_max_db"] = worst_change(errors)
    figures["i_bypass_ua"] = max(value for key, value in figures.items() if key.startswith("i_bypass_"))
    return figures, worst


def main():
    try:
        figures, worst = evaluate(run_folder() / "modes.txt")
    except MeasureError as reason:
        sys.exit(f"modes: {reason}")
    report(figures)
    print(f"# the change farthest from its final gain at 1 us is {worst}")


if __name__ == "__main__":
    main()
