from pathlib import Path

import pytest

from capsiro import heads, netlist

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
CASES = Path(__file__).parent / "cases"
GENERIC = "sky130_fd_pr__res_generic_po"
# The drawn core's heads are drawn, and an element the layout lacks would fail LVS.
DRAWN = {"mixer_core"}


def generic_resistors(cells):
    for cell, elements in cells.items():
        for element in elements:
            if element.model == GENERIC:
                yield cell, element


def head_faults(cells):
    """Each generic body terminal must meet one mrcp1 head of whole contact rows under 5% of the body."""
    faults = []
    for cell, body in generic_resistors(cells):
        if cell in DRAWN:
            continue
        width = netlist.value(body.parameters["w"])
        length = netlist.value(body.parameters["l"])
        per_row = heads.contacts_per_row(width)
        for node in body.nodes[:2]:
            found = [element for element in cells[cell]
                     if element.model == heads.HEAD_MODEL and node in element.nodes[:2]]
            if len(found) != 1:
                faults.append(f"{cell}.{body.name} has {len(found)} heads on {node}")
                continue
            contacts = int(netlist.value(found[0].parameters.get("m", "1")))
            if contacts % per_row:
                faults.append(f"{cell}.{found[0].name} has {contacts} contacts, not whole rows of {per_row}")
            body_ohms = 48.2 * length / width
            if heads.TYPICAL_OHMS / contacts > heads.MAX_HEAD_SHARE * body_ohms:
                faults.append(f"{cell}.{found[0].name} is over 5% of its body")
    return faults


def test_contacts_across_a_width():
    assert heads.contacts_per_row(2) == 5
    assert heads.contacts_per_row(0.51) == 1
    assert heads.head_ohms(2, 2) == pytest.approx(14.528)
    with pytest.raises(ValueError):
        heads.contacts_per_row(0.3)


@pytest.mark.parametrize("cell", ["balun", "lo_buffer", "bias"])
def test_every_generic_poly_resistor_carries_its_heads(cell):
    cells = netlist.subcircuits(CIRCUITS / f"{cell}.spice")
    assert any(True for _ in generic_resistors(cells))
    assert head_faults(cells) == []


def test_missing_and_short_heads_are_found():
    cells = netlist.subcircuits(CASES / "heads.spice")
    faults = head_faults(cells)
    assert any("0 heads on b" in fault for fault in faults)
    assert any("rh2a has 3 contacts" in fault for fault in faults)
    assert any("rh3a is over 5%" in fault for fault in faults)
