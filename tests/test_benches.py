from pathlib import Path

import pytest

from capsiro import chainbench, netlist, noisebench

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def core():
    return netlist.subcircuits(CASES / "extracted_core.spice")


def test_swapped_fingers_join_their_group():
    cells = {"mixer_core": [
        netlist.Element("x0", "sky130_fd_pr__nfet_01v8_lvt", ["sp", "lop", "ifn", "vss"]),
        netlist.Element("x1", "sky130_fd_pr__nfet_01v8_lvt", ["ifn", "lop", "sp", "vss"]),
        netlist.Element("x2", "sky130_fd_pr__nfet_01v8_lvt", ["ifp", "lon", "sp", "vss"]),
        netlist.Element("x3", "sky130_fd_pr__nfet_01v8_lvt", ["sn", "lop", "ifp", "vss"]),
        netlist.Element("x4", "sky130_fd_pr__nfet_01v8_lvt", ["ifn", "lon", "sn", "vss"]),
        netlist.Element("x5", "sky130_fd_pr__nfet_01v8", ["degp", "rfp", "sp", "vss"]),
        netlist.Element("x6", "sky130_fd_pr__nfet_01v8", ["sn", "rfn", "degn", "vss"]),
        netlist.Element("x7", "sky130_fd_pr__pfet_01v8_lvt", ["vdd", "vbinj", "injp", "vdd"]),
        netlist.Element("x8", "sky130_fd_pr__pfet_01v8_lvt", ["injn", "vbinj", "vdd", "vdd"]),
        netlist.Element("x9", "sky130_fd_pr__pfet_01v8_lvt", ["injp", "vbinjc", "sp", "injp"]),
        netlist.Element("x10", "sky130_fd_pr__pfet_01v8_lvt", ["sn", "vbinjc", "injn", "injn"]),
        netlist.Element("x11", "sky130_fd_pr__res_generic_po", ["degp", "degm"]),
        netlist.Element("x12", "sky130_fd_pr__res_generic_po", ["degn", "degm"]),
        netlist.Element("x13", "sky130_fd_pr__nfet_01v8", ["vss", "vbsink", "degp", "vss"]),
        netlist.Element("x14", "sky130_fd_pr__nfet_01v8", ["degn", "vbsink", "vss", "vss"]),
    ]}
    groups = netlist.mixer_groups(cells)
    assert [element.name for element in groups["q1"]] == ["x0", "x1"]
    assert [element.name for element in groups["q3"]] == ["x3"]
    assert [element.name for element in groups["injp"]] == ["x7"]
    assert [element.name for element in groups["casp"]] == ["x9"]
    first, second = groups["q1"]
    assert netlist.junction(first, "sp") == "capbd" and netlist.junction(second, "sp") == "capbs"
    assert netlist.across(first, "sp") == "ifn" and netlist.across(second, "sp") == "ifn"
    with pytest.raises(netlist.NetlistError):
        netlist.junction(first, "ifp")


def test_device_that_fits_no_group_fails(core):
    core["mixer_core"].append(netlist.Element("x99", "sky130_fd_pr__nfet_01v8", ["sp", "vbinj", "vss", "vss"]))
    with pytest.raises(netlist.NetlistError, match="x99"):
        netlist.mixer_groups(core)


def test_unread_line_in_the_core_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text((CASES / "extracted_core.spice").read_text().replace(".ends", "D0 vss sp diode\n.ends"))
    netlist.check_parsed(CASES / "extracted_core.spice", "mixer_core")
    with pytest.raises(netlist.NetlistError, match="D0"):
        netlist.check_parsed(path, "mixer_core")


def test_source_node_terms_follow_the_fingers(core):
    groups = netlist.mixer_groups(core)
    terms = chainbench.source_node_terms(groups, "sp")
    assert "@m.xdut.xmix.x6.msky130_fd_pr__nfet_01v8[capbd]" in terms
    assert "@m.xdut.xmix.x10.msky130_fd_pr__pfet_01v8_lvt[capbd]" in terms
    # two fingers of q1 and one of q2 end on sp, each with a junction and a gate-source term
    quad = [term for term in terms if "lvt" in term and "x10" not in term]
    assert len(quad) == 6
    assert not any("x3." in term or "x4." in term for term in terms)


def test_deck_saves_every_finger(core):
    groups = netlist.mixer_groups(core)
    text, vectors = chainbench.deck(Path("/root"), "header.spice", "cells.spice", groups)
    for name in ("x0", "x1", "x2", "x3", "x4", "x8", "x9"):
        assert f"@m.xdut.xmix.{name}.msky130_fd_pr__" in text
    assert "x5." not in text
    assert len(vectors["sp"]) == 8 and len(vectors["sn"]) == 6
    assert "tran 1e-11 1.4e-07 3.9e-08 1e-11" in text


def test_gate_slope_must_be_echoed():
    assert chainbench.gate_slope("gate slopes 1.5e9 1.6e9\n") == pytest.approx(1.6e9)
    with pytest.raises(chainbench.BenchError):
        chainbench.gate_slope("no slopes here\n")
    with pytest.raises(chainbench.BenchError):
        chainbench.gate_slope("gate slopes nan 1e9\n")


def test_chain_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert chainbench.main([]) == 1


