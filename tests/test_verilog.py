from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from osh import cdl, library, liberty, verilog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "verilog"
TG_PORTS = ["A", "Y", "CLK", "CLKB", "VDD", "VSS"]
TYPICAL = ROOT / "lib" / "osh_typ_1p20V_25C.lib"


def described(name, order=None, **changes):
    """The description of a cell, with its pins in the order given."""
    found = library.describe(name, ROOT / "cells")
    if order is not None:
        changes["pins"] = [found.pin(pin) for pin in order]
    return replace(found, **changes)


def rows(*values):
    return ", ".join(f'"{row}"' for row in values)


def timing(related="A", kind="combinational", rise=("0, 0", "0, 0.5"), fall=("0, 0", "0, 0.6")):
    """A timing group of osh_ce2's output, its tables given as rows of text."""
    lines = [f'related_pin : "{related}";' if related else "", f"timing_type : {kind};" if kind else ""]
    lines += [f"cell_rise (delay) {{ values ({rows(*rise)}); }}" if rise else "",
              f"cell_fall (delay) {{ values ({rows(*fall)}); }}" if fall else ""]
    return "timing () { " + " ".join(lines) + " }"


def ce2(*timings):
    text = ('library (small) { cell (osh_ce2) { pin (Y) { direction : "output"; ' + " ".join(timings) + " } "
            'pin (A) { direction : "input"; } pin (B) { direction : "input"; } } }')
    return liberty.cell_of(parse_liberty(text), "osh_ce2")


# entry

def test_entry_reads_slew_rows_and_load_columns(monkeypatch):
    monkeypatch.setattr(verilog, "POINT", (0, 1))
    group = ce2(timing(rise=("1, 2, 3", "4, 5, 6"))).get_group("pin", "Y").get_group("timing")
    assert verilog.entry(group, "cell_rise") == 2.0


def test_entry_of_the_smallest_table():
    group = ce2(timing(rise=("1, 2", "3, 4"))).get_group("pin", "Y").get_group("timing")
    assert verilog.entry(group, "cell_rise") == 4.0


@pytest.mark.parametrize("table", [("1, 2",), ("1", "3"), ("1, 2, 3",)])
def test_table_one_entry_too_small_fails(table):
    group = ce2(timing(rise=table)).get_group("pin", "Y").get_group("timing")
    with pytest.raises(verilog.VerilogError, match="cell_rise table of .A. is too small"):
        verilog.entry(group, "cell_rise")


@pytest.mark.parametrize("rise, count", [(None, 0), (("0, 0", "0, 1"), 2)])
def test_entry_needs_one_table(rise, count):
    text = timing(rise=rise)
    if count == 2:
        text = text.replace("cell_fall", "cell_rise")
    group = ce2(text).get_group("pin", "Y").get_group("timing")
    with pytest.raises(verilog.VerilogError, match=f"has {count} cell_rise tables"):
        verilog.entry(group, "cell_rise")


def test_garbled_number_fails():
    group = ce2(timing(rise=("0, 0", "0, 0.x5"))).get_group("pin", "Y").get_group("timing")
    with pytest.raises(verilog.VerilogError):
        verilog.entry(group, "cell_rise")


# paths

def test_combinational_paths():
    cell = ce2(timing("A"), timing("B", rise=("0, 0", "0, 0.25"), fall=("0, 0", "0, 0.125")))
    assert verilog.paths(cell) == ["    (A => Y) = (0.5000, 0.6000);", "    (B => Y) = (0.2500, 0.1250);"]


def test_timing_type_left_out_is_combinational():
    assert verilog.paths(ce2(timing(kind=None))) == ["    (A => Y) = (0.5000, 0.6000);"]


def test_three_state_path_in_specify_order():
    cell = liberty.cell_of(liberty.read(CASES / "three_state.lib"), "osh_tg")
    # 01 and z1 are the enable's rise, 10 and z0 its fall, 0z and 1z the disable's rise and fall
    assert verilog.paths(cell) == ["    (A => Y) = (0.5000, 0.6000);",
                                   "    (CLK => Y) = (0.1000, 0.2000, 0.3000, 0.1000, 0.4000, 0.2000);"]


@pytest.mark.parametrize("kind", ["three_state_enable", "three_state_disable", "rising_edge"])
def test_arc_without_a_specify_form_fails(kind):
    with pytest.raises(verilog.VerilogError, match="have no specify form"):
        verilog.paths(ce2(timing(kind=kind)))


@pytest.mark.parametrize("first, second", [("0.5", "0.7"), ("0.7", "0.5")])
def test_arc_given_twice_fails(first, second):
    cell = ce2(timing(rise=("0, 0", f"0, {first}")), timing(rise=("0, 0", f"0, {second}")))
    with pytest.raises(verilog.VerilogError, match="two combinational timing groups"):
        verilog.paths(cell)


def test_timing_without_related_pin_fails():
    with pytest.raises(verilog.VerilogError):
        verilog.paths(ce2(timing(related=None)))


# write

def test_ports_in_the_order_given():
    text = verilog.write(liberty.read(CASES / "three_state.lib"), described("osh_tg", ["CLKB", "VDD", "Y", "CLK", "A", "VSS"]))
    assert "module osh_tg (CLKB, Y, CLK, A);\n  input CLKB;\n  output Y;\n  input CLK;\n  input A;\n" in text


def test_model_without_a_body_fails():
    with pytest.raises(verilog.VerilogError, match="the description of osh_ce2 has no model body"):
        verilog.write(liberty.read(TYPICAL), described("osh_ce2", body="\n"))


def test_liberty_without_the_cell_fails():
    with pytest.raises(liberty.LibertyError, match="has no cell osh_ce2"):
        verilog.write(liberty.read(CASES / "three_state.lib"), described("osh_ce2"))


def test_order_lacking_a_pin_fails():
    with pytest.raises(verilog.VerilogError):
        verilog.write(liberty.read(CASES / "three_state.lib"), described("osh_tg", ["A", "Y", "CLK", "VDD", "VSS"]))


# main

def test_main_writes_the_committed_models(tmp_path):
    assert verilog.main(["--lib", str(TYPICAL), "--cells-dir", str(ROOT / "cells"), "--out", str(tmp_path)]) == 0
    for name in library.names(ROOT / "cells", modelled=True):
        assert (tmp_path / f"{name}.v").read_text() == (ROOT / "verilog" / f"{name}.v").read_text()


def test_main_ports_follow_the_schematic(tmp_path):
    verilog.main(["osh_tg", "--lib", str(TYPICAL), "--cells-dir", str(ROOT / "cells"),
                  "--out", str(tmp_path)])
    ports = cdl.read(ROOT / "cells" / "osh_tg.cdl")["osh_tg"].ports
    assert ports == TG_PORTS
    assert "module osh_tg (A, Y, CLK, CLKB);" in (tmp_path / "osh_tg.v").read_text()


@pytest.mark.parametrize("lib, message", [("absent.lib", "no such file"), ("three_state.lib", "has no cell osh_ce2")])
def test_main_fails_on_a_bad_liberty(tmp_path, capsys, lib, message):
    assert verilog.main(["osh_ce2", "--lib", str(CASES / lib), "--cells-dir", str(ROOT / "cells"),
                         "--out", str(tmp_path / "out")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
