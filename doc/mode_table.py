"""The datasheet's table of modes: gain, NF, S11, S22, IIP3, P1dB and supply current of the low-band
and high-band LNA modes, the bypass and the off mode, at tt and at the worst of the five corners.

usage: mode_table.py SPEC LARGESIGNAL IIP3
  SPEC         the spec folder of `signoff run signoff/tyrian_twopath.toml`
  LARGESIGNAL  the spec folder of `make largesignal`
  IIP3         the spec folder of `make iip3` (the schematic, tt and ss_cold), for the high band
Every figure is read from the runs' own printed values or waveforms; a missing one fails.
"""
import re
import sys
from functools import lru_cache
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bench.twoport import decibels, sparameters  # noqa: E402
from measure import worst_in_band  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_bcs", "ff_cold")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
MODES = ("LNA, low band", "LNA, high band", "Bypass", "Off")


@lru_cache(maxsize=None)
def printed(path):
    """Every `name = value` line of one log, read once however many figures it gives."""
    values = {}
    for line in Path(path).read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def figure(folder, name, log="post.log"):
    values = printed(Path(folder) / log)
    if name not in values:
        raise SystemExit(f"{Path(folder) / log} prints no {name}")
    return values[name]


def s22_worst(folder, low, high):
    frequency, s = sparameters(folder, "band")
    return worst_in_band(frequency, decibels(s[:, 1, 1]), low, high, "max")[0]


def supply_ma(spec, corner, mode):
    """Least and greatest supply current of the power bench's mismatch samples at one corner."""
    folders = sorted((spec / "power").glob(f"{corner}_sample_*"))
    if not folders:
        raise SystemExit(f"{spec / 'power'}: no samples at {corner}")
    currents = [figure(folder, f"power_{mode}", "run.log") / figure(folder, "supply_volts", "run.log")
                for folder in folders]
    return min(currents), max(currents)


class Figure:
    """One cell: a value at each corner that was run, the worst chosen by `worst`."""

    def __init__(self, values, style, worst="max", bound=False):
        self.values, self.style, self.worst, self.bound = values, style, worst, bound

    def _text(self, value):
        if isinstance(value, tuple):
            return f"{self.style.format(value[0])} to {self.style.format(value[1])}"
        return (">= " if self.bound else "") + self.style.format(value)

    def at(self, corner):
        return self._text(self.values[corner]) if corner in self.values else "not run"

    def worst_cell(self):
        def key(item):
            value = item[1]
            if isinstance(value, tuple):
                value = value[1] if self.worst == "max" else value[0]
            return value
        pick = max if self.worst == "max" else min
        corner, value = pick(self.values.items(), key=key)
        return f"{self._text(value)} ({corner})"


NOT = None


