import sys
from pathlib import Path

import numpy as np

from bench.twoport import report, run_folder
from measure import MeasureError, phasors, read_wrdata

TONES = (2.40e9, 2.42e9)
PRODUCTS = (2.38e9, 2.44e9)
BEAT = 50e-9
START = 15e-9
LEVELS_DBM = (-50, -45, -40, -35, -30, -25)
READ_AT_DBM = -40
SLOPE_SPAN_DBM = (-50, -35)
SLOPE_TOLERANCE = 0.3
LEVEL_TOLERANCE_DB = 0.1
SOURCE_OHMS = 50
LOAD_OHMS = 50


def level_file(folder, level):
    return Path(folder) / f"iip3_{level}.txt"


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def read_level(path, level):
    data = read_wrdata(path, required=("time", "v(emf)", "v(rfout)"))
    time = data["time"]
    stop = START + BEAT

    emf = phasors(time, data["v(emf)"], TONES, START, stop)
    fundamental = phasors(time, data["v(rfout)"], TONES, START, stop)
    products = phasors(time, data["v(rfout)"], PRODUCTS, START, stop)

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


def read_points(folder):
    return {level: read_level(level_file(folder, level), level) for level in LEVELS_DBM}


def analyse(folder):
    points = read_points(folder)

    figures = {}
    for level, point in points.items():
        name = f"m{-level}"
        figures[f"fund_{name}_dbm"] = point["fundamental"]
        figures[f"im3_{name}_dbm"] = point["im3"]
        figures[f"iip3_{name}_dbm"] = intercept(point)

    low, high = SLOPE_SPAN_DBM
    fitted = [point for level, point in points.items() if low <= level <= high]
    slope, _ = np.polyfit([point["pin"] for point in fitted], [point["im3"] for point in fitted], 1)
    figures["gain_db"] = points[min(LEVELS_DBM)]["fundamental"] - points[min(LEVELS_DBM)]["pin"]
    figures["im3_slope"] = slope
    figures["iip3_dbm"] = intercept(points[READ_AT_DBM])
    return figures


def main():
    try:
        figures = analyse(run_folder())
    except MeasureError as reason:
        sys.exit(f"iip3: {reason}")
    report(figures)
    if abs(figures["im3_slope"] - 3) > SLOPE_TOLERANCE:
        sys.exit(f"iip3: the third-order products rise {figures['im3_slope']:.2f} dB per dB from "
                 f"{SLOPE_SPAN_DBM[0]} to {SLOPE_SPAN_DBM[1]} dBm, so the intercept is not read in the cubic region")


if __name__ == "__main__":
    main()
