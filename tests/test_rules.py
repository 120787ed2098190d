import random
import re
import subprocess
import sys

import pytest

from conftest import CASES, TESTS

RULES = TESTS.parent / "layout" / "rules.py"
LAYERS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


def run_rules(*arguments):
    return subprocess.run(
        [sys.executable, str(RULES), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(*arguments):
    result = run_rules(*arguments)
    assert result.returncode == 0, result.stderr

    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def rejected(message, *arguments):
    result = run_rules(*arguments)

    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([sys.executable, str(CASES / "rule_layouts.py"), str(folder)], check=True)
    return folder


# LU.B
@pytest.mark.parametrize(
    "name, worst",
    [
        ("lub_19", 19.0),
        ("lub_21", 21.0),
        ("lub_5_18", 18.0),
        ("lub_18_5", 18.0),
        ("lub_diagonal", 20.0),  # Euclidean, where a square halo gives 16 and Manhattan 28
        ("lub_nwell", 19.0),
        ("lub_uncontacted", 30.0),
    ],
)
def test_lub_worst_distance(layouts, name, worst):
    assert figures(layouts / f"{name}.gds")["lub_worst_um"] == pytest.approx(worst, abs=0.01)


def test_lub_needs_n_plus(layouts):
    rejected(r"no N\+ Activ", layouts / "lub_no_n_plus.gds")


def test_lub_needs_a_tie(layouts):
    rejected("no contacted substrate tie", layouts / "lub_no_tie.gds")


# WIDE-LINE SPACING
@pytest.mark.parametrize(
    "name, layer",
    [
        ("metal2_023", "metal2"),
        ("metal2_run_1u5", "metal2"),
        ("metal2_wide_05", "metal2"),
        ("metal5_023", "metal5"),
        ("metal1_021", "metal1"),
        ("topmetal2_4", "topmetal2"),
    ],
)
def test_one_violation(layouts, name, layer):
    values = figures(layouts / f"{name}.gds")

    assert values["wide_space_violations"] == 1
    assert {name: values[f"wide_space_{name}"] for name in LAYERS} == {
        name: int(name == layer) for name in LAYERS
    }


@pytest.mark.parametrize(
    "name",
    [
        "metal2_025",
        "metal2_narrow",
        "metal2_short_run",
        "metal2_wide_05_short_run",
        "metal1_023",
        "metal1_narrow",
        "topmetal2_4_short_run",
    ],
)
def test_no_violation(layouts, name):
    values = figures(layouts / f"{name}.gds")

    assert values["wide_space_violations"] == 0
    assert all(values[f"wide_space_{name}"] == 0 for name in LAYERS)


def test_violations_add_up_over_layers(layouts):
    values = figures(layouts / "mixed.gds")

    assert values["wide_space_violations"] == 3
    assert [values[f"wide_space_{name}"] for name in LAYERS] == [1, 1, 0, 0, 0, 1]


def test_every_line_is_a_figure(layouts):
    result = run_rules(layouts / "metal2_023.gds")

    assert result.stdout.splitlines() == [
        "lub_worst_um = 8.0",
        "wide_space_violations = 1",
        *[f"wide_space_{name} = {int(name == 'metal2')}" for name in LAYERS],
    ]


# FILES AND CELLS
def test_missing_gds_fails(tmp_path):
    rejected("no such file", tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))

    rejected("not a readable layout", path)


def test_truncated_gds_fails(layouts, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((layouts / "lub_19.gds").read_bytes()[:300])

    rejected("not a readable layout", path)


def test_two_top_cells_need_a_name(layouts):
    rejected("name the top cell", layouts / "two_tops.gds")

    assert figures(layouts / "two_tops.gds", "first")["lub_worst_um"] == pytest.approx(8.0, abs=0.01)


def test_unknown_cell_fails(layouts):
    rejected("no cell named", layouts / "lub_19.gds", "absent")
