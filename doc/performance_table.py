import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ss_bcs", "ff_cold"]

# Label, row, limit, source, format
ROWS = [
    ("S21 at 2.4 GHz, low band (dB)", "s21_lb", ">= 10", "drawn cells", "{:.2f}"),
    ("NF at 2.4 GHz, low band (dB)", "nf_lb", "<= 3.5", "drawn cells", "{:.2f}"),
    ("S11 worst, 2.3 to 2.5 GHz (dB)", "s11_lb", "<= -7", "drawn cells", "{:.1f}"),
    ("S21 least, 3 to 5 GHz, high band (dB)", "s21_hb", ">= 8", "drawn cells", "{:.2f}"),
    ("NF greatest, 3 to 5 GHz (dB)", "nf_hb", "<= 4.5", "drawn cells", "{:.2f}"),
    ("S11 worst, 3 to 5 GHz (dB)", "s11_hb", "<= -7", "drawn cells", "{:.1f}"),
    ("S21 least, high band, drawn-cell target (dB)", "s21_hb_drawn", ">= 12", "drawn cells", "{:.2f}"),
    ("NF greatest, high band, drawn-cell target (dB)", "nf_hb_drawn", "<= 3.5", "drawn cells", "{:.2f}"),
    ("K least to 30 GHz, low band", "k30_lb", ">= 1", "drawn cells", "{:.1f}"),
    ("K least to 30 GHz, high band", "k30_hb", ">= 1", "drawn cells", "{:.1f}"),
    ("\\|delta\\| greatest to 10 GHz, low band", "delta_lb", "<= 1", "drawn cells", "{:.2f}"),
    ("\\|delta\\| greatest to 10 GHz, high band", "delta_hb", "<= 1", "drawn cells", "{:.2f}"),
    ("Ringing after 5 ns, low band", "ring_lb", "<= 0.01", "drawn cells", "{:.1e}"),
    ("Ringing after 5 ns, high band", "ring_hb", "<= 0.01", "drawn cells", "{:.1e}"),
    ("Transient gain, least window (dB)", "function", ">= 8", "drawn cells", "{:.2f}"),
    ("Input device current, low band (mA)", "mirror_lb", "4.4 to 6.6", "drawn cells", "{:.2f}"),
    ("Input device current, high band (mA)", "mirror_hb", "4.4 to 6.6", "drawn cells", "{:.2f}"),
    ("DC paths over the kit's current density", "density_over", "<= 0", "drawn cells", "{:.0f}"),
    ("IIP3 at 2.4 GHz (dBm)", "iip3_lb", ">= -10", "model", "{:.2f}"),
    ("Model NF less transistor NF (dB)", "model_nf", "<= 0.5", "model, drawn cells", "{:.3f}"),
    ("Bypass S21 least, 2.3 to 5 GHz (dB)", "byp_s21_min", ">= -9", "drawn cells", "{:.2f}"),
    ("Bypass S21 greatest, 2.3 to 5 GHz (dB)", "byp_s21_max", "<= -3", "drawn cells", "{:.2f}"),
    ("Bypass S11 worst, 2.3 to 5 GHz (dB)", "byp_s11", "<= -10", "drawn cells", "{:.1f}"),
    ("Bypass S22 worst, 2.3 to 5 GHz (dB)", "byp_s22", "<= -10", "drawn cells", "{:.1f}"),
    ("Bypass K least to 10 GHz", "byp_k", ">= 1", "drawn cells", "{:.2f}"),
    ("Bypass \\|delta\\| greatest to 10 GHz", "byp_delta", "<= 1", "drawn cells", "{:.2f}"),
    ("Bypass IIP3 at 2.44 GHz (dBm)", "byp_iip3", ">= 10", "drawn cells", "{:.1f}"),
    ("Bypass input P1dB at 2.44 GHz (dBm)", "byp_p1db", ">= 0", "drawn cells", "{:.1f}"),
    ("Bypass supply current (uA)", "byp_supply", "<= 200", "drawn cells", "{:.1f}"),
    ("Gain 1 us after a mode change, from final (dB)", "mode_settle", "<= 0.5", "drawn cells", "{:.3f}"),
    ("Survival, bypass, 0 dBm (V)", "survival_byp", "<= 1.65", "drawn cells", "{:.3f}"),
    ("Survival, low band, 0 dBm (V)", "survival_lb", "<= 1.65", "drawn cells", "{:.3f}"),
    ("Survival, high band, 0 dBm (V)", "survival_hb", "<= 1.65", "drawn cells", "{:.3f}"),
    ("Model bypass S21 less transistors' (dB)", "model_bypass", "<= 0.5", "model, drawn cells", "{:.3f}"),
]
# Rows that run at some corners only; the others print as not run
ONLY_AT = {"survival_byp": ["ff_cold"], "survival_lb": ["ff_cold"], "survival_hb": ["ff_cold"]}

