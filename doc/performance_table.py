import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "tyrian_twopath.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ["tt", "ss_cold", "ss_hot", "ss_bcs", "ff_cold"]
TYPICAL = "tt"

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
    ("S21 ripple, 3 to 5 GHz, high band (dB)", "ripple_hb", "<= 2", "drawn cells", "{:.2f}"),
    ("S21 at 2.44 GHz over 3.3 to 5 GHz, low band (dB)", "rejection_lb", ">= 6", "drawn cells", "{:.2f}"),
    ("S21 over 3 to 5 GHz less 2.4 to 2.5 GHz, high band (dB)", "rejection_hb", ">= 0", "drawn cells", "{:.2f}"),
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
    ("IIP3 at 2.4 GHz, two tones (dBm)", "iip3_lb_drawn", ">= -10", "drawn cells", "{:.2f}"),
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
POWER = ("Power at 1.2 V, greater mode (mW)", "power", "<= 12", "drawn cells", "{:.2f}")

# Figure printed by the model bench, label, format
MODEL = [
    ("nf_model_lb_db", "NF at 2.4 GHz, model (dB)", "{:.2f}"),
    ("nf_transistors_lb_db", "NF at 2.4 GHz, transistors (dB)", "{:.2f}"),
    ("s21_model_lb_db", "S21 at 2.4 GHz, model (dB)", "{:.2f}"),
    ("s21_transistors_lb_db", "S21 at 2.4 GHz, transistors (dB)", "{:.2f}"),
    ("iip3_lb_dbm", "IIP3, model (dBm)", "{:.2f}"),
    ("iip3_referred_lb_dbm", "IIP3, before the wiring allowance (dBm)", "{:.2f}"),
    ("iip3_blocks_lb_dbm", "IIP3, schematic blocks alone (dBm)", "{:.2f}"),
    ("iip3_input_stage_lb_dbm", "IIP3, input device alone (dBm)", "{:.2f}"),
    ("iip3_cascode_lb_dbm", "IIP3, cascode alone (dBm)", "{:.2f}"),
    ("iip3_front_end_lb_dbm", "IIP3, front end alone (dBm)", "{:.2f}"),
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
    ("c_tune_lb_ff", "Tuned branch, low band, series C (fF)", "{:.0f}"),
    ("r_tune_lb_ohm", "Tuned branch, low band, series R (ohm)", "{:.1f}"),
    ("c_tune_hb_ff", "Tuned branch open, high band (fF)", "{:.1f}"),
    ("s21_model_lb_2440mhz_db", "S21 at 2.44 GHz, low band, model (dB)", "{:.2f}"),
    ("s21_transistors_lb_2440mhz_db", "S21 at 2.44 GHz, low band, drawn cells (dB)", "{:.2f}"),
    ("s21_model_lb_3500mhz_db", "S21 at 3.5 GHz, low band, model (dB)", "{:.2f}"),
    ("s21_transistors_lb_3500mhz_db", "S21 at 3.5 GHz, low band, drawn cells (dB)", "{:.2f}"),
    ("s21_model_lb_5000mhz_db", "S21 at 5 GHz, low band, model (dB)", "{:.2f}"),
    ("s21_transistors_lb_5000mhz_db", "S21 at 5 GHz, low band, drawn cells (dB)", "{:.2f}"),
    ("s21_model_hb_2440mhz_db", "S21 at 2.44 GHz, high band, model (dB)", "{:.2f}"),
    ("s21_transistors_hb_2440mhz_db", "S21 at 2.44 GHz, high band, drawn cells (dB)", "{:.2f}"),
    ("s21_model_hb_3500mhz_db", "S21 at 3.5 GHz, high band, model (dB)", "{:.2f}"),
    ("s21_transistors_hb_3500mhz_db", "S21 at 3.5 GHz, high band, drawn cells (dB)", "{:.2f}"),
    ("s21_model_hb_5000mhz_db", "S21 at 5 GHz, high band, model (dB)", "{:.2f}"),
    ("s21_transistors_hb_5000mhz_db", "S21 at 5 GHz, high band, drawn cells (dB)", "{:.2f}"),
]

PRINTED = re.compile(r"^(\w+) = (\S+)$")


