import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from bench.twoport import report, run_folder
from measure import (MeasureError, blocker_loss_db, input_p1db, mos_terminals, phasors, read_netlist, read_wrdata,
                     terminal_stress)
from measure.settling import transducer_gain_db

SOURCE_OHMS = 50
SETTLED = 6e-9  # tones are read from here on, each run starting from the operating point
WINDOW = 5.2e-9  # least window, rounded up to whole common periods; phasors needs 1000 points at 5 ps
AGREE_DB = 0.02  # two windows in a row must read the same gain within this
LEVEL_TOLERANCE_DB = 0.1
LEAKAGE_MAX_DB = -40  # blocker-only output at the wanted frequency, against the wanted tone beside the blocker
LEAKAGE_FLOOR = 1e-15  # volts, keeps a clean synthetic run finite
PERIOD_MAX = 10e-9
FREQUENCY_GRID = 1e3  # tones are whole multiples of 1 kHz when the common period is sought


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def available_dbm(emf):
    return dbm(abs(emf) ** 2 / (8 * SOURCE_OHMS))


def level_name(level):
    sign = "m" if level < 0 else "p"
    return f"{sign}{abs(level):g}".replace(".", "_")


def common_period(frequencies):
    grid = [round(frequency / FREQUENCY_GRID) for frequency in frequencies]
    if min(grid) <= 0 or any(abs(step * FREQUENCY_GRID - frequency) > 1e-9 * frequency
                             for step, frequency in zip(grid, frequencies)):
        raise MeasureError(f"tones {frequencies} are not whole multiples of {FREQUENCY_GRID:g} Hz")
    period = 1 / (math.gcd(*grid) * FREQUENCY_GRID)
    if period > PERIOD_MAX:
        raise MeasureError(f"tones {[f'{f:g}' for f in frequencies]} repeat together only every {period:g} s")
    return period


def windows(frequencies):
    """Two windows in a row after the start has settled, each of whole periods of every tone."""
    period = common_period(frequencies)
    span = math.ceil(WINDOW / period - 1e-9) * period
    return [(SETTLED, SETTLED + span), (SETTLED + span, SETTLED + 2 * span)]


def read_run(path, frequencies):
    """Phasors of the source EMF and of rfout at each tone, in both windows."""
    data = read_wrdata(path, required=("time", "v(emf)", "v(rfout)"))
    readings = []
    for start, stop in windows(frequencies):
        emf = phasors(data["time"], data["v(emf)"], frequencies, start, stop)
        output = phasors(data["time"], data["v(rfout)"], frequencies, start, stop)
        readings.append((emf, output))
    return readings


def settled_gain(path, readings, index, label):
    """Gain of one tone in the later window, once both windows agree."""
    gains = [transducer_gain_db(emf[index], output[index]) for emf, output in readings]
    if abs(gains[1] - gains[0]) > AGREE_DB:
        raise MeasureError(f"{path.name}: the {label} gain moves from {gains[0]:.3f} to {gains[1]:.3f} dB between "
                           f"windows, more than {AGREE_DB} dB, so the run has not settled")
    return gains[1], abs(gains[1] - gains[0])


# P1DB

def level_files(folder, prefix):
    files = {}
    for path in Path(folder).glob(f"{prefix}_*.txt"):
        match = re.fullmatch(rf"{prefix}_([-+]?\d+(?:\.\d+)?)\.txt", path.name)
        if match:
            files[float(match.group(1))] = path
    if not files:
        raise MeasureError(f"{folder}: no {prefix}_LEVEL.txt files")
    return dict(sorted(files.items()))


def p1db(folder, tone):
    figures, points, moved = {}, [], 0.0
    for level, path in level_files(folder, "p1db").items():
        readings = read_run(path, [tone])
        source = available_dbm(readings[1][0][0])
        if abs(source - level) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{path.name}: the source gives {source:.2f} dBm at {tone:g} Hz, not {level:g} dBm")
        gain, change = settled_gain(path, readings, 0, f"{tone:g} Hz")
        figures[f"gain_{level_name(level)}_db"] = gain
        points.append((level, gain))
        moved = max(moved, change)

    result = input_p1db(points)
    summary = {
        "gain_db": result.small_signal_db,
        "p1db_dbm": result.input_dbm,
        "op1db_dbm": result.output_dbm,
        "p1db_lower_bound": float(result.lower_bound),
        "window_change_db": moved,
    }
    return summary | figures, result


# BLOCKER

