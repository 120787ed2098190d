import sys
from pathlib import Path

import numpy as np

from bench.twoport import report, run_folder
from measure import MeasureError, phasors, read_wrdata


class Setup:
    """Tones, levels and the span of the slope fit of one two-tone bench."""

    def __init__(self, tones, start, levels, read_at, slope_span):
        self.tones = tones
        self.products = (2 * tones[0] - tones[1], 2 * tones[1] - tones[0])
        self.beat = 1 / (tones[1] - tones[0])
        self.start = start
        self.levels = levels
        self.read_at = read_at
        self.slope_span = slope_span


# Low-band mode, from the operating point with the LNA's bias settling first
LNA = Setup((2.40e9, 2.42e9), 15e-9, (-50, -45, -40, -35, -30, -25), -40, (-50, -35))
# The row on the drawn cells, at the reading level and 10 dB above it for the slope
ROW = Setup(LNA.tones, LNA.start, (-40, -30), -40, (-40, -30))
# Bypass, where nothing slow settles, at tones 40 MHz apart so that a beat lasts 25 ns
BYPASS = Setup((2.44e9, 2.48e9), 5e-9, (-10, -5, 0), -5, (-10, -5))
# High-band mode, as the low band, at 4 GHz
HIGHBAND = Setup((4.00e9, 4.02e9), 15e-9, (-50, -45, -40, -35, -30, -25), -40, (-50, -35))
SETUPS = {"lna": LNA, "row": ROW, "bypass": BYPASS, "hb": HIGHBAND}

TONES, PRODUCTS, BEAT, START = LNA.tones, LNA.products, LNA.beat, LNA.start
LEVELS_DBM, READ_AT_DBM, SLOPE_SPAN_DBM = LNA.levels, LNA.read_at, LNA.slope_span
SLOPE_TOLERANCE = 0.3
LEVEL_TOLERANCE_DB = 0.1
SOURCE_OHMS = 50
LOAD_OHMS = 50


def level_file(folder, level):
    return Path(folder) / f"iip3_{level}.txt"


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def read_level(path, level, setup=LNA):
    data = read_wrdata(path, required=("time", "v(emf)", "v(rfout)"))
    time = data["time"]
    stop = setup.start + setup.beat

    emf = phasors(time, data["v(emf)"], setup.tones, setup.start, stop)
    fundamental = phasors(time, data["v(rfout)"], setup.tones, setup.start, stop)
    products = phasors(time, data["v(rfout)"], setup.products, setup.start, stop)

    # Available power of each tone from the 50 ohm source
    available = [abs(value) ** 2 / (8 * SOURCE_OHMS) for value in emf]
    pin = dbm(np.mean(available))
    if abs(pin - level) > LEVEL_TOLERANCE_DB or abs(dbm(available[0]) - dbm(available[1])) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{path}: the tones are {dbm(available[0]):.2f} and {dbm(available[1]):.2f} dBm, not {level} dBm each")

    def output_dbm(values):
        return dbm(np.mean([abs(value) ** 2 / (2 * LOAD_OHMS) for value in values]))

    return {"pin": pin, "fundamental": output_dbm(fundamental), "im3": output_dbm(products)}


def intercept(point):
    return point["pin"] + (point["fundamental"] - point["im3"]) / 2


def read_points(folder, setup=LNA):
    return {level: read_level(level_file(folder, level), level, setup) for level in setup.levels}


def level_name(level):
    return f"m{-level}" if level < 0 else f"p{level}"


def analyse(folder, setup=LNA):
    points = read_points(folder, setup)

    figures = {}
    for level, point in points.items():
        name = level_name(level)
        figures[f"fund_{name}_dbm"] = point["fundamental"]
        figures[f"im3_{name}_dbm"] = point["im3"]
        figures[f"iip3_{name}_dbm"] = intercept(point)

    low, high = setup.slope_span
    fitted = [point for level, point in points.items() if low <= level <= high]
    slope, _ = np.polyfit([point["pin"] for point in fitted], [point["im3"] for point in fitted], 1)
    figures["gain_db"] = points[min(setup.levels)]["fundamental"] - points[min(setup.levels)]["pin"]
    figures["im3_slope"] = slope
    figures["iip3_dbm"] = intercept(points[setup.read_at])
    return figures


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "lna"
    if name not in SETUPS:
        sys.exit(f"iip3: no two-tone set-up {name!r}, only {', '.join(SETUPS)}")
    setup = SETUPS[name]
    try:
        figures = analyse(run_folder(), setup)
    except MeasureError as reason:
        sys.exit(f"iip3: {reason}")
    report(figures)
    if abs(figures["im3_slope"] - 3) > SLOPE_TOLERANCE:
        sys.exit(f"iip3: the third-order products rise {figures['im3_slope']:.2f} dB per dB from "
                 f"{setup.slope_span[0]} to {setup.slope_span[1]} dBm, so the intercept is not read in the cubic region")


if __name__ == "__main__":
    main()
