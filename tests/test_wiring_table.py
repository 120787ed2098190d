import sys

import pytest

from conftest import CASES, TESTS

sys.path.insert(0, str(TESTS.parent / "doc"))
import wiring_table  # noqa: E402


def netlist(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text("\n".join([".subckt lna_core a b", *lines, ".ends lna_core"]) + "\n")
    return path


def test_couplings_add_up_on_both_nets(tmp_path):
    path = netlist(tmp_path, ["Cw0 casc vss 2e-14", "Cw1 vss casc 1e-14", "Cw2 casc drain 4e-14", "Cw3 drain vss 5e-15",
                              "X0 casc g src vss sg13_lv_nmos w=1u l=0.13u"])
    coupling = wiring_table.per_node(wiring_table.capacitors(path))

    assert coupling["casc"]["vss"] == pytest.approx(30.0)
    assert coupling["casc"]["drain"] == pytest.approx(40.0)
    assert coupling["drain"]["casc"] == pytest.approx(40.0)
    assert sum(coupling["drain"].values()) == pytest.approx(45.0)


def test_largest_coupling_is_picked_in_either_order(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring_table, "NODES", [("casc", "shared node", 30)])
    for first, second in [(3e-15, 7e-15), (7e-15, 3e-15)]:
        path = netlist(tmp_path, [f"Cw0 casc src_lb {first}", f"Cw1 src_hb casc {second}"])
        row, = wiring_table.rows(wiring_table.per_node(wiring_table.capacitors(path)))
        larger = "src_hb" if second > first else "src_lb"
        assert row[3] == "10.0"
        assert row[5] == f"7.0 to ``{larger}``"


def test_the_drawn_core_case_has_its_wiring(cases):
    found = wiring_table.capacitors(cases / "merge_extracted.spice")

    assert found and all(farad > 0 for _, _, farad in found)


@pytest.mark.parametrize("lines, message", [
    (["Cw0 casc vss"], "two nets and a value"),
    (["Cw0 casc vss 1e-14f"], "not a number"),
    (["X0 casc g src vss sg13_lv_nmos w=1u l=0.13u"], "no wiring capacitors"),
])
def test_garbled_netlist_fails(tmp_path, lines, message):
    with pytest.raises(wiring_table.WiringError, match=message):
        wiring_table.capacitors(netlist(tmp_path, lines))


def test_missing_netlist_and_missing_node_fail(tmp_path):
    with pytest.raises(wiring_table.WiringError, match="no such file"):
        wiring_table.capacitors(tmp_path / "none.spice")
    coupling = wiring_table.per_node(wiring_table.capacitors(netlist(tmp_path, ["Cw0 casc vss 1e-14"])))
    with pytest.raises(wiring_table.WiringError, match="no wiring on rfin"):
        wiring_table.rows(coupling)
