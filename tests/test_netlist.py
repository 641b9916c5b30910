from pathlib import Path

import pytest

from capsiro import netlist

CASES = Path(__file__).parent / "cases"


def test_values_with_suffixes_and_units():
    assert netlist.value("10fF") == pytest.approx(10e-15)
    assert netlist.value("1.5meg") == pytest.approx(1.5e6)
    assert netlist.value("2e-3") == pytest.approx(2e-3)
    with pytest.raises(netlist.NetlistError):
        netlist.value("sky130_fd_pr__nfet_01v8")


def test_extracted_core_groups_fingers_and_drops_the_dummy():
    cells = netlist.subcircuits(CASES / "extracted_core.spice")
    groups = netlist.mixer_groups(cells)
    assert sum(device.width for device in groups["q1"]) == pytest.approx(12)
    assert [device.name for device in groups["q4"]] == ["x4"]
    assert all(not device.is_dummy for members in groups.values() for device in members if device.is_mos)
    assert [device.name for device in groups["degp"]] == ["r0"]
    assert groups["q1"][0].path("xdut.xmix") == "xdut.xmix.x0.msky130_fd_pr__nfet_01v8_lvt"


def test_wiring_capacitance_on_the_source_nodes():
    cells = netlist.subcircuits(CASES / "extracted_core.spice")
    assert netlist.capacitance_on(cells, "mixer_core", "sp") == pytest.approx(5.0e-15)
    assert netlist.capacitance_on(cells, "mixer_core", "sn") == pytest.approx(5.1e-15)


def test_missing_group_fails():
    cells = {"mixer_core": [netlist.Element("x0", "sky130_fd_pr__nfet_01v8", ["sp", "rfp", "degp", "vss"])]}
    with pytest.raises(netlist.NetlistError):
        netlist.mixer_groups(cells)


def test_included_core_is_read(tmp_path):
    top = tmp_path / "netlist.spice"
    top.write_text(f'.include "{CASES / "extracted_core.spice"}"\n.subckt mixer_load ifp ifn vdd\n.ends\n')
    cells = netlist.subcircuits(top)
    assert "mixer_core" in cells and "mixer_load" in cells
    copy = netlist.unique_subcircuits(top, tmp_path / "copy.spice")
    assert ".subckt mixer_core" in copy.read_text()


def test_missing_include_fails(tmp_path):
    top = tmp_path / "netlist.spice"
    top.write_text(".include nowhere.spice\n")
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(top)
