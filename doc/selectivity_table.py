import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ss_bcs", "ff_cold"]
PRINTED = re.compile(r"^(\w+) = (\S+)$")

# Label, bench, figure, format
FIGURES = [
    ("S21 at 2.4 GHz, low band (dB)", "lowband", "s21_db", "{:.2f}"),
    ("S21 at 2.44 GHz less the greatest over 3.3 to 5 GHz (dB)", "lowband", "rejection_db", "{:.2f}"),
    ("S22 worst, 2.3 to 2.5 GHz, low band (dB)", "lowband", "s22_max_db", "{:.1f}"),
    ("S21 least, 3 to 5 GHz, high band (dB)", "highband", "s21_min_db", "{:.2f}"),
    ("S21 ripple, 3 to 5 GHz, high band (dB)", "highband", "ripple_db", "{:.2f}"),
    ("S21 least in band less the greatest over 2.4 to 2.5 GHz (dB)", "highband", "rejection_db", "{:.2f}"),
    ("S22 worst, 3 to 5 GHz, high band (dB)", "highband", "s22_max_db", "{:.1f}"),
]


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def table(spec):
    rows = []
    for label, bench, name, style in FIGURES:
        cells = []
        for corner in CORNERS:
            log = spec / bench / corner / "post.log"
            if not log.is_file():
                sys.exit(f"no {log}")
            values = figures(log)
            if name not in values:
                sys.exit(f"{log} prints no {name}")
            cells.append(style.format(values[name]))
        rows.append([label] + cells)
    header = ["Figure"] + CORNERS
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: selectivity_table.py SPEC_FOLDER")
    print(table(Path(sys.argv[1])))
