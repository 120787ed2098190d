import re
from pathlib import Path

import pytest

from bench.contributors import Device, grouped, read_core, role
from measure import MeasureError

CIRCUIT = Path(__file__).resolve().parents[1] / "circuit"

SHARES = {
    "n.xdut.xcore.x0.nsg13_lv_nmos": 0.10,
    "n.xdut.xcore.x1.nsg13_lv_nmos": 0.12,
    "n.xdut.xcore.x2.nsg13_lv_nmos": 0.01,
    "n.xdut.xcore.x3.nsg13_lv_nmos": 0.05,
    "n.xdut.xcore.x4.nsg13_lv_nmos": 0.07,
    "n.xdut.xcore.x5.nr1": 0.04,
    "n.xdut.xcore.x6.nr1": 0.03,
    "n.xdut.xcore.x7.nsg13_lv_nmos": 0.02,
    "r.xdut.xcore.x8.r1": 0.001,
    "n.xdut.xcore.x9.nsg13_lv_pmos": 0.002,
    "n.xdut.xcore.x10.nsg13_lv_nmos": 0.003,
    "r.xdut.xcore.rfloat0": 1e-9,
    "r.xdut.xlg_lb.r1": 0.2,
    "r.xdut.xlg_hb.r1": 0.004,
    "r.xdut.xl_load.r1": 0.016,
}


@pytest.fixture
def core(cases):
    text = (cases / "core_extracted.spice").read_text()
    return lambda extra="": read_core(text.replace(".ends lna_core", f"{extra}\n.ends lna_core"))


def test_low_band_groups(core):
    groups = grouped(SHARES, core(), "lb")

    assert groups == pytest.approx({
        "Input device": 0.22,
        "Idle path": 0.014,
        "Cascode": 0.05,
        "Band switch": 0.07,
        "De-Q rppd": 0.04,
        "rhigh gate feed": 0.03,
        "Buffer follower": 0.02,
        "Gate-source MIM": 0.001,
        "Bias": 0.002,
        "Gate clamp": 0.003,
        "Floating-net ties": 1e-9,
        "Gate coil Lg": 0.2,
        "Ls and L_load": 0.016,
    })


def test_high_band_moves_the_low_band_path_to_idle(core):
    groups = grouped(SHARES, core(), "hb")

    assert groups["Input device"] == pytest.approx(0.01)
    assert groups["Gate coil Lg"] == pytest.approx(0.004)
    assert groups["Idle path"] == pytest.approx(0.10 + 0.12 + 0.07 + 0.03 + 0.001 + 0.003 + 0.2)
    assert "Band switch" not in groups

    split = grouped(SHARES, core(), "hb", split_idle=True)
    assert split["Idle path, Gate coil Lg"] == pytest.approx(0.2)
    assert split["Idle path, Input device"] == pytest.approx(0.22)
    assert "Idle path" not in split


@pytest.mark.parametrize("line", [
    "X20 casc xbuf_bg vss vss sg13_lv_nmos w=1u l=0.13u",
    "X21 drain load vss rhigh l=1u w=0.5u",
    "X22 xlb_g casc cap_cmim l=10u w=10u",
    "X23 rfin vss sg13_lv_pmos w=1u l=0.13u",
    "X24 rfin vss sg13_hv_nmos_typo w=1u l=0.45u",
    "L1 casc vss 1n",
])
def test_device_in_no_group_fails(core, line):
    with pytest.raises(MeasureError):
        grouped(SHARES, core(line), "lb")


@pytest.mark.parametrize("name", ["n.xdut.xcore.x99.nsg13_lv_nmos", "r.xdut.xl_stray.r1", "r.rs1"])
def test_noise_source_without_device_fails(core, name):
    with pytest.raises(MeasureError):
        grouped(SHARES | {name: 0.01}, core(), "lb")


def test_unknown_band_fails(core):
    with pytest.raises(MeasureError):
        grouped(SHARES, core(), "mid")


def schematic():
    """circuit/lna_core.sp with its includes in place."""
    def inline(path):
        return re.sub(r"(?m)^\.include\s+(\S+)$", lambda match: inline(path.parent / match.group(1)), path.read_text())
    return inline(CIRCUIT / "lna_core.sp")


def test_schematic_reads_as_the_extracted_core():
    devices = read_core(schematic())

    assert devices["xlb.xmin0"] == Device("sg13_lv_nmos", ("casc", "xlb_g", "src_lb", "vss"))
    assert devices["xbias.xmpd"] == Device("sg13_lv_pmos", ("xbias_pgate", "xbias_pgate", "xbias_pm", "vdd"))
    assert devices["xbuf.xrdamp"] == Device("rppd", ("buf_in", "xbuf_in_d", "vss"))

    roles = [role(device) for device in devices.values()]
    assert roles.count(("Input device", "lb")) == 10
    assert roles.count(("Input device", "hb")) == 10
    assert roles.count(("Cascode", None)) == 1