# Figure printed by the model bench, label, format
MODEL = [
    ("nf_model_lb_db", "NF at 2.4 GHz, model (dB)", "{:.2f}"),
    ("nf_transistors_lb_db", "NF at 2.4 GHz, transistors (dB)", "{:.2f}"),
    ("s21_model_lb_db", "S21 at 2.4 GHz, model (dB)", "{:.2f}"),
    ("s21_transistors_lb_db", "S21 at 2.4 GHz, transistors (dB)", "{:.2f}"),
    ("iip3_lb_dbm", "IIP3, model (dBm)", "{:.2f}"),
    ("iip3_input_stage_lb_dbm", "IIP3, input device alone (dBm)", "{:.2f}"),
    ("iip3_buffer_lb_dbm", "IIP3, buffer alone (dBm)", "{:.2f}"),
    ("iip3_cascade_lb_dbm", "IIP3, the two cascaded (dBm)", "{:.2f}"),
    ("s21_model_hb_min_db", "S21 least, 3 to 5 GHz, model (dB)", "{:.2f}"),
    ("nf_model_hb_max_db", "NF greatest, 3 to 5 GHz, model (dB)", "{:.2f}"),
    ("gm_lb_ms", "gm, input device (mS)", "{:.1f}"),
    ("cgs_lb_ff", "Cgs, input device (fF)", "{:.0f}"),
    ("gds_lb_ms", "gds, input device (mS)", "{:.2f}"),
    ("rg_lb_ohm", "Gate resistance (ohm)", "{:.2f}"),
    ("gamma_lb", "Channel noise over 4kT gm", "{:.2f}"),
    ("gm2_lb_ma_per_v2", "Second-order gm (mA/V2)", "{:.0f}"),
    ("gm3_lb_ma_per_v3", "Third-order gm (mA/V3)", "{:.0f}"),
    ("buffer_gain_db", "Buffer voltage gain, open (dB)", "{:.2f}"),
    ("buffer_rout_ohm", "Buffer output resistance (ohm)", "{:.1f}"),
    ("bypass_s21_model_2g44_db", "Bypass S21 at 2.44 GHz, model (dB)", "{:.2f}"),
    ("bypass_s21_transistors_2g44_db", "Bypass S21 at 2.44 GHz, transistors (dB)", "{:.2f}"),
    ("bypass_s21_model_4g_db", "Bypass S21 at 4 GHz, model (dB)", "{:.2f}"),
    ("bypass_s21_transistors_4g_db", "Bypass S21 at 4 GHz, transistors (dB)", "{:.2f}"),
    ("bypass_iip3_model_dbm", "Bypass IIP3, switch channels alone, model (dBm)", "{:.1f}"),
    ("bypass_shunt_ohm", "Bypass shunt rppd (ohm)", "{:.1f}"),
]

PRINTED = re.compile(r"^(\w+) = (\S+)$")


def table(header, rows):
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()  # noqa: E731
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule]) + "\n"


def row_values(spec):
    values = {}
    with open(spec / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def cell(numbers, style):
    if not numbers:
        raise SystemExit("a row has no value at a corner it must hold at")
    if len(numbers) == 1:
        return style.format(numbers[0])
    return f"{style.format(min(numbers))} to {style.format(max(numbers))}"


def model_values(spec, corner):
    log = spec / "model" / corner / "command.log"
    found = {}
    for line in log.read_text().splitlines():
        match = PRINTED.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name, _, _ in MODEL if name not in found]
    if missing:
        raise SystemExit(f"{log} prints no {', '.join(missing)}")
    return found


def worst(values, limit):
    """The value nearest its limit over the corners, and where."""
    pairs = [(number, corner) for corner in CORNERS for number in values.get(corner, [])]
    if limit.startswith(">="):
        return min(pairs)
    if limit.startswith("<="):
        return max(pairs)
    return None


def readme(values, run):
    print(f"<!-- Printed by doc/performance_table.py from the values of {run}. -->")
    print("| Parameter | Limit | Worst | At | Source |\n|---|---|---|---|---|")
    for label, name, limit, source, style in ROWS:
        found = worst(values[name], limit)
        if found is None:
            numbers = [number for corner in CORNERS for number in values[name].get(corner, [])]
            print(f"| {label} | {limit} | {cell(numbers, style)} | every corner | {source} |")
        elif name in ONLY_AT:
            print(f"| {label} | {limit} | {style.format(found[0])} | {found[1]} only | {source} |")
        elif len({number for corner in CORNERS for number in values[name].get(corner, [])}) == 1:
            print(f"| {label} | {limit} | {style.format(found[0])} | every corner | {source} |")
        else:
            print(f"| {label} | {limit} | {style.format(found[0])} | {found[1]} | {source} |")
    power = values["power"]["tt"]
    print(f"| Power at 1.2 V, greater mode (mW) | <= 12 | {max(power):.2f} | tt, 16 samples | drawn cells |")


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: performance_table.py SPEC_FOLDER RUN_NAME [--readme]")
    spec, run = Path(sys.argv[1]), sys.argv[2]
    values = row_values(spec)
    missing = [name for _, name, _, _, _ in ROWS if name not in values] + [name for name in ["power"] if name not in values]
    if missing:
        sys.exit(f"{spec / 'values.csv'} holds no row {', '.join(missing)}")
    if sys.argv[3:] == ["--readme"]:
        readme(values, run)
        return
    rows = []
    for label, name, limit, source, style in ROWS:
        rows.append([label, limit, source] + [cell(values[name].get(corner, []), style)
                                              if corner in ONLY_AT.get(name, CORNERS) else "not run"
                                              for corner in CORNERS])
    power = values["power"]["tt"]
    model = {corner: model_values(spec, corner) for corner in CORNERS}
    model_rows = [[label] + [style.format(model[corner][name]) for corner in CORNERS] for name, label, style in MODEL]

    print(f".. Printed by doc/performance_table.py from the values of {run}.\n")
    print(table(["Figure", "Limit", "Source"] + CORNERS, rows))
    print(f"Power at 1.2 V and tt, greater mode, 16 mismatch samples, drawn cells: {min(power):.2f} to "
          f"{max(power):.2f} mW against at most 12 mW. The input device currents are the least and greatest of "
          f"16 mismatch samples at each corner.\n")
    print(".. _model-figures:\n")
    print(table(["Model figure"] + CORNERS, model_rows))


if __name__ == "__main__":
    main()