def blocker(folder, wanted, blocker_tone):
    folder = Path(folder)
    tones = [wanted, blocker_tone]
    alone = read_run(folder / "blocker_alone.txt", tones)
    both = read_run(folder / "blocker_both.txt", tones)
    only = read_run(folder / "blocker_only.txt", tones)

    gain_alone, moved_alone = settled_gain(folder / "blocker_alone.txt", alone, 0, "wanted")
    gain_blocked, moved_blocked = settled_gain(folder / "blocker_both.txt", both, 0, "wanted")
    blocker_gain, _ = settled_gain(folder / "blocker_both.txt", both, 1, "blocker")
    leakage = 20 * np.log10(max(abs(only[1][1][0]), LEAKAGE_FLOOR) / abs(both[1][1][0]))
    return blocker_sweep(folder, tones, gain_alone) | {
        "loss_db": blocker_loss_db(gain_alone, gain_blocked),
        "gain_alone_db": gain_alone,
        "gain_blocked_db": gain_blocked,
        "blocker_gain_db": blocker_gain,
        "wanted_dbm": available_dbm(both[1][0][0]),
        "blocker_dbm": available_dbm(both[1][0][1]),
        "leakage_db": leakage,
        "window_change_db": max(moved_alone, moved_blocked),
    }


def blocker_sweep(folder, tones, gain_alone):
    """The wanted tone's loss at each blocker level of blocker_sweep_LEVEL.txt: the blocker curve."""
    figures = {}
    for level, path in level_files(folder, "blocker_sweep").items():
        readings = read_run(path, tones)
        source = available_dbm(readings[1][0][1])
        if abs(source - level) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{path.name}: the source gives {source:.2f} dBm at {tones[1]:g} Hz, not {level:g} dBm")
        gain, _ = settled_gain(path, readings, 0, "wanted")
        figures[f"loss_{level_name(level)}_db"] = blocker_loss_db(gain_alone, gain)
    return figures


# SURVIVAL

def survival(folder):
    folder = Path(folder)
    devices = mos_terminals(read_netlist(folder / "run.sp"))
    runs = sorted(folder.glob("survival_*.txt"))
    if not runs:
        raise MeasureError(f"{folder}: no survival_MODE.txt files")

    figures, table = {"devices": float(len(devices))}, []
    worst_volts = 0.0
    for path in runs:
        mode = path.stem.removeprefix("survival_")
        data = read_wrdata(path, required=("time", "v(emf)"))
        stresses, worst = terminal_stress(devices, data)
        figures[f"pin_{mode}_dbm"] = available_dbm(np.max(np.abs(data["v(emf)"])))
        figures[f"span_{mode}_ns"] = 1e9 * (data["time"][-1] - data["time"][0])
        figures[f"v_max_{mode}_v"] = worst.volts
        worst_volts = max(worst_volts, worst.volts)
        for stress in sorted(stresses.values(), key=lambda stress: -stress.volts):
            table.append(f"{mode:6} {stress.device:28} {stress.terminals[0]}-{stress.terminals[1]}  {stress.volts:6.3f} V  "
                         f"at {1e9 * stress.time:7.3f} ns  {stress.nodes[0]} to {stress.nodes[1]}")
    figures["v_max_v"] = worst_volts
    (folder / "survival_devices.txt").write_text("\n".join(table) + "\n")
    return figures


def terminals(netlist):
    """Saved names of every MOS terminal node, for the deck's save and wrdata lines."""
    nodes = {node for device in mos_terminals(read_netlist(netlist)).values() for node in device} - {"0"}
    return " ".join(f"v({node})" for node in sorted(nodes))


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(prog="python3 -m bench.largesignal")
    commands = parser.add_subparsers(dest="command", required=True)
    compression = commands.add_parser("p1db")
    compression.add_argument("--tone", type=float, required=True, help="Hz")
    compression.add_argument("--lower-bound", action="store_true",
                             help="accept a run in which no level compresses by 1 dB")
    blocking = commands.add_parser("blocker")
    blocking.add_argument("--wanted", type=float, required=True, help="Hz")
    blocking.add_argument("--blocker", type=float, required=True, help="Hz")
    commands.add_parser("survival")
    listing = commands.add_parser("terminals")
    listing.add_argument("netlist")
    arguments = parser.parse_args()

    try:
        if arguments.command == "terminals":
            print(terminals(arguments.netlist))
            return
        folder = run_folder()
        if arguments.command == "p1db":
            figures, result = p1db(folder, arguments.tone)
            report(figures)
            if result.lower_bound and not arguments.lower_bound:
                sys.exit(f"p1db: no level up to {result.input_dbm:g} dBm compresses the gain by 1 dB, "
                         "so the levels do not bracket the 1 dB point")
        elif arguments.command == "blocker":
            figures = blocker(folder, arguments.wanted, arguments.blocker)
            report(figures)
            if not figures["leakage_db"] <= LEAKAGE_MAX_DB:
                sys.exit(f"blocker: the blocker alone leaves {figures['leakage_db']:.1f} dB at the wanted frequency, "
                         f"above {LEAKAGE_MAX_DB} dB")
        else:
            report(survival(folder))
    except MeasureError as reason:
        sys.exit(f"{arguments.command}: {reason}")


if __name__ == "__main__":
    main()
