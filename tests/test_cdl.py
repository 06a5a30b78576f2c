from pathlib import Path

import pytest

from osh import cdl, kit

CASES = Path(__file__).parent / "cases" / "cdl"


def test_devices_and_instances():
    cells = cdl.read(CASES / "inverter.cdl")
    inverter = cells["inverter"]
    assert inverter.ports == ["A", "Y", "VDD", "VSS"]
    pmos, nmos = inverter.devices
    assert (pmos.drain, pmos.gate, pmos.source, pmos.bulk, pmos.model) == ("Y", "A", "VDD", "VDD", "sg13_lv_pmos")
    assert pmos.params["l"] == "130.00n"
    assert nmos.model == "sg13_lv_nmos"
    buffer = cells["buffer"]
    assert [(x.cell, x.nets) for x in buffer.instances] == [
        ("inverter", ["A", "mid", "VDD", "VSS"]),
        ("inverter", ["mid", "Y", "VDD", "VSS"]),
    ]


def test_project_cells_read():
    root = Path(__file__).parent.parent
    for path in sorted((root / "cells").glob("*.cdl")):
        cells = cdl.read(path)
        assert path.stem in cells


@pytest.mark.parametrize("case, message", [
    ("short_mos.cdl", "drain, gate, source, bulk and model"),
    ("no_ends.cdl", "has no .ENDS"),
])
def test_garbled_fails(case, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no such file"):
        cdl.read(tmp_path / "absent.cdl")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text("* nothing but a comment\n")
    with pytest.raises(cdl.CdlError, match="no subcircuit"):
        cdl.read(path)


def test_include_reads_the_other_file(tmp_path):
    (tmp_path / "inner.cdl").write_text(".SUBCKT inner A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    (tmp_path / "outer.cdl").write_text(".INCLUDE inner.cdl\n.SUBCKT outer A Y VDD VSS\nX1 A Y VDD VSS inner\n.ENDS\n")
    assert sorted(cdl.read(tmp_path / "outer.cdl")) == ["inner", "outer"]


@pytest.mark.parametrize("texts, message", [
    ({"outer.cdl": ".INCLUDE outer.cdl\n"}, "includes itself"),
    ({"outer.cdl": ".INCLUDE absent.cdl\n"}, "no such file"),
    ({"outer.cdl": ".INCLUDE inner.cdl\n.SUBCKT inner A\n.ENDS\n", "inner.cdl": ".SUBCKT inner A\n.ENDS\n"}, "inner is defined twice"),
    ({"outer.cdl": ".SUBCKT outer A\n.INCLUDE inner.cdl\n.ENDS\n", "inner.cdl": ".SUBCKT inner A\n.ENDS\n"}, "outside a subcircuit"),
])
def test_bad_include_fails(tmp_path, texts, message):
    for name, text in texts.items():
        (tmp_path / name).write_text(text)
    with pytest.raises(cdl.CdlError, match=message):
        cdl.read(tmp_path / "outer.cdl")


def test_include_in_text_without_a_file_fails():
    with pytest.raises(cdl.CdlError, match="not read from a file"):
        cdl.parse(".INCLUDE inner.cdl\n")


def test_a_file_that_two_includes_name_is_read_once(tmp_path):
    (tmp_path / "parts.cdl").write_text(".SUBCKT part A VDD VSS\nMN0 A A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    (tmp_path / "left.cdl").write_text(".INCLUDE parts.cdl\n.SUBCKT left A VDD VSS\nX1 A VDD VSS part\n.ENDS\n")
    (tmp_path / "right.cdl").write_text(".INCLUDE parts.cdl\n.SUBCKT right A VDD VSS\nX1 A VDD VSS part\n.ENDS\n")
    (tmp_path / "top.cdl").write_text(".INCLUDE left.cdl\n.INCLUDE right.cdl\n.SUBCKT top A VDD VSS\n"
                                      "X1 A VDD VSS left\nX2 A VDD VSS right\n.ENDS\n")
    assert sorted(cdl.read(tmp_path / "top.cdl")) == ["left", "part", "right", "top"]


SPICE_CASE = """.SUBCKT inverter A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ENDS
.SUBCKT buffer A Y VDD VSS
X1 A mid VDD VSS inverter
X2 mid Y VDD VSS inverter
.ENDS
.SUBCKT unused A VDD VSS
.ENDS
"""


def test_spice_writes_each_transistor_as_the_kit_device():
    text = cdl.spice(cdl.parse(SPICE_CASE), "buffer")
    assert text.splitlines() == [
        ".subckt inverter A Y VDD VSS",
        "XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n",
        "XMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n",
        ".ends",
        ".subckt buffer A Y VDD VSS",
        "X1 A mid VDD VSS inverter",
        "X2 mid Y VDD VSS inverter",
        ".ends",
    ]


def test_spice_loads_inner_nets_only():
    text = cdl.spice(cdl.parse(SPICE_CASE), "buffer", lambda cell, net: 1e-15)
    assert "Cwire_mid mid VSS 1e-15" in text
    assert "Cwire_A" not in text and "Cwire_VDD" not in text


def test_spice_writes_a_shared_part_once():
    text = cdl.spice(cdl.parse(SPICE_CASE), ["buffer", "inverter"])
    assert text.count(".subckt inverter ") == 1


@pytest.mark.parametrize("text, message", [
    (".SUBCKT top A\nX1 A absent\n.ENDS\n", "uses absent, which is not defined"),
    (".SUBCKT top A\nX1 A A top\n.ENDS\n", "top contains itself"),
    (".SUBCKT part A B\n.ENDS\n.SUBCKT top A\nX1 A part\n.ENDS\n", "gives 1 nets to part, which has 2 ports"),
])
def test_spice_refuses_a_broken_hierarchy(text, message):
    with pytest.raises(cdl.CdlError, match=message):
        cdl.spice(cdl.parse(text), "top")


@pytest.mark.parametrize("value, microns", [("1.12u", 1.12), ("740.00n", 0.74), ("1e-6", 1.0), ("420n", 0.42)])
def test_microns_of_a_cdl_length(value, microns):
    assert cdl.microns(value) == pytest.approx(microns)


def test_a_garbled_length_fails():
    with pytest.raises(cdl.CdlError, match="not a length"):
        cdl.microns("1.12um")


# subcircuits of a SPICE file

def test_subcircuit_of_the_kit_netlist():
    path = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    ports, body = cdl.subcircuit(path, "sg13g2_inv_1")
    assert ports == ["Y", "A", "VDD", "VSS"]
    assert body.startswith("\n") and body.endswith("\n")
    assert [line.split()[0] for line in body.split("\n") if line] == ["XN0", "XP0"]


def test_subcircuit_header_with_continuation(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other Z\n.ends\n.SUBCKT cell A\n+ B C\nM1 A B C C n w=1u l=1u\n.ENDS cell\n")
    assert cdl.subcircuit(path, "cell") == (["A", "B", "C"], "\nM1 A B C C n w=1u l=1u\n")


def test_subcircuit_missing_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(cdl.CdlError, match="has no subcircuit cell"):
        cdl.subcircuit(path, "cell")
    with pytest.raises(cdl.CdlError, match="no such file"):
        cdl.subcircuit(tmp_path / "absent.spice", "cell")
