import csv
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "tyrian_twopath.toml"

# Row, label
ROWS = [("mirror_lb", "Low band"), ("mirror_hb", "High band")]
NETLISTS = {"configured": "drawn cells", "schematic": "schematic"}
WHERE = re.compile(r"^(\w+) sample (\d+)$")


class TableError(Exception):
    pass


def limits(config, rows):
    """Least and greatest value of each row, from the configuration that defines it."""
    with open(config, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    found = {}
    for spec in specs:
        if spec.get("name") in rows:
            if "min" not in spec or "max" not in spec:
                raise TableError(f"row {spec['name']} in {config} lacks a min or a max")
            found[spec["name"]] = (float(spec["min"]), float(spec["max"]))
    missing = [row for row in rows if row not in found]
    if missing:
        raise TableError(f"{config} defines no row {', '.join(missing)}")
    return found


def samples(values_csv, rows, count):
    """Per-sample values of each row at each corner, and the netlist they were taken on."""
    if not Path(values_csv).is_file():
        raise TableError(f"no {values_csv}")
    values = {}
    netlists = set()
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{values_csv} has no row, where, value and netlist columns")
        for number, record in enumerate(reader, start=2):
            if record["row"] not in rows:
                continue
            where = WHERE.match(record["where"] or "")
            if not where:
                raise TableError(f"{values_csv} line {number}: {record['where']!r} is no mismatch sample")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{values_csv} line {number}: value {record['value']!r} is no number") from None
            if not math.isfinite(value):
                raise TableError(f"{values_csv} line {number}: value {value} is not finite")
            corner, sample = where.group(1), int(where.group(2))
            at = values.setdefault(record["row"], {}).setdefault(corner, {})
            if sample in at:
                raise TableError(f"{values_csv} line {number}: {record['row']} at {corner} sample {sample} twice")
            at[sample] = value
            netlists.add(record["netlist"])
    missing = [row for row in rows if row not in values]
    if missing:
        raise TableError(f"{values_csv} holds no value of {', '.join(missing)}")
    if len(netlists) != 1 or not netlists <= set(NETLISTS):
        raise TableError(f"{values_csv} mixes or names unknown netlists: {', '.join(sorted(netlists))}")
    corners = {row: sorted(values[row]) for row in rows}
    if len({tuple(names) for names in corners.values()}) != 1:
        raise TableError(f"{values_csv} covers different corners for different rows: {corners}")
    for row in rows:
        for corner, at in values[row].items():
            if sorted(at) != list(range(1, count + 1)):
                raise TableError(f"{row} at {corner} has {len(at)} of samples 1 to {count}")
    return values, NETLISTS[netlists.pop()]


def statistics_of(numbers, least, greatest):
    mean = statistics.fmean(numbers)
    sigma = statistics.stdev(numbers)
    if sigma <= 0:
        raise TableError("every sample has the same value, so the mismatch was not sampled")
    return min(numbers), max(numbers), mean, sigma, (mean - least) / sigma, (greatest - mean) / sigma


def table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def mirror_table(spec, count, config=CONFIG):
    """The table, and how many samples lie outside their row's limits."""
    if count < 2:
        raise TableError(f"{count} samples give no sigma")
    names = [row for row, _ in ROWS]
    bounds = limits(config, names)
    values, netlist = samples(Path(spec) / "values.csv", names, count)
    lines = []
    outside = 0
    for row, label in ROWS:
        least, greatest = bounds[row]
        for corner in sorted(values[row]):
            numbers = list(values[row][corner].values())
            outside += sum(not least <= number <= greatest for number in numbers)
            low, high, mean, sigma, above, below = statistics_of(numbers, least, greatest)
            lines.append([label, corner, str(len(numbers)), f"{low:.3f}", f"{high:.3f}", f"{mean:.3f}",
                          f"{sigma:.3f}", f"{above:.2f}", f"{below:.2f}"])
    header = ["Path", "Corner", "Samples", "Least (mA)", "Greatest (mA)", "Mean (mA)", "Sigma (mA)",
              f"Sigma above {bounds[names[0]][0]:g} mA", f"Sigma below {bounds[names[0]][1]:g} mA"]
    if len(set(bounds.values())) != 1:
        raise TableError(f"the rows have different limits {bounds}, which one table cannot show")
    return f"Input device current on the {netlist}\n\n" + table(header, lines), outside


def main(argv):
    if len(argv) != 3 or not argv[2].isdigit():
        raise SystemExit("usage: mirror_table.py SPEC_FOLDER SAMPLES")
    try:
        text, outside = mirror_table(argv[1], int(argv[2]))
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"mirror_table: {error}") from None
    print(text, end="")
    if outside:
        raise SystemExit(f"mirror_table: {outside} samples lie outside their row's limits")


if __name__ == "__main__":
    main(sys.argv)