def test_chain_bench_fails_on_a_missing_group(tmp_path, monkeypatch):
    text = (CASES / "extracted_core.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("X8 ", "X9 ")))
    (tmp_path / "cells.spice").write_text(cut + "\n")
    (tmp_path / "header.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert chainbench.main([]) == 1
    assert not (tmp_path / "chain.sp").exists()


def test_noise_sources_by_group(core):
    cells = dict(core)
    cells["mixer_load"] = [netlist.Element("xrlp", "sky130_fd_pr__res_high_po", ["vdd", "ifp", "vdd"])]
    cells["lo_buffer"] = [netlist.Element("xtail", "sky130_fd_pr__nfet_01v8", ["tail", "vbtail", "vss", "vss"]),
                          netlist.Element("xcterm", "sky130_fd_pr__cap_mim_m3_1", ["term", "vss"])]
    quads, others = noisebench.classify(cells)
    assert list(quads) == ["q1", "q2", "q3", "q4"]
    assert [element.name for element in quads["q1"]] == ["x0", "x1"]
    kinds = {(cell, element.name): kind for cell, element, kind in others}
    assert kinds[("mixer_core", "x6")] == "transconductor"
    assert kinds[("mixer_core", "x10")] == "injection"
    assert kinds[("mixer_core", "r0")] == "degeneration"
    assert kinds[("mixer_load", "xrlp")] == "load"
    assert ("lo_buffer", "xcterm") not in kinds
    assert not any(element.name == "x5" for _, element, _ in others)
    lines = noisebench.offset_lines(quads["q1"], 0.01)
    assert lines == ["alter @m.xdut.xmix.x0.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.01",
                     "alter @m.xdut.xmix.x1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.01"]


def test_chain_stimulus_holds_its_power():
    text = "\n".join(chainbench.stimulus())
    assert chainbench.source_emf(text, "vrf") == pytest.approx(3.557e-3, rel=1e-3)
    assert chainbench.source_emf(text, "vlo") == pytest.approx(0.6325, rel=1e-3)
    chainbench.check_source(text)


def test_doubled_rf_source_fails():
    text = "\n".join(chainbench.stimulus())
    emf = chainbench.source_emf(text, "vrf")
    doubled = text.replace(f"sin(0 {emf:.6g} ", f"sin(0 {2 * emf:.6g} ")
    assert doubled != text
    with pytest.raises(chainbench.BenchError):
        chainbench.check_source(doubled)
    with pytest.raises(chainbench.BenchError):
        chainbench.check_source(text.replace("vrf ", "vsig "))


# DRIVE AND GAIN-STEP VARIANTS

def test_chain_stimulus_sets_the_lo_power_and_gain_pin():
    text = "\n".join(chainbench.stimulus(lo_dbm=5.0, gain_pin=chainbench.GAIN_PINS["low"]))
    assert chainbench.source_emf(text, "vlo") == pytest.approx(0.6325 * 10 ** 0.25, rel=1e-3)
    assert "vgain gain 0 0" in text.splitlines()
    assert "vgain gain 0 {vdd}" in "\n".join(chainbench.stimulus()).splitlines()


def test_variant_figures_hold_each_gain_to_the_nominal_run():
    nominal = {"gain_db": 30.0, "power_mw": 21.0, "follow_margin": 1.6}
    variants = {"low_gain": {"gain_db": 14.0, "power_mw": 21.5, "lo_swing_v": 0.3, "follow_margin": 1.5},
                "lo_low": {"gain_db": 28.5, "power_mw": 21.0, "lo_swing_v": 0.25, "follow_margin": 1.7},
                "lo_high": {"gain_db": 30.25, "power_mw": 21.0, "lo_swing_v": 0.35, "follow_margin": 1.4}}
    result = chainbench.variant_figures(nominal, variants)
    assert result["gain_db"] == 30.0 and result["gain_low_db"] == 14.0
    assert result["gain_step_db"] == pytest.approx(16.0)
    assert result["power_low_gain_mw"] == 21.5
    assert result["lo_low_difference_signed_db"] == pytest.approx(-1.5)
    assert result["lo_low_difference_db"] == pytest.approx(1.5)
    assert result["lo_high_difference_signed_db"] == pytest.approx(0.25)
    assert result["follow_margin_lo_high"] == 1.4 and result["follow_margin"] == 1.6
    assert set(chainbench.VARIANT_FIGURES) <= set(result)


def test_lo_drive_is_only_for_the_operating_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        chainbench.main(["--lo-dbm", "5"])


def test_low_gain_sparam_deck_is_the_committed_one():
    from capsiro import sparam
    root = Path(__file__).parent.parent
    written = sparam.low_gain_deck((root / sparam.DECK).read_text())
    assert written == (root / sparam.LOW_GAIN_DECK).read_text()
    assert sparam.LOW_GAIN_LINE in written.splitlines() and sparam.HIGH_GAIN_LINE not in written.splitlines()


def test_low_gain_chain_decks_hold_the_gain_pin_at_zero(tmp_path):
    from capsiro import chaindeck
    decks = chaindeck.ChainDecks.__new__(chaindeck.ChainDecks)
    decks.root, decks.work, decks.header, decks.cells_path = tmp_path, tmp_path, "h.spice", tmp_path / "c.spice"
    decks.vdd, decks.title, decks.netlist, decks.gain_pin = 1.8, "test", "n.spice", 1.8
    (tmp_path / "c.spice").write_text(".subckt coil a b\n.ends coil\n")
    low = decks.low_gain()
    assert "vgain gain 0 0.0" in low.fixture("vlo lo 0 dc 0").splitlines()
    assert "vgain gain 0 1.8" in decks.fixture("vlo lo 0 dc 0").splitlines()
