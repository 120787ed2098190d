import os
import random
import re
import subprocess
import sys

import pytest

from conftest import CASES, TESTS

DENSITY = TESTS.parent / "layout" / "density.py"
sys.path.insert(0, str(DENSITY.parent))
import density  # noqa: E402


def run_density(*arguments):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    return subprocess.run(
        [sys.executable, str(DENSITY), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=120,
        env=environment,
    )


def checked(*arguments):
    """Rows of the printed table by path, and the figures."""
    result = run_density(*arguments)
    assert result.returncode == 0, result.stderr

    rows, figures = {}, {}
    for line in result.stdout.splitlines():
        if line.startswith("| ") and not line.startswith("| Path"):
            name, net, current, metal, cuts, allowed, utilisation, verdict = line.strip("| ").split(" | ")
            rows[name] = {"net": net, "current": float(current), "metal": metal, "cuts": cuts.strip(),
                          "allowed": float(allowed), "utilisation": float(utilisation), "verdict": verdict}
        elif " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return rows, figures


def rejected(message, *arguments):
    result = run_density(*arguments)

    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr), result.stderr


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("density_cases")
    subprocess.run([sys.executable, str(CASES / "density_layouts.py"), str(folder)], check=True)
    return folder


def case(layouts, gds, table, operating_point):
    return [layouts / f"{gds}.gds", "--paths", layouts / f"{table}.toml", "--op", layouts / f"{operating_point}.op"]


def line_check(layouts, layout):
    rows, _ = checked(*case(layouts, layout, "line", "main"))
    return rows["line"]


# KNOWN ANSWERS
def test_metal2_line_of_1um(layouts):
    row = line_check(layouts, "line_metal2")

    assert row["metal"] == "Metal2 1.000 um, 2.000 mA"
    assert row["cuts"] == "no cut"
    assert row["allowed"] == 2.0
    assert row["utilisation"] == 0.2


def test_metal1_line_of_half_um(layouts):
    row = line_check(layouts, "line_metal1")

    assert row["metal"] == "Metal1 0.500 um, 0.500 mA"
    assert row["allowed"] == 0.5
    assert row["utilisation"] == 0.8


def test_via1_array_of_nine_cuts(layouts):
    row = line_check(layouts, "via1_array")

    assert row["cuts"] == "9 Via1, 3.600 mA"
    assert row["metal"] == "Metal1 4.000 um, 4.000 mA"
    assert row["allowed"] == 3.6


def test_topvia1_pair(layouts):
    row = line_check(layouts, "topvia1_pair")

    assert row["cuts"] == "2 TopVia1, 2.800 mA"
    assert row["metal"] == "Metal5 3.360 um, 6.720 mA"  # around both 0.42 um cuts, below the 4 um line
    assert row["allowed"] == 2.8


def test_narrow_segment_in_a_wide_line(layouts):
    row = line_check(layouts, "neck")

    assert row["metal"] == "Metal3 0.600 um, 1.200 mA"
    assert row["allowed"] == 1.2


def test_device_contacts_leave_out_the_tap(layouts):
    rows, _ = checked(*case(layouts, "devices", "devices", "main"))

    assert rows["into_m1"]["cuts"] == "2 Cont, 0.600 mA"
    assert rows["into_m1"]["metal"] == "Metal1 1.000 um, 1.000 mA"
    assert rows["into_m1"]["allowed"] == 0.6


def test_unlabelled_net_between_devices(layouts):
    rows, _ = checked(*case(layouts, "devices", "devices", "main"))

    assert rows["between"]["net"] == "inner"
    assert rows["between"]["metal"] == "Metal1 0.500 um, 0.500 mA"
    assert rows["between"]["cuts"] == "2 Cont, 0.600 mA"


