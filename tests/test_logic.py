from pathlib import Path

import numpy as np
import pytest

from osh import library, logic
from osh.statetable import StatetableError, Table

ROOT = Path(__file__).parent.parent
VDD = 1.2


def element_model():
    """The Liberty model of a c-element whose output floats while EN is high."""
    table = Table("A B", "IQ", "L L : - : H, L H : - : N, H L : - : N, H H : - : L")
    return table, {"Y": "IQ", "Z": "!Y"}, {"Y": "EN"}


# judgement

@pytest.mark.parametrize("level, expected, floated, agrees", [
    (0.89 * VDD, 1, False, False),
    (0.91 * VDD, 1, False, True),
    (0.11 * VDD, 0, False, False),
    (0.09 * VDD, 0, False, True),
    (0.49 * VDD, 1, True, False),
    (0.51 * VDD, 1, True, True),
    (0.51 * VDD, 0, True, False),
    (0.49 * VDD, 0, True, True),
    (0.5 * VDD, None, False, True),
])
def test_judge_each_side_of_its_limits(level, expected, floated, agrees):
    assert logic.judge(level, expected, floated, VDD) is agrees


def test_a_floating_output_is_pulled_to_the_other_rail():
    vectors = [{"A": 0, "B": 0, "EN": 0}, {"A": 1, "B": 1, "EN": 1}, {"A": 1, "B": 1, "EN": 0}]
    wanted, targets = logic.expected(element_model(), vectors)
    assert [target["Y"] for target in targets] == [0, 0, 1]
    assert [(found.levels["Y"], "Y" in found.floating) for found in wanted] == [(1, False), (0, True), (0, False)]
    # what the floating output drives follows the rail it is pulled to
    assert wanted[1].levels["Z"] == 1


def test_an_output_at_no_level_fails():
    with pytest.raises(logic.LogicError, match="leaves Y at no level"):
        logic.expected(element_model(), [{"A": 0, "B": 1, "EN": 0}])


def description():
    return library.describe("osh_tlce", ROOT / "cells")


def test_compare_finds_a_wrong_level_in_ngspice_and_in_verilog():
    cell = description()
    vector = {pin: 0 for pin in cell.inputs} | {"CLKB": 1}
    wanted = [logic.Expected({"X6": 1, "Y": 0}, set())]
    assert logic.compare(cell, [vector], wanted, [[1.15], [0.02]], [{"X6": "1", "Y": "0"}], VDD) == []
    found = logic.compare(cell, [vector], wanted, [[0.95], [0.02]], [{"X6": "1", "Y": "1"}], VDD)
    assert len(found) == 2
    assert "X6 is 0.950 V in ngspice" in found[0] and "Y is 1 in Verilog" in found[1]


def test_compare_takes_z_and_x_only_where_an_output_floats():
    cell = description()
    vector = {pin: 0 for pin in cell.inputs} | {"CLK": 1}
    floating = [logic.Expected({"X6": 0, "Y": 1}, {"X6"})]
    assert logic.compare(cell, [vector], floating, [[0.3], [1.19]], [{"X6": "z", "Y": "x"}], VDD) == []
    assert "X6 is 0 in Verilog, and the Liberty says it floats" in \
        logic.compare(cell, [vector], floating, [[0.3], [1.19]], [{"X6": "0", "Y": "x"}], VDD)[0]
    driven = [logic.Expected({"X6": 1, "Y": 0}, set())]
    assert "Y is x in Verilog" in logic.compare(cell, [vector], driven, [[1.19], [0.0]], [{"X6": "1", "Y": "x"}], VDD)[0]


def test_the_bench_walk_leaves_out_vectors_that_drive_x6():
    vectors = logic.walk_of(description())
    assert vectors and all("X6" not in vector for vector in vectors)


def test_a_run_that_stops_early_fails():
    step = logic.SETTLE_NS + logic.PULL_NS
    time = np.linspace(0, 2 * step - 1, 50)
    with pytest.raises(logic.LogicError, match="before its last step"):
        logic.ends(time, [np.zeros(50)], 2)


def test_ends_reads_each_step_before_its_end():
    step = logic.SETTLE_NS + logic.PULL_NS
    time = np.array([0.0, step, 2 * step])
    assert logic.ends(time, [np.array([0.0, step, 2 * step])], 2)[0] == pytest.approx(
        [step - 2 * logic.EDGE_NS, 2 * step - 2 * logic.EDGE_NS])


# inputs that must fail

def test_a_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n}\n")
    with pytest.raises(logic.LogicError, match="the Liberty has no cell osh_tlce"):
        logic.liberty_model(path, "osh_tlce")


def test_a_garbled_statetable_row_fails():
    with pytest.raises(StatetableError, match="cannot be read"):
        Table("A B", "IQ", "L L : - : H, L Q : - : N")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no such file"):
        logic.bench("osh_tlce", "tt", tmp_path, tmp_path / "x.lib", tmp_path / "x.v", tmp_path, ROOT / "cells")


def test_a_verilog_model_that_does_not_compile_fails(tmp_path):
    model = tmp_path / "osh_tlce.v"
    model.write_text("module osh_tlce (A);\n  input A\nendmodule\n")
    vector = {pin: 0 for pin in description().inputs}
    with pytest.raises(logic.LogicError, match="iverilog refused"):
        logic.verilog_levels(description(), model, [vector], tmp_path / "work")


def test_main_fails_on_a_missing_liberty(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "osh_tlce.spice").write_text(
        ".subckt osh_tlce A B C D E CLK CLKB X6 Y VDD VSS\n.ends\n")
    code = logic.main(["osh_tlce", "tt", "--netlists", str(netlists), "--lib", str(tmp_path / "none.lib"),
                       "--cells-dir", str(ROOT / "cells")])
    assert code == 1
    assert "none.lib" in capsys.readouterr().err


def test_the_bench_finds_a_liberty_that_drives_x6_while_x4_and_x5_differ(tmp_path):
    # the extracted cell floats X6 there, so the pull moves it away from the level that this Liberty claims
    netlist = ROOT / "build" / "extracted" / "osh_tlce.spice"
    if not netlist.is_file():
        pytest.fail("the extracted netlist of osh_tlce is missing; run make extract")
    text = (ROOT / "lib" / "osh_typ_1p20V_25C.lib").read_text()
    assert text.count('three_state : "CLK | (X4 ^ X5)";') == 1
    wrong = tmp_path / "wrong.lib"
    wrong.write_text(text.replace('three_state : "CLK | (X4 ^ X5)";', 'three_state : "CLK";'))
    steps, found = logic.bench("osh_tlce", "tt", netlist.parent, wrong, ROOT / "verilog" / "osh_tlce.v", tmp_path,
                               ROOT / "cells")
    assert any("X6 is" in line and "in ngspice, and the Liberty says it is driven to" in line for line in found)
    assert any("X6 is z in Verilog" in line for line in found)