def specs(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, by name."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(specs(ROOT / include))
    found.update({spec["name"]: spec for spec in data.get("spec", [])})
    return found


def only_at(rows):
    """Rows held at some of the corners alone, with those corners and the reason."""
    return {name: (spec["corners"], spec.get("reason", "")) for name, spec in rows.items()
            if "corners" in spec and set(spec["corners"]) != set(CORNERS)}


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


def readme(values, run, held):
    print(f"<!-- Printed by doc/performance_table.py from the values of {run}. -->")
    print("| Parameter | Limit | Typical | Worst | At | Source |\n|---|---|---|---|---|---|")
    for label, name, limit, source, style in ROWS:
        numbers = [number for corner in CORNERS for number in values[name].get(corner, [])]
        if name in held and TYPICAL not in held[name][0]:
            typical = f"not run at {TYPICAL}"
        else:
            typical = cell(values[name].get(TYPICAL, []), style)
        found = worst(values[name], limit)
        if found is None:
            print(f"| {label} | {limit} | {typical} | {cell(numbers, style)} | every corner | {source} |")
        elif name in held:
            print(f"| {label} | {limit} | {typical} | {style.format(found[0])} | {found[1]} only | {source} |")
        elif len(set(numbers)) == 1:
            print(f"| {label} | {limit} | {typical} | {style.format(found[0])} | every corner | {source} |")
        else:
            print(f"| {label} | {limit} | {typical} | {style.format(found[0])} | {found[1]} | {source} |")
    label, name, limit, source, style = POWER
    power = values[name][TYPICAL]
    print(f"| {label} | {limit} | {cell(power, style)} | {style.format(max(power))} | {TYPICAL}, {len(power)} samples | {source} |")


def pending_rows(path=PENDING):
    """Rows of this configuration listed as open in signoff/pending."""
    prefix = "tyrian_twopath:spec:"
    return {line.split()[0][len(prefix):] for line in path.read_text().splitlines() if line.startswith(prefix)}


def judged(numbers, spec):
    low, high = spec.get("min", float("-inf")), spec.get("max", float("inf"))
    return "met" if all(low <= number <= high for number in numbers) else "missed"


def typical(values, run, rows, held, listed=frozenset()):
    """The README's rows at tt alone, with each row's result; a row held elsewhere prints as not run.

    A row missed at tt fails, unless signoff/pending lists it as open, where it prints as missed and listed.
    """
    print(f"Rows of the README at {TYPICAL}, from the values of {run}.\n")
    print("| Parameter | Limit | tt | Result | Source |\n|---|---|---|---|---|")
    not_run = {}
    missing = []
    missed = []
    for label, name, limit, source, style in ROWS + [POWER]:
        numbers = values.get(name, {}).get(TYPICAL, [])
        if name in held and TYPICAL not in held[name][0]:
            corners, reason = held[name]
            print(f"| {label} | {limit} | not run | not run | {source} |")
            not_run.setdefault((tuple(corners), reason), []).append(label)
        elif not numbers:
            print(f"| {label} | {limit} | no value | failed | {source} |")
            missing.append(name)
        else:
            result = judged(numbers, rows[name])
            if result == "missed" and name in listed:
                result = "missed, listed in signoff/pending"
            elif result == "missed":
                missed.append(name)
            print(f"| {label} | {limit} | {cell(numbers, style)} | {result} | {source} |")
    if not_run:
        print()
    for (corners, reason), labels in not_run.items():
        rows_named = ", ".join(labels[:-1]) + " and " + labels[-1] if len(labels) > 1 else labels[0]
        print(f"Not run at {TYPICAL}: {rows_named}. These rows are held at {', '.join(corners)} alone, "
              f"since {reason}.")
    if missing:
        sys.exit(f"{run} gave no value at {TYPICAL} for {', '.join(missing)}")
    if missed:
        sys.exit(f"missed at {TYPICAL}: {', '.join(missed)}")


def main():
    mode = sys.argv[3:]
    if len(sys.argv) not in (3, 4) or mode not in ([], ["--readme"], ["--typical"]):
        sys.exit("usage: performance_table.py SPEC_FOLDER RUN_NAME [--readme | --typical]")
    spec, run = Path(sys.argv[1]), sys.argv[2]
    if not (spec / "values.csv").is_file():
        sys.exit(f"no {spec / 'values.csv'}")
    values = row_values(spec)
    rows = specs()
    held = only_at(rows)
    undefined = [name for _, name, _, _, _ in ROWS + [POWER] if name not in rows]
    if undefined:
        sys.exit(f"{CONFIG} defines no row {', '.join(undefined)}")
    if mode == ["--typical"]:
        typical(values, run, rows, held, pending_rows())
        return
    missing = [name for _, name, _, _, _ in ROWS + [POWER] if name not in values]
    if missing:
        sys.exit(f"{spec / 'values.csv'} holds no row {', '.join(missing)}")
    if mode == ["--readme"]:
        readme(values, run, held)
        return
    table_rows = []
    for label, name, limit, source, style in ROWS:
        table_rows.append([label, limit, source] + [cell(values[name].get(corner, []), style)
                                                    if corner in held.get(name, (CORNERS, ""))[0] else "not run"
                                                    for corner in CORNERS])
    power = values["power"][TYPICAL]
    model = {corner: model_values(spec, corner) for corner in CORNERS}
    model_rows = [[label] + [style.format(model[corner][name]) for corner in CORNERS] for name, label, style in MODEL]

    print(f".. Printed by doc/performance_table.py from the values of {run}.\n")
    print(table(["Figure", "Limit", "Source"] + CORNERS, table_rows))
    print(f"Power at 1.2 V and tt, greater mode, 16 mismatch samples, drawn cells: {min(power):.2f} to "
          f"{max(power):.2f} mW against at most 12 mW. The input device currents are the least and greatest of "
          f"16 mismatch samples at each corner.\n")
    print(".. _model-figures:\n")
    print(table(["Model figure"] + CORNERS, model_rows))


if __name__ == "__main__":
    main()
