import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from coil_table import NetlistError, coils, table  # noqa: E402

TOP = """\
* two coils around a core
.include core.sp
.include coil.sp

.subckt tyrian_twopath in out vdd vss
Xcore in gate out
+ vdd vss lna_core
Xlg in gate coil l=2n f_q=5g  ; gate coil
Xl_load out vdd coil l=500p
.ends tyrian_twopath
"""

CORE = """\
.subckt lna_core rfin gate_lb load vdd vss
R1 rfin gate_lb 1k
.ends lna_core
"""

COIL = """\
.subckt coil a b l=1n f_q=2g
.param r_series={2*3.14159265*f_q*l/8}
L1 a mid {l}
R1 mid b {r_series}
.ends coil
"""


def write(folder, top=TOP, core=CORE, coil=COIL):
    (folder / "core.sp").write_text(core)
    (folder / "coil.sp").write_text(coil)
    (folder / "top.sp").write_text(top)
    return folder / "top.sp"


def test_known_coils(tmp_path):
    rows = coils(write(tmp_path))

    assert [(name, ports) for name, _, _, _, _, ports in rows] == [
        ("Lg", ["rfin", "gate_lb"]),
        ("L_load", ["load", "vdd"]),
    ]
    (_, l_gate, r_gate, q_gate, f_gate, _), (_, l_load, r_load, q_load, f_load, _) = rows
    assert l_gate == pytest.approx(2e-9) and f_gate == pytest.approx(5e9)
    assert r_gate == pytest.approx(2 * 3.14159265 * 5e9 * 2e-9 / 8)
    assert q_gate == pytest.approx(8, rel=1e-6)
    # f_q left to the model's default
    assert l_load == pytest.approx(0.5e-9) and f_load == pytest.approx(2e9)
    assert q_load == pytest.approx(8, rel=1e-6)
    assert r_load == pytest.approx(2 * 3.14159265 * 2e9 * 0.5e-9 / 8)


def test_known_table(tmp_path):
    text = table("top.sp", coils(write(tmp_path)))

    assert text.splitlines()[3:] == [
        "| Lg | 2 | 7.85 | 8 | 5 | `rfin`, `gate_lb` |",
        "| L_load | 0.5 | 0.79 | 8 | 2 | `load`, `vdd` |",
    ]


def test_readme_holds_the_table_of_the_netlist():
    text = table("circuit/tyrian_twopath.sp", coils(ROOT / "circuit" / "tyrian_twopath.sp"))
    rows = text.splitlines()[3:]

    assert len(rows) == 6
    assert all(row.split(" | ")[3] == "10" for row in rows)
    assert text in (ROOT / "README.md").read_text(), "README.md lacks the output of doc/coil_table.py, print it again"


@pytest.mark.parametrize(
    "old, new",
    [
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in gate l=2n f_q=5g"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in coil l=2n f_q=5g"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in gate coil l=2x f_q=5g"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in gate coil l= f_q=5g"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in gate coil l=2n q=5"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in gate coil l=-2n f_q=5g"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in other coil l=2n f_q=5g"),
        ("Xlg in gate coil l=2n f_q=5g", "Llg in gate 2n"),
        ("Xlg in gate coil l=2n f_q=5g", "Xlg in gate coli l=2n f_q=5g"),
        ("+ vdd vss lna_core", "+ vdd lna_core"),
        ("Xcore in gate out\n+ vdd vss lna_core", ""),
        (".include core.sp", ""),
        (".include coil.sp", ".include coils.sp"),
        ("Xlg in gate coil l=2n f_q=5g  ; gate coil\nXl_load out vdd coil l=500p", ""),
        (".ends tyrian_twopath", ""),
    ],
)
def test_garbled_netlist_fails(tmp_path, old, new):
    assert old in TOP
    with pytest.raises(NetlistError):
        coils(write(tmp_path, top=TOP.replace(old, new)))


@pytest.mark.parametrize(
    "old, new",
    [
        ("{2*3.14159265*f_q*l/8}", "{2*pi*f_q*l/8}"),
        ("{2*3.14159265*f_q*l/8}", "{2*3.14159265*f_q*l/0}"),
        ("R1 mid b {r_series}\n", ""),
        (".subckt coil a b l=1n f_q=2g", ".subckt coil a l=1n f_q=2g"),
    ],
)
def test_garbled_coil_model_fails(tmp_path, old, new):
    assert old in COIL
    with pytest.raises(NetlistError):
        coils(write(tmp_path, coil=COIL.replace(old, new)))


def test_command_fails_on_a_garbled_line(tmp_path):
    top = write(tmp_path, top=TOP.replace("l=500p", "l=500q"))
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "coil_table.py"), str(top)],
                            capture_output=True, text=True)

    assert result.returncode != 0
    assert result.stdout == ""
    assert "500q" in result.stderr