def test_resistor_bodies_across_their_current(layouts):
    rows, figures = checked(*case(layouts, "resistors", "resistors", "main"))

    assert rows["r1_body"]["metal"] == "rppd 2.000 um, 2.400 mA"
    assert rows["r2_body"]["metal"] == "rhigh 3.000 um, 1.800 mA"
    assert rows["head"]["cuts"] == "3 Cont, 0.900 mA"
    assert figures["r2_body_utilisation"] == pytest.approx(0.4 / 1.8, abs=0.001)


# COPY LEGS
@pytest.mark.parametrize(
    "layout, cuts, allowed, verdict",
    [
        ("leg_one_cut", "1 Via2, 0.400 mA", 0.4, "over"),
        ("leg_two_cuts", "2 Via2, 0.800 mA", 0.8, "ok"),
    ],
)
def test_copy_leg_through_one_cut_is_over(layouts, layout, cuts, allowed, verdict):
    rows, figures = checked(*case(layouts, layout, "leg", "leg"))

    assert rows["leg"]["current"] == 0.57
    assert rows["leg"]["cuts"] == cuts
    assert rows["leg"]["allowed"] == allowed
    assert rows["leg"]["verdict"] == verdict
    assert figures["paths_over"] == (1 if verdict == "over" else 0)


CORE = """.subckt lna_core vb_lb vb_hb vdd vss
X1 xbias_dl vb_lb vss vss sg13_lv_nmos w=8u l=0.13u
X2 vss vb_lb xbias_dl vss sg13_lv_nmos w=8u l=0.13u
X3 xbias_dl vdd vb_lb vss sg13_lv_nmos w=7.2u l=0.13u
X4 xbias_dh vb_hb vss vss sg13_lv_nmos w=9u l=0.13u
X5 vss vb_lb vss vss sg13_lv_nmos w=2u l=0.13u
.ends lna_core
"""


def test_leg_sources_take_every_diode_finger(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE)

    lines = density.with_leg_sources(netlist, "lna_core", tmp_path / "legs.spice").read_text().splitlines()

    assert lines[1] == "X1 xbias_dl vb_lb vleg_lb_vss vss sg13_lv_nmos w=8u l=0.13u"
    assert lines[2] == "X2 vleg_lb_vss vb_lb xbias_dl vss sg13_lv_nmos w=8u l=0.13u"
    assert lines[4] == "X4 xbias_dh vb_hb vleg_hb_vss vss sg13_lv_nmos w=9u l=0.13u"
    assert [lines[3], lines[5]] == [CORE.splitlines()[3], CORE.splitlines()[5]]  # cascode and a device on vss alone
    assert lines[6:8] == ["vleg_lb vleg_lb_vss vss 0", "vleg_hb vleg_hb_vss vss 0"]
    assert lines[8] == ".ends lna_core"


def test_leg_without_its_diode_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(CORE.replace("xbias_dh", "xbias_other"))

    with pytest.raises(density.DensityError, match="no NMOS of lna_core runs from xbias_dh to vss"):
        density.with_leg_sources(netlist, "lna_core", tmp_path / "legs.spice")


