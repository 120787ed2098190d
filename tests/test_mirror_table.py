import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
from mirror_table import TableError, main, mirror_table  # noqa: E402

CONFIG = """
[[spec]]
name = "mirror_lb"
min = 4.4
max = 6.6

[[spec]]
name = "mirror_hb"
min = 4.4
max = 6.6
"""


def write(folder, lines, config=CONFIG):
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    (folder / "limits.toml").write_text(config)
    return folder / "limits.toml"


def records(row, corner, values, netlist="configured"):
    return [f"{row},{corner} sample {number},{value},mA,{netlist}" for number, value in enumerate(values, start=1)]


def body(text):
    return {" ".join(line.split()[0:3:2]): line.split() for line in text.splitlines() if line.startswith(("Low", "High"))}


def test_known_statistics(tmp_path):
    config = write(tmp_path, records("mirror_lb", "ss_cold", [5.0, 5.2, 5.4]) + records("mirror_hb", "ss_cold", [5.5, 5.5, 5.8]))
    text, outside = mirror_table(tmp_path, 3, config)
    rows = body(text)
    assert rows["Low ss_cold"][3:10] == ["3", "5.000", "5.400", "5.200", "0.200", "4.00", "7.00"]
    assert rows["High ss_cold"][6:8] == ["5.600", "0.173"]
    assert outside == 0
    assert text.startswith("Input device current on the drawn cells")


@pytest.mark.parametrize("values", [[4.6, 6.2], [6.2, 4.6]])
def test_order_does_not_matter(tmp_path, values):
    config = write(tmp_path, records("mirror_lb", "ff_cold", values) + records("mirror_hb", "ff_cold", values))
    low = body(mirror_table(tmp_path, 2, config)[0])["Low ff_cold"]
    assert low[4:6] == ["4.600", "6.200"]


@pytest.mark.parametrize("values", [[4.3, 5.0], [5.0, 6.7]])
def test_sample_outside_limits_is_counted(tmp_path, values):
    config = write(tmp_path, records("mirror_lb", "tt", values) + records("mirror_hb", "tt", [5, 6]))
    assert mirror_table(tmp_path, 2, config)[1] == 1


@pytest.mark.parametrize("lines", [
    [],
    records("mirror_lb", "tt", [5, 6]),
    records("mirror_lb", "tt", [5, "x"]) + records("mirror_hb", "tt", [5, 6]),
    records("mirror_lb", "tt", [5, "nan"]) + records("mirror_hb", "tt", [5, 6]),
    records("mirror_lb", "tt", [5]) + records("mirror_hb", "tt", [5]),
    records("mirror_lb", "tt", [5, 6, 7]) + records("mirror_hb", "tt", [5, 6, 7]),
    records("mirror_lb", "tt", [5, 5]) + records("mirror_hb", "tt", [5, 6]),
    records("mirror_lb", "tt", [5, 6]) + records("mirror_hb", "ss_cold", [5, 6]),
    records("mirror_lb", "tt", [5, 6]) + records("mirror_hb", "tt", [5, 6], netlist="schematic"),
    ["mirror_lb,tt,5,mA,configured"] + records("mirror_hb", "tt", [5, 6]),
    records("mirror_lb", "tt", [5, 6]) + records("mirror_lb", "tt", [5]) + records("mirror_hb", "tt", [5, 6]),
])
def test_bad_values_fail(tmp_path, lines):
    config = write(tmp_path, lines)
    with pytest.raises(TableError):
        mirror_table(tmp_path, 2, config)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        mirror_table(tmp_path / "none", 2, write(tmp_path, []))


def test_row_without_limit_fails(tmp_path):
    config = write(tmp_path, records("mirror_lb", "tt", [5, 6]) + records("mirror_hb", "tt", [5, 6]),
                   config=CONFIG.replace("max = 6.6\n", "", 1))
    with pytest.raises(TableError):
        mirror_table(tmp_path, 2, config)


@pytest.mark.parametrize("argv", [["mirror_table.py"], ["mirror_table.py", "spec"], ["mirror_table.py", "spec", "many"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit):
        main(argv)
