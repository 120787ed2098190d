import argparse
import math
import re
import sys
from bisect import bisect_left
from fractions import Fraction
from pathlib import Path

import numpy as np

from bench.twoport import report, run_folder
from measure import (MeasureError, blocker_loss_db, input_p1db, mos_terminals, phasors, read_netlist, read_wrdata,
                     terminal_stress)
from measure.settling import transducer_gain_db

SOURCE_OHMS = 50
SETTLED = 5e-9  # tones are read from here on, each run starting from the operating point
WINDOW = 1.2e-9  # least window, rounded up to whole common periods
POINTS_PER_PERIOD = 30  # least simulator points in a period of the highest tone; a 5 ps step gives 36 at 5.5 GHz
AGREE_DB = 0.02  # two windows in a row must read the same gain within this
LEVEL_TOLERANCE_DB = 0.1
WANTED_DBM = -60
BLOCKER_DBM = -20
LEAKAGE_MAX_DB = -40  # blocker-only output at the wanted frequency, against the wanted tone beside the blocker
LEAKAGE_FLOOR = 1e-15  # volts, keeps a clean synthetic run finite
PERIOD_MAX = 10e-9
RATIO_LIMIT = 1000  # largest denominator of a tone's ratio to the lowest tone when the common period is sought
RATIO_TOLERANCE = 1e-9


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


def available_dbm(emf):
    return dbm(abs(emf) ** 2 / (8 * SOURCE_OHMS))


def level_name(level):
    sign = "m" if level < 0 else "p"
    return f"{sign}{abs(level):g}".replace(".", "_")


def tone_name(frequency):
    """A tone in GHz for file and figure names: 2g44 for 2.44 GHz, 4g0 for 4 GHz, 3g486 for 3.4857 GHz."""
    text = f"{frequency / 1e9:.3f}".rstrip("0")
    return (text + "0" if text.endswith(".") else text).replace(".", "g")


def tone_names(frequencies):
    names = [tone_name(frequency) for frequency in frequencies]
    if len(set(names)) != len(names):
        raise MeasureError(f"tones {[f'{f:g}' for f in frequencies]} are too close to name apart")
    return names


def common_period(frequencies):
    lowest = min(frequencies)
    if not lowest > 0:
        raise MeasureError(f"tones {frequencies} must be positive")
    cycles = 1  # periods of the lowest tone
    for frequency in frequencies:
        ratio = frequency / lowest
        fraction = Fraction(ratio).limit_denominator(RATIO_LIMIT)
        if abs(fraction - ratio) > RATIO_TOLERANCE * ratio:
            raise MeasureError(f"tones {[f'{f:g}' for f in frequencies]} share no period of up to {RATIO_LIMIT} "
                               f"periods of {lowest:g} Hz")
        cycles = math.lcm(cycles, fraction.denominator)
    period = cycles / lowest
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
        least = math.ceil(POINTS_PER_PERIOD * max(frequencies) * (stop - start))
        emf = phasors(data["time"], data["v(emf)"], frequencies, start, stop, least)
        output = phasors(data["time"], data["v(rfout)"], frequencies, start, stop, least)
        readings.append((emf, output))
    return readings


def gains(readings, index):
    return [transducer_gain_db(emf[index], output[index]) for emf, output in readings]


def settled_gain(path, readings, index, label):
    """Gain of one tone in the later window, once both windows agree."""
    first, second = gains(readings, index)
    if abs(second - first) > AGREE_DB:
        raise MeasureError(f"{path.name}: the {label} gain moves from {first:.3f} to {second:.3f} dB between "
                           f"windows, more than {AGREE_DB} dB, so the run has not settled")
    return second, abs(second - first)


def source_level(path, readings, index, level, frequency):
    source = available_dbm(readings[1][0][index])
    if abs(source - level) > LEVEL_TOLERANCE_DB:
        raise MeasureError(f"{path.name}: the source gives {source:.2f} dBm at {frequency:g} Hz, not {level:g} dBm")
    return source


def level_files(folder, prefix):
    files = {}
    for path in Path(folder).glob(f"{prefix}_*.txt"):
        match = re.fullmatch(rf"{prefix}_([-+]?\d+(?:\.\d+)?)\.txt", path.name)
        if match:
            files[float(match.group(1))] = path
    if not files:
        raise MeasureError(f"{folder}: no {prefix}_LEVEL.txt files")
    return dict(sorted(files.items()))


# P1DB

def compression(folder, tone):
    """Input P1dB of one tone from its runs p1db_TONE_LEVEL.txt, and the gain at each level."""
    name = tone_name(tone)
    levels, readings = [], {}
    for level, path in level_files(folder, f"p1db_{name}").items():
        readings[level] = (path, read_run(path, [tone]))
        source_level(path, readings[level][1], 0, level, tone)
        levels.append(level)

    points = [(level, gains(readings[level][1], 0)[1]) for level in levels]
    result = input_p1db(points)

    # Levels past the one that brackets the 1 dB point only show that the gain stays down, so they are
    # not held to the window check. Deep in compression the bias still creeps 10 ns after the start.
    used = levels if result.lower_bound else levels[:bisect_left(levels, result.input_dbm) + 1]
    moved = max(settled_gain(*readings[level], 0, f"{tone:g} Hz")[1] for level in used)

    figures = {f"gain_{name}_{level_name(level)}_db": gain for level, gain in points}
    figures |= {
        f"gain_{name}_db": result.small_signal_db,
        f"p1db_{name}_dbm": result.input_dbm,
        f"op1db_{name}_dbm": result.output_dbm,
        f"p1db_{name}_lower_bound": float(result.lower_bound),
    }
    return figures, result, moved