def test_samples_use_the_mismatch_sections_and_seeds(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    (tmp_path / "mos.lib").write_text(".LIB mos_ff\n.ENDL mos_ff\n.LIB mos_ff_mismatch\n.ENDL mos_ff_mismatch\n")
    (tmp_path / "dio.lib").write_text(".LIB dio_ff\n.ENDL dio_ff\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* ff_cold\n.lib {tmp_path}/mos.lib mos_ff\n.lib {tmp_path}/dio.lib dio_ff\n"
                      ".option seed=1 method=gear\n.temp -40\n")

    headers = density.sample_headers(header)

    assert list(headers) == list(range(1, 17))
    lines = headers[7].splitlines()
    assert lines[1] == f".lib {tmp_path}/mos.lib mos_ff_mismatch"
    assert lines[2] == f".lib {tmp_path}/dio.lib dio_ff"  # the kit has no mismatch section for it
    assert lines[3] == ".option seed=7 method=gear"


def test_samples_without_mismatch_models_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    (tmp_path / "dio.lib").write_text(".LIB dio_ff\n.ENDL dio_ff\n")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/dio.lib dio_ff\n.option seed=1\n")

    with pytest.raises(density.DensityError, match="no mismatch section"):
        density.sample_headers(header)


# WORST OF TWO
@pytest.mark.parametrize("table", ["two_ab", "two_cd"])
@pytest.mark.parametrize(
    "operating_point, worst, over, first, second",
    [
        ("two_first", 0.6, 0, 0.6, 0.3),  # ab carries 1.2 mA on 2 mA, cd 0.3 mA on 1 mA
        ("two_second", 1.2, 1, 0.15, 1.2),  # ab carries 0.3 mA, cd 1.2 mA, each in the other mode
    ],
)
def test_worst_path_in_either_order(layouts, table, operating_point, worst, over, first, second):
    rows, figures = checked(*case(layouts, "two_lines", table, operating_point))

    assert figures["utilisation_max"] == worst
    assert figures["paths_over"] == over
    assert figures["ab_utilisation"] == first
    assert figures["cd_utilisation"] == second
    assert [rows[name]["verdict"] for name in ("ab", "cd")] == [
        "over" if value > 1 else "ok" for value in (first, second)
    ]


@pytest.mark.parametrize("operating_point", ["main", "main_swapped"])
def test_greater_mode_either_way(layouts, operating_point):
    rows, _ = checked(*case(layouts, "line_metal1", "line", operating_point))

    assert rows["line"]["current"] == 0.4


def test_table_file(layouts, tmp_path):
    table = tmp_path / "density.md"
    result = run_density(*case(layouts, "neck", "line", "main"), "--table", table)

    assert result.returncode == 0, result.stderr
    assert table.read_text().splitlines()[2] == (
        "| line | a | 0.400 | Metal3 0.600 um, 1.200 mA | no cut | 1.200 | 0.334 | ok |"
    )


# BROKEN INPUTS
def test_missing_gds_fails(layouts, tmp_path):
    arguments = case(layouts, "line_metal2", "line", "main")
    arguments[0] = tmp_path / "absent.gds"

    rejected("no such file", *arguments)


def test_garbled_gds_fails(layouts, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(11).randbytes(4096))

    rejected("not a readable layout", path, "--paths", layouts / "line.toml", "--op", layouts / "main.op")


def test_missing_operating_point_fails(layouts, tmp_path):
    arguments = case(layouts, "line_metal2", "line", "main")
    arguments[-1] = tmp_path / "absent.op"

    rejected("no such file", *arguments)


def test_garbled_operating_point_fails(layouts):
    rejected("unparsed line", *case(layouts, "line_metal2", "line", "garbled"))


def test_binary_operating_point_fails(layouts, tmp_path):
    path = tmp_path / "binary.op"
    path.write_bytes(random.Random(5).randbytes(512) + b"\xff\xfe")

    rejected("operating point", layouts / "line_metal2.gds", "--paths", layouts / "line.toml", "--op", path)


def test_operating_point_needs_both_modes(layouts):
    rejected("no main_high", *case(layouts, "line_metal2", "line", "one_mode"))


def test_no_operating_point_outside_signoff(layouts):
    rejected("SIGNOFF_HEADER.* not set", layouts / "line_metal2.gds", "--paths", layouts / "line.toml")


def test_port_on_another_net_fails(layouts):
    rejected("terminal port d touches no shape of its net",
             *case(layouts, "two_lines", "wrong_port", "two_first"))


def test_device_off_the_net_fails(layouts):
    rejected("terminal m1 touches no shape of its net",
             *case(layouts, "devices", "wrong_device", "main"))


def test_terminals_joined_only_through_poly_fail(layouts):
    rejected("not joined in metal", *case(layouts, "poly_bridge", "bridge", "main"))


def test_garbled_path_table_fails(layouts, tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[path]]\nname = \"line\"\nnet = \n")

    rejected("not a readable path table", layouts / "line_metal2.gds", "--paths", path, "--op", layouts / "main.op")
