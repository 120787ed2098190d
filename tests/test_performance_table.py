import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "performance_table.py"
sys.path.insert(0, str(ROOT / "doc"))
from performance_table import POWER, ROWS, only_at, specs  # noqa: E402

SURVIVAL = ["survival_byp", "survival_lb", "survival_hb"]


def inside(spec):
    """A value that meets the row."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return (low + high) / 2
    return low + 1 if low is not None else high - 1


def typical_run(folder, changed=None, dropped=()):
    rows = specs()
    lines = ["row,where,value,unit,netlist"]
    for _, name, _, _, _ in ROWS + [POWER]:
        if name in SURVIVAL or name in dropped:
            continue
        value = (changed or {}).get(name, inside(rows[name]))
        lines.append(f"{name},tt,{value},,configured")
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "a run at tt", "--typical"],
                          capture_output=True, text=True)


def table_rows(text):
    return {line.split(" | ")[0][2:]: line.split(" | ") for line in text.splitlines() if line.startswith("| ")}


def test_survival_is_held_at_ff_cold():
    held = only_at(specs())
    printed = [name for _, name, _, _, _ in ROWS + [POWER] if name in held]

    assert printed == SURVIVAL
    assert all(held[name][0] == ["ff_cold"] and held[name][1] for name in printed)


def test_rows_at_tt_and_survival_not_run(tmp_path):
    result = typical_run(tmp_path)
    rows = table_rows(result.stdout)

    assert result.returncode == 0, result.stderr
    assert len(rows) == len(ROWS) + 2
    assert rows["S21 at 2.4 GHz, low band (dB)"][2:4] == ["11.00", "met"]
    survival = [row for label, row in rows.items() if label.startswith("Survival")]
    assert len(survival) == 3
    assert all(row[2:4] == ["not run", "not run"] for row in survival)
    assert "These rows are held at ff_cold alone, since the highest supply" in result.stdout


def test_a_missed_row_says_so(tmp_path):
    result = typical_run(tmp_path, changed={"nf_lb": 3.6})

    assert table_rows(result.stdout)["NF at 2.4 GHz, low band (dB)"][2:4] == ["3.60", "missed"]
    assert result.returncode != 0
    assert "nf_lb" in result.stderr


@pytest.mark.parametrize("row", ["s21_lb", "mode_settle", "power"])
def test_a_row_without_value_fails(tmp_path, row):
    result = typical_run(tmp_path, dropped=[row])

    assert result.returncode != 0
    assert row in result.stderr
    assert "no value | failed" in result.stdout


def test_an_empty_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "a run at tt", "--typical"],
                            capture_output=True, text=True)

    assert result.returncode != 0
    assert "values.csv" in result.stderr


def test_a_missed_row_listed_as_open_prints_and_passes(tmp_path):
    result = typical_run(tmp_path, {"ripple_hb": 5.5})

    assert result.returncode == 0, result.stderr
    assert table_rows(result.stdout)["S21 ripple, 3 to 5 GHz, high band (dB)"][3] == "missed, listed in signoff/pending"


def test_pending_rows_read_only_this_configuration(tmp_path):
    from performance_table import pending_rows

    listed = tmp_path / "pending"
    listed.write_text("# open items\ntyrian_twopath:spec:ripple_hb  5.68 dB\nlna_core:spec:s21_lb_core  x\n")
    assert pending_rows(listed) == {"ripple_hb"}
