import importlib.util
import re
import subprocess
import sys

import pytest

from conftest import CASES, TESTS

SCRIPT = TESTS.parent / "layout" / "merge_fingers.py"
SCHEMATIC = CASES / "merge_schematic.sp"

specification = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(specification)
specification.loader.exec_module(merge_fingers)

# Each drawn cell of the two rows in merge_schematic.sp, with the sums worked out by hand
CELLS = {
    "Xa_xm0": ("out xa_gi mid vss", {"w": 4e-6, "ng": 2, "ad": 1.36e-12, "as": 0.76e-12, "pd": 9.36e-6, "ps": 4.76e-6}),
    "Xa_xm1": ("out xa_gi mid vss", {"w": 4e-6, "ng": 2, "ad": 1.36e-12, "as": 0.76e-12, "pd": 9.36e-6, "ps": 4.76e-6}),
    "Xb_xm0": ("mid xb_gi vss vss", {"w": 3e-6, "ng": 3, "ad": 0.41e-12, "as": 0.35e-12, "pd": 4.94e-6, "ps": 4.5e-6}),
    "Xb_xm1": ("mid xb_gi vss vss", {"w": 3e-6, "ng": 3, "ad": 0.41e-12, "as": 0.35e-12, "pd": 4.94e-6, "ps": 4.5e-6}),
}


def run_merge(extracted, output):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(extracted), str(SCHEMATIC), str(output)],
        capture_output=True,
        text=True,
        timeout=60,
    )


def merged_lines(name, folder):
    output = folder / "merged.spice"
    result = run_merge(CASES / name, output)
    assert result.returncode == 0, result.stderr
    return output.read_text().splitlines()


def devices(lines):
    found = {}
    for line in lines:
        if "rfmode=1" in line:
            tokens = line.split()
            parameters = dict(token.split("=") for token in tokens[6:])
            found[tokens[0]] = (" ".join(tokens[1:5]), parameters)
    return found


def total_capacitance(lines):
    return sum(merge_fingers.parse_number(line.split()[3]) for line in lines if line.startswith("C"))


# NUMBERS AND EXPRESSIONS
@pytest.mark.parametrize(
    "text, value",
    [
        ("0.13u", 0.13e-6),
        ("1.52p", 1.52e-12),
        ("1e15", 1e15),
        ("2.4g", 2.4e9),
        ("3meg", 3e6),
        ("2m", 2e-3),
        ("{w_in/10}", 32e-6),
        ("{ng_in/10}", 4.0),
        ("{2*1.5u + w_in}", 323e-6),
        ("{-(w_in - 20u)}", -300e-6),
    ],
)
def test_values_and_expressions(text, value):
    assert merge_fingers.evaluate(text, {"w_in": 320e-6, "ng_in": 40}) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["{w_out/10}", "{sqrt(w_in)}", "{w_in/}", "{w_in/0}"])
def test_bad_expressions_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.evaluate(text, {"w_in": 320e-6})


def test_schematic_cells_are_flattened():
    cells = merge_fingers.rf_cells(merge_fingers.read_subcircuits(SCHEMATIC), "merge_top")

    assert [cell["name"] for cell in cells] == ["xa_xm0", "xa_xm1", "xb_xm0", "xb_xm1"]
    assert [cell["nodes"] for cell in cells[1:3]] == [["out", "xa_gi", "mid", "vss"], ["mid", "xb_gi", "vss", "vss"]]
    assert [cell["ng"] for cell in cells] == [2, 2, 3, 3]
    assert [cell["w"] for cell in cells] == pytest.approx([4e-6, 4e-6, 3e-6, 3e-6], rel=1e-12, abs=0)


# MERGE
def test_cells_match_the_schematic(tmp_path):
    merged = devices(merged_lines("merge_extracted.spice", tmp_path))

    assert sorted(merged) == sorted(CELLS)
    for name, (nodes, expected) in CELLS.items():
        assert merged[name][0] == nodes
        parameters = merged[name][1]
        assert parameters["ng"] == str(expected["ng"])
        assert parameters["l"] == "0.13u"
        assert parameters["pre_layout"] == "0"
        for key in ("w", "ad", "as", "pd", "ps"):
            assert merge_fingers.parse_number(parameters[key]) == pytest.approx(expected[key], rel=1e-9, abs=0), (name, key)

    # Schematic totals: 8 um for row a, 6 um for row b
    widths = {}
    for nodes, parameters in merged.values():
        widths[nodes] = widths.get(nodes, 0) + merge_fingers.parse_number(parameters["w"])
    assert widths == pytest.approx({"out xa_gi mid vss": 8e-6, "mid xb_gi vss vss": 6e-6}, rel=1e-9, abs=0)


def test_flipped_fingers_give_the_same_cells(tmp_path):
    straight = merged_lines("merge_extracted.spice", tmp_path)
    flipped = merged_lines("merge_extracted_flipped.spice", tmp_path)

    assert [line for line in flipped if "rfmode=1" in line] == [line for line in straight if "rfmode=1" in line]


def test_other_lines_pass_unchanged(tmp_path):
    source = (CASES / "merge_extracted.spice").read_text().splitlines()
    lines = merged_lines("merge_extracted.spice", tmp_path)

    assert [line for line in lines if "rfmode=1" not in line] == [line for line in source if "rfmode=1" not in line]
    assert "X4 out in vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0" in lines
    assert "X13 mid vss cap_cmim l=10u w=10u" in lines
    assert total_capacitance(lines) == pytest.approx(total_capacitance(source), rel=1e-12, abs=0)
    assert total_capacitance(lines) == pytest.approx(4.1e-15, rel=1e-12, abs=0)


def test_cells_replace_their_first_finger(tmp_path):
    lines = merged_lines("merge_extracted.spice", tmp_path)
    names = [line.split()[0] for line in lines if line.startswith("X")]

    assert names == ["Xa_xm0", "Xa_xm1", "X2", "X4", "Xb_xm0", "Xb_xm1", "X12", "X13"]


# BAD INPUT
@pytest.mark.parametrize(
    "name, message",
    [
        ("merge_missing.spice", "cannot read the extracted netlist"),
        ("merge_empty.spice", "empty"),
        ("merge_garbled_value.spice", r":10: garbled value '0\.12q'"),
        ("merge_garbled_capacitor.spice", ":18: garbled device line"),
        ("merge_odd_fingers.spice", "3 fingers .* not a whole number of drawn cells of 2"),
        ("merge_wide_fingers.spice", r"total width 10u .* differs from the schematic's 8u"),
    ],
)
def test_bad_netlists_fail(tmp_path, name, message):
    output = tmp_path / "merged.spice"
    result = run_merge(CASES / name, output)

    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not output.exists()