def collect(spec, large, iip3):
    def each(function, corners=CORNERS):
        return {corner: function(corner) for corner in corners}

    run = lambda bench, corner: spec / bench / corner  # noqa: E731
    table = [
        ("Gain, S21 (dB)", "lowband at 2.4 GHz, highband least in 3 to 5 GHz, bypass at 2.44 GHz, bypass off sweep at 2.44 GHz", [
            Figure(each(lambda c: figure(run("lowband", c), "s21_db")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(run("highband", c), "s21_min_db")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(run("bypass", c), "s21_2g44_db")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(run("bypass", c), "off_s21_2g44_db")), "{:.1f}", "max"),
        ]),
        ("Off isolation, greatest S21 1 to 8 GHz (dB)", "bypass off sweep", [
            NOT, NOT, NOT, Figure(each(lambda c: figure(run("bypass", c), "off_s21_max_db")), "{:.1f}", "max"),
        ]),
        ("NF (dB)", "lowband at 2.4 GHz, highband greatest in 3 to 5 GHz", [
            Figure(each(lambda c: figure(run("lowband", c), "nf_db")), "{:.2f}"),
            Figure(each(lambda c: figure(run("highband", c), "nf_max_db")), "{:.2f}"),
            NOT, NOT,
        ]),
        ("S11, worst in band (dB)", "lowband 2.3 to 2.5 GHz, highband 3 to 5 GHz, bypass 2.3 to 5 GHz, off at 2.44 GHz", [
            Figure(each(lambda c: figure(run("lowband", c), "s11_max_db")), "{:.1f}"),
            Figure(each(lambda c: figure(run("highband", c), "s11_max_db")), "{:.1f}"),
            Figure(each(lambda c: figure(run("bypass", c), "s11_max_db")), "{:.1f}"),
            Figure(each(lambda c: figure(run("bypass", c), "off_s11_2g44_db")), "{:.2f}"),
        ]),
        ("S22, worst in band (dB)", "the same sweeps", [
            Figure(each(lambda c: s22_worst(run("lowband", c), 2.3e9, 2.5e9)), "{:.1f}"),
            Figure(each(lambda c: s22_worst(run("highband", c), 3e9, 5e9)), "{:.1f}"),
            Figure(each(lambda c: figure(run("bypass", c), "s22_max_db")), "{:.1f}"),
            Figure(each(lambda c: figure(run("bypass", c), "off_s22_2g44_db")), "{:.2f}"),
        ]),
        ("IIP3 (dBm), model", "model, low band", [
            Figure(each(lambda c: figure(run("model", c), "iip3_lb_dbm", "command.log")), "{:.2f}", "min"),
            NOT, NOT, NOT,
        ]),
        ("IIP3 (dBm), two tones", "twotone_lb and iip3_bypass on the drawn cells; iip3_hb of make iip3 on the schematic", [
            Figure(each(lambda c: figure(run("twotone_lb", c), "iip3_dbm")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(iip3 / "iip3_hb" / c, "iip3_dbm"), ("tt", "ss_cold")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(run("iip3_bypass", c), "iip3_dbm")), "{:.1f}", "min"),
            NOT,
        ]),
        ("Input P1dB (dBm)", "p1db_lb at 2.44 GHz, p1db_hb the least of 3.3, 4.0 and 5.0 GHz, "
                             "p1db_bypass at 2.44 GHz, of make largesignal", [
            Figure(each(lambda c: figure(large / "p1db_lb" / c, "p1db_dbm")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(large / "p1db_hb" / c, "p1db_dbm")), "{:.2f}", "min"),
            Figure(each(lambda c: figure(large / "p1db_bypass" / c, "p1db_dbm")), "{:.1f}", "min",
                   bound=True),
            NOT,
        ]),
        ("Supply current (mA)", "power, 16 mismatch samples; modes in bypass; function 1 us after EN falls", [
            Figure(each(lambda c: supply_ma(spec, c, "lb")), "{:.2f}"),
            Figure(each(lambda c: supply_ma(spec, c, "hb")), "{:.2f}"),
            Figure(each(lambda c: figure(run("modes", c), "i_bypass_ua") / 1e3), "{:.4f}"),
            Figure(each(lambda c: figure(run("function", c), "i_off_1us_ua") / 1e3), "{:.4f}"),
        ]),
    ]
    return table


def rst(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: mode_table.py SPEC LARGESIGNAL IIP3")
    spec, large, iip3 = (Path(argument) for argument in sys.argv[1:])
    table = collect(spec, large, iip3)
    at_tt = [[label] + [cell.at("tt") if cell else "" for cell in cells] for label, _, cells in table]
    worst = [[label] + [cell.worst_cell() if cell else "" for cell in cells] for label, _, cells in table]
    sources = [[label, source] for label, source, _ in table]
    print(".. Printed by doc/mode_table.py.\n")
    print("At tt:\n")
    print(rst(["Figure", *MODES], at_tt))
    print("Worst of the corners that were run, with its corner:\n")
    print(rst(["Figure", *MODES], worst))
    print("Benches:\n")
    print(rst(["Figure", "Bench"], sources))


if __name__ == "__main__":
    main()
