import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.contributors import IDLE, grouped, read_core  # noqa: E402
from measure import MeasureError, noise_factor, read_wrdata  # noqa: E402

# Contributions that PSP, r3_cmc and plain resistors print beside each device's total
PARTS = re.compile(r"_(thermal|1overf|flicker|idid\w*|igig|igs|igd|ibs|ibd|rgate|rbulk|rwell|rjun\w|rdrain|rsource"
                   r"|body .+ noise|end \d .+ noise)$")
BANDS = {"lowband": ("lb", "low band"), "highband": ("hb", "high band")}
TOLERANCE = 0.01
SHOWN = 0.005


def noise_point(run, frequency):
    """Every vector of one .noise point of the deck that signoff ran, by name."""
    deck = (run / "run.sp").read_text()
    control = f".control\nnoise v(rfout) vs1 lin 1 {frequency} {frequency} 1\nsetplot noise1\nprint all > contributions.txt\n.endc\n"
    deck, count = re.subn(r"(?s)\.control.*?\.endc\n", control, deck)
    if count != 1:
        raise MeasureError(f"{run / 'run.sp'} has {count} control blocks, not one")
    (run / "contributions.sp").write_text(deck)
    (run / "contributions.txt").unlink(missing_ok=True)

    # signoff keeps the start-up file that loads the OSDI models beside its runs
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.resolve().parents[2] / "spice"), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "contributions.sp"], cwd=run, env=environment,
                          capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log) or not (run / "contributions.txt").exists():
        raise MeasureError(f"ngspice failed on the noise point in {run}:\n{log[-2000:]}")

    vectors = {}
    for line in (run / "contributions.txt").read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise MeasureError(f"unparsed line in {run / 'contributions.txt'}: {line!r}")
        vectors.setdefault(name.strip(), float(value))
    return vectors


def contributions(run, frequency):
    """F - 1 at one frequency and each noisy device's share of it."""
    vectors = noise_point(run, frequency)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"the noise point in {run} has no {name}")
    if not math.isclose(vectors["frequency"], frequency, rel_tol=1e-9):
        raise MeasureError(f"the noise point in {run} is at {vectors['frequency']} Hz, not {frequency}")

    added = float(noise_factor(vectors["inoise_spectrum"])) - 1
    output = vectors["onoise_spectrum"] ** 2
    devices = {name[len("onoise_"):]: value ** 2 for name, value in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum" and not PARTS.search(name)}
    if not devices:
        raise MeasureError(f"the noise point in {run} names no device")
    return added, {name: added * power / output for name, power in devices.items()}


def bench_added(run, frequency):
    """F - 1 that the bench itself read at this frequency."""
    noise = read_wrdata(run / "noise.txt")
    index = np.flatnonzero(np.isclose(noise["frequency"], frequency, rtol=1e-9, atol=0))
    if index.size != 1:
        raise MeasureError(f"the bench's noise sweep in {run} has no point at {frequency / 1e9:g} GHz")
    return float(noise_factor(noise["inoise_spectrum"][index[0]])) - 1


def column(run, frequency):
    bench = run.parent.name
    if bench not in BANDS:
        raise MeasureError(f"{run} is not a run of the lowband or highband bench")
    band, words = BANDS[bench]

    core = read_core((run / "cells.spice").read_text())
    added, shares = contributions(run, frequency)
    groups = grouped(shares, core, band)
    idle = {name: share for name, share in grouped(shares, core, band, split_idle=True).items()
            if name.startswith(IDLE)}

    # The shares must add up to the point's F - 1, and the point must agree with the bench
    total = sum(groups.values())
    reference = bench_added(run, frequency)
    if abs(total - added) > TOLERANCE * added:
        raise MeasureError(f"the shares in {run} add up to {total:.4f}, not to F - 1 = {added:.4f}")
    if abs(added - reference) > TOLERANCE * reference:
        raise MeasureError(f"F - 1 = {added:.4f} at the noise point in {run}, but {reference:.4f} in the bench")
    return f"{frequency / 1e9:g} GHz, {words}", groups, total, reference, idle


def rst_table(rows):
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines += [rule]
    return "\n".join(lines)


def main():
    arguments = sys.argv[1:]
    if not arguments or len(arguments) % 2:
        sys.exit("usage: noise_table.py RUN FREQUENCY [RUN FREQUENCY ...]")
    try:
        columns = [column(Path(run), float(frequency)) for run, frequency in zip(arguments[::2], arguments[1::2])]
    except (MeasureError, OSError, ValueError, subprocess.TimeoutExpired) as reason:
        sys.exit(f"noise_table: {reason}")

    # Groups under SHOWN in every column are summed into one row
    names = sorted({name for _, groups, _, _, _ in columns for name in groups},
                   key=lambda name: -columns[0][1].get(name, 0.0))
    shown = [name for name in names if any(groups.get(name, 0.0) >= SHOWN for _, groups, _, _, _ in columns)]
    rest = [name for name in names if name not in shown]

    rows = [["Group"] + [title for title, _, _, _, _ in columns]]
    rows += [[name] + [f"{groups.get(name, 0.0):.3f}" for _, groups, _, _, _ in columns] for name in shown]
    if rest:
        rows.append([f"Other ({len(rest)} groups)"]
                    + [f"{sum(groups.get(name, 0.0) for name in rest):.3f}" for _, groups, _, _, _ in columns])
    rows.append(["Sum of the shares"] + [f"{total:.3f} ({10 * math.log10(1 + total):.2f} dB)"
                                         for _, _, total, _, _ in columns])
    rows.append(["F - 1 of the bench"] + [f"{reference:.3f} ({10 * math.log10(1 + reference):.2f} dB)"
                                          for _, _, _, reference, _ in columns])
    print(rst_table(rows))
    if rest:
        print(f"\nOther: {', '.join(rest)}")
    for title, _, _, _, idle in columns:
        parts = sorted(idle.items(), key=lambda item: -item[1])
        print(f"{IDLE}, {title}: " + ", ".join(f"{name[len(IDLE) + 2:]} {share:.3f}" for name, share in parts))


if __name__ == "__main__":
    main()