def p1db(folder, tones):
    """Input P1dB of each tone, and the least of them with its tone."""
    tone_names(tones)
    figures, results, moved = {}, {}, 0.0
    for tone in tones:
        tone_figures, results[tone], change = compression(folder, tone)
        figures |= tone_figures
        moved = max(moved, change)

    least = min(tones, key=lambda tone: results[tone].input_dbm)
    result = results[least]
    summary = {
        "gain_db": result.small_signal_db,
        "p1db_dbm": result.input_dbm,
        "p1db_ghz": least / 1e9,
        "op1db_dbm": result.output_dbm,
        "p1db_lower_bound": float(result.lower_bound),
        "window_change_db": moved,
    }
    return summary | figures, results


# BLOCKER

def wanted_alone(folder, wanted):
    """Gain of the wanted tone of blocker_alone.txt, its change between windows and its level."""
    path = folder / "blocker_alone.txt"
    readings = read_run(path, [wanted])
    level = source_level(path, readings, 0, WANTED_DBM, wanted)
    gain, change = settled_gain(path, readings, 0, "wanted")
    return gain, change, level


def blocker(folder, wanted, blockers):
    """Loss of the wanted tone beside each blocker, and the greatest loss with its blocker."""
    folder = Path(folder)
    names = tone_names([wanted, *blockers])[1:]
    gain_alone, moved, wanted_dbm = wanted_alone(folder, wanted)

    figures, losses, leakages = {}, {}, []
    for blocker_tone, name in zip(blockers, names):
        tones = [wanted, blocker_tone]
        both_path = folder / f"blocker_both_{name}.txt"
        both = read_run(both_path, tones)
        only = read_run(folder / f"blocker_only_{name}.txt", tones)
        source_level(both_path, both, 0, WANTED_DBM, wanted)
        blocker_dbm = source_level(both_path, both, 1, BLOCKER_DBM, blocker_tone)

        gain_blocked, change = settled_gain(both_path, both, 0, "wanted")
        blocker_gain, _ = settled_gain(both_path, both, 1, "blocker")
        leakage = 20 * np.log10(max(abs(only[1][1][0]), LEAKAGE_FLOOR) / abs(both[1][1][0]))
        losses[blocker_tone] = blocker_loss_db(gain_alone, gain_blocked)
        leakages.append(leakage)
        moved = max(moved, change)
        figures |= {
            f"loss_{name}_db": losses[blocker_tone],
            f"gain_blocked_{name}_db": gain_blocked,
            f"blocker_gain_{name}_db": blocker_gain,
            f"blocker_{name}_dbm": blocker_dbm,
            f"leakage_{name}_db": leakage,
        }

    worst = max(blockers, key=lambda blocker_tone: losses[blocker_tone])
    summary = {
        "loss_db": losses[worst],
        "loss_blocker_ghz": worst / 1e9,
        "gain_alone_db": gain_alone,
        "wanted_dbm": wanted_dbm,
        "leakage_db": max(leakages),
        "window_change_db": moved,
    }
    return summary | figures


def curve(folder, wanted, blockers):
    """The wanted tone's loss at each level of blocker_sweep_BLOCKER_LEVEL.txt: the blocker curves."""
    folder = Path(folder)
    names = tone_names([wanted, *blockers])[1:]
    gain_alone, _, _ = wanted_alone(folder, wanted)

    figures = {"gain_alone_db": gain_alone}
    for blocker_tone, name in zip(blockers, names):
        tones = [wanted, blocker_tone]
        for level, path in level_files(folder, f"blocker_sweep_{name}").items():
            readings = read_run(path, tones)
            source_level(path, readings, 0, WANTED_DBM, wanted)
            source_level(path, readings, 1, level, blocker_tone)
            gain, _ = settled_gain(path, readings, 0, "wanted")
            figures[f"loss_{name}_{level_name(level)}_db"] = blocker_loss_db(gain_alone, gain)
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
    compressing = commands.add_parser("p1db")
    compressing.add_argument("--tone", type=float, action="append", required=True, help="Hz, once for each tone")
    compressing.add_argument("--lower-bound", action="store_true",
                             help="accept a run in which no level compresses by 1 dB")
    blocking = commands.add_parser("blocker")
    blocking.add_argument("--wanted", type=float, required=True, help="Hz")
    blocking.add_argument("--blocker", type=float, action="append", required=True, help="Hz, once for each blocker")
    curving = commands.add_parser("curve")
    curving.add_argument("--wanted", type=float, required=True, help="Hz")
    curving.add_argument("--blocker", type=float, action="append", required=True, help="Hz, once for each blocker")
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
            figures, results = p1db(folder, arguments.tone)
            report(figures)
            open_tones = [tone for tone, result in results.items() if result.lower_bound]
            if open_tones and not arguments.lower_bound:
                sys.exit(f"p1db: no level up to {results[open_tones[0]].input_dbm:g} dBm compresses the gain at "
                         f"{', '.join(f'{tone:g}' for tone in open_tones)} Hz by 1 dB, so the levels do not "
                         "bracket the 1 dB point")
        elif arguments.command == "blocker":
            figures = blocker(folder, arguments.wanted, arguments.blocker)
            report(figures)
            if not figures["leakage_db"] <= LEAKAGE_MAX_DB:
                sys.exit(f"blocker: the blocker alone leaves {figures['leakage_db']:.1f} dB at the wanted frequency, "
                         f"above {LEAKAGE_MAX_DB} dB")
        elif arguments.command == "curve":
            report(curve(folder, arguments.wanted, arguments.blocker))
        else:
            report(survival(folder))
    except MeasureError as reason:
        sys.exit(f"{arguments.command}: {reason}")


if __name__ == "__main__":
    main()
