import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from osh import cdl, characterise, datasheet, kit, layout, library, liberty, verilog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "library"
LIMITS = ROOT / "signoff" / "osh.limits.toml"
SLEWS = (0.02, 0.5)
LOADS = (0.001, 0.01)


def flow_module(name):
    spec = importlib.util.spec_from_file_location(f"rowblock_{name}", ROOT / "flow" / "rowblock" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def changed(tmp_path, old, new):
    """A copy of the test buffer's description with one piece of text replaced."""
    text = (CASES / "osh_testbuf.toml").read_text()
    assert old in text
    shutil.copy(CASES / "osh_testbuf.cdl", tmp_path)
    (tmp_path / "osh_testbuf.toml").write_text(text.replace(old, new))
    return tmp_path


# corners

@pytest.mark.parametrize("process, vdd, temp, name", [
    ("tt", 1.2, 25, "osh_typ_1p20V_25C"),
    ("ss", 1.08, 125, "osh_slow_1p08V_125C"),
    ("ff", 1.32, -40, "osh_fast_1p32V_m40C"),
])
def test_liberty_names_follow_the_kit(process, vdd, temp, name):
    assert library.Corner("x", process, vdd, temp).liberty == name


def test_liberty_names_of_the_kit_files_exist():
    # the kit's own file at each corner of the specification carries the same suffix
    folder = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib"
    for corner in library.corners(LIMITS):
        assert (folder / corner.liberty.replace("osh_", "sg13g2_stdcell_", 1)).with_suffix(".lib").is_file()


def test_unknown_process_has_no_liberty_name():
    with pytest.raises(library.LibraryError, match="the process nokit has no name"):
        library.Corner("x", "nokit", 1.2, 25).liberty


def test_corner_by_its_liberty_name():
    assert library.corner("osh_slow_1p08V_125C", LIMITS).name == "ss"
    with pytest.raises(library.LibraryError, match="has no corner osh_typ_1p08V_125C"):
        library.corner("osh_typ_1p08V_125C", LIMITS)


# descriptions of the committed cells

def test_every_committed_description_reads():
    names = library.names(ROOT / "cells")
    assert names == ["osh_ce2", "osh_qlat", "osh_tg", "osh_tlce"]
    assert library.names(ROOT / "cells", modelled=True) == ["osh_ce2", "osh_tg", "osh_tlce"]
    for name in names:
        description = library.describe(name, ROOT / "cells")
        assert description.ports == cdl.read(ROOT / "cells" / f"{name}.cdl")[name].ports


def test_pins_take_the_order_of_the_cdl():
    description = library.describe("osh_tg", ROOT / "cells")
    assert description.ports == ["A", "Y", "CLK", "CLKB", "VDD", "VSS"]
    assert (description.inputs, description.outputs) == (["A", "CLK", "CLKB"], ["Y"])
    assert description.complements == {"CLKB": "CLK"}


def test_vectors_are_read_as_levels():
    description = library.describe("osh_ce2", ROOT / "cells")
    assert description.arcs[0].rise[0] == {"A": 1, "B": 1}
    assert description.states["!A&B&Y"] == ([{"A": 0, "B": 1}], {"Y": 1})


# a made-up cell

def test_made_up_cell_is_listed(tmp_path):
    assert library.names(CASES) == ["osh_testbuf"]
    assert library.names(CASES, "row") == ["osh_testbuf"]
    assert library.names(CASES, "block") == []
    listed = subprocess.run([sys.executable, "-m", "osh.library", "cells", "--cells-dir", str(CASES)], cwd=ROOT,
                            capture_output=True, text=True)
    assert (listed.returncode, listed.stdout) == (0, "osh_testbuf\n")


def made_up_libraries(tmp_path):
    """Liberty files of the test buffer at tt and ss, written by the characteriser's writer from made-up figures."""
    cell = library.describe("osh_testbuf", CASES)
    grid = 0.1 + np.arange(len(SLEWS) * len(LOADS)).reshape(len(SLEWS), len(LOADS)) * 0.01
    rows = [{"delay": list(grid[k]), "slew": list(grid[k] * 2), "energy": list(grid[k] * 1e-15)} for k in range(len(SLEWS))]
    figures = {"timing": {(0, 0): rows, (0, 1): rows}, "capacitance": {"A": {"rise": [0.002], "fall": [0.002]}},
               "leakage": {"!A": 1.0, "A": 2.0}}
    paths = []
    for corner in library.corners(LIMITS):
        path = tmp_path / f"{corner.liberty}.lib"
        path.write_text(liberty.write(corner, [cell], {"osh_testbuf": figures}, {"osh_testbuf": 0.96 * 3.78}, SLEWS, LOADS))
        paths.append(path)
    return paths


def test_made_up_cell_has_a_verilog_model(tmp_path):
    typical, _ = made_up_libraries(tmp_path)
    assert verilog.main(["osh_testbuf", "--lib", str(typical), "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 0
    text = (tmp_path / "osh_testbuf.v").read_text()
    assert "module osh_testbuf (A, Y);" in text
    assert "  buf drive (Y, A);" in text
    assert "    (A => Y) = (0.1300, 0.1300);" in text


def test_made_up_cell_has_a_datasheet(tmp_path):
    paths = made_up_libraries(tmp_path)
    layout_ = db.Layout()
    layout_.dbu = 0.001
    cell = layout_.create_cell("osh_testbuf")
    cell.shapes(layout_.layer(*kit.BOUNDARY)).insert(db.Box(0, 0, 2 * kit.SITE_WIDTH, kit.ROW_HEIGHT))
    layout_.write(str(tmp_path / "osh_testbuf.gds"))
    pages = datasheet.generate(["osh_testbuf"], paths, tmp_path, CASES)
    page = pages["osh_testbuf.rst"]
    assert page.splitlines()[2] == "osh_testbuf, buffer for the tests"
    assert "osh_testbuf is two inverters in series." in page
    assert "Y follows A." in page


def test_made_up_cell_joins_the_block(tmp_path):
    report = flow_module("report")
    netlist = flow_module("netlist")
    assert report.row_cells(CASES) == {"osh_testbuf": "sg13g2_buf_1"}
    assert netlist.instance("osh_testbuf", "u1", {"A": "a", "Y": "y"}, True, CASES) == "  sg13g2_buf_1 u1 (.A(a), .X(y));"
    assert netlist.instance("osh_testbuf", "u1", {"A": "a", "Y": "y"}, False, CASES) == "  osh_testbuf u1 (.A(a), .Y(y));"


# a cell without a description

def test_cell_without_a_description_is_refused(tmp_path, capsys):
    with pytest.raises(library.LibraryError, match="osh_bare has no description"):
        library.describe("osh_bare", CASES)
    assert verilog.main(["osh_bare", "--lib", str(tmp_path / "none.lib"), "--cells-dir", str(CASES),
                         "--out", str(tmp_path)]) == 1
    assert datasheet.main(["osh_bare", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 2
    assert layout.main(["osh_bare", "--cells-dir", str(CASES), "--gds", str(tmp_path)]) == 2
    assert characterise.main(["tt", "osh_bare", "--cells-dir", str(CASES), "--out", str(tmp_path)]) == 2
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 4 and all("osh_bare has no description" in line for line in errors)
    assert list(tmp_path.iterdir()) == []


def test_block_netlist_refuses_a_cell_without_a_description():
    netlist = flow_module("netlist")
    with pytest.raises(library.LibraryError, match="osh_bare has no description"):
        netlist.instance("osh_bare", "u1", {"A": "a", "Y": "y"}, True, CASES)


# garbled descriptions

@pytest.mark.parametrize("old, new, message", [
    ('kind = "row"', 'kind = "rows"', "the kind rows is not one of row, block"),
    ('title = "buffer for the tests"', 'title = "buffer for the tests"\ncolour = "red"', "unknown key colour"),
    ('[[pin]]\nname = "A"\ndirection = "input"', '[[pin]]\nname = "B"\ndirection = "input"',
     "the pins differ from the ports of osh_testbuf in its CDL: A B"),
    ('direction = "input"', 'direction = "in"', "the direction in is not one of"),
    ('role = "data"', 'role = "signal"', "the role signal is not one of"),
    ('rise = ["A=0", "A=1"]', 'rise = ["A=0", "A=2"]', "the vector 'A=2'"),
    ('rise = ["A=0", "A=1"]', 'rise = ["A=0", ""]', "the vector '', which does not set every input"),
    ('tour = ["A=0", "A=1", "A=0"]', 'tour = ["A=0", "A=1 A=0"]', "the vector 'A=1 A=0'"),
    ('pin = "Y"', 'pin = "A"', "arc 1 ends on A, which is no output"),
    ('senses = { A = "positive_unate" }', 'senses = { A = "binate" }', "which are not unate senses"),
    ('kind = "combinational"', 'kind = "setup_rising"', "the timing type setup_rising is not one of"),
    ('function = { Y = "A" }', 'function = { Q = "A" }', "the function names Q, and the outputs are Y"),
    ('pins = { A = "A", Y = "X" }', 'pins = { A = "A" }', "the stand-in sg13g2_buf_1 does not map or leave open each"),
    ('pins = { A = "A", Y = "X" }', 'pins = { A = "A", Y = "X" }\nopen = ["Y"]', "does not map or leave open each signal"),
    ('pins = { A = "A", Y = "X" }', 'pins = { A = "A", Y = "X" }\nspare = ["Y"]', "unknown key spare in the stand-in"),
    ('[verilog]\nbody', '[spare]\nbody', "unknown key spare"),
    ('{ when = "A", path = ["A=1"] }', '{ when = "A", path = ["A=1"], held = { Y = 2 } }', "which is not outputs at 0 or 1"),
    ('role = "data"', 'role = "data"\ncomplement = "CLK"', "the complement of CLK, which is no pin"),
    ('[verilog]\nbody', '[verilog]\nmodel', "an entry is missing or of the wrong type"),
    ('title = "buffer for the tests"', 'title = "buffer for the tests', "osh_testbuf.toml: "),
    ('function = { Y = "A" }', 'function = { Y = "IQ" }\n\n[logic.nodes]\nIQ = { high = "A & C", low = "!A" }',
     "the node IQ depends on C, which is neither an input nor a node"),
    ('function = { Y = "A" }', 'function = { Y = "IQ" }\n\n[logic.nodes]\nIQ = { high = "A &", low = "!A" }',
     "the expression 'A &' ends too early"),
    ('tour = ["A=0", "A=1", "A=0"]', 'tour = ["A=0", "A=1", "A=0"]\ncharged_by_input = ["A"]',
     "A is charged by an input, and is no output"),
    ('senses = { A = "positive_unate" }', 'senses = { Y = "positive_unate" }', "which are not unate senses"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    folder = changed(tmp_path, old, new)
    with pytest.raises(library.LibraryError, match=message.replace("(", r"\(")):
        library.describe("osh_testbuf", folder)


def test_description_without_its_cdl_fails(tmp_path):
    shutil.copy(CASES / "osh_testbuf.toml", tmp_path)
    with pytest.raises(library.LibraryError, match="no such file"):
        library.describe("osh_testbuf", tmp_path)


def test_list_command_fails_on_a_garbled_description(tmp_path):
    folder = changed(tmp_path, 'kind = "row"', 'kind = "rows"')
    listed = subprocess.run([sys.executable, "-m", "osh.library", "cells", "--cells-dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True)
    assert listed.returncode == 1 and listed.stdout == ""
    assert "the kind rows" in listed.stderr


# a cell that is drawn before it is modelled

def drawn_only(tmp_path):
    """The test buffer's description with its pins and stand-in alone."""
    text = (CASES / "osh_testbuf.toml").read_text()
    pins = text[:text.index("[logic]")]
    stand_in = text[text.index("[stand_in]"):]
    stand_in = stand_in[:stand_in.index("[datasheet]")] if "[datasheet]" in stand_in else stand_in
    tmp_path.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "osh_testbuf.cdl", tmp_path)
    (tmp_path / "osh_testbuf.toml").write_text(pins + stand_in)
    return tmp_path


def test_a_drawn_cell_is_listed_but_not_modelled(tmp_path, capsys):
    folder = drawn_only(tmp_path / "cells")
    description = library.describe("osh_testbuf", folder)
    assert (description.modelled, description.arcs, description.stand_in[0]) == (False, [], "sg13g2_buf_1")
    assert library.names(folder) == ["osh_testbuf"]
    assert library.names(folder, "row") == ["osh_testbuf"]
    assert library.names(folder, modelled=True) == []
    assert library.names(CASES, modelled=True) == ["osh_testbuf"]
    listed = subprocess.run([sys.executable, "-m", "osh.library", "cells", "--modelled", "--cells-dir", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert (listed.returncode, listed.stdout) == (0, "\n")

    with pytest.raises(library.LibraryError, match="osh_testbuf is drawn, but its description gives no logic"):
        library.modelled("osh_testbuf", folder)
    out = tmp_path / "out"
    assert verilog.main(["osh_testbuf", "--lib", str(tmp_path / "none.lib"), "--cells-dir", str(folder),
                         "--out", str(out)]) == 1
    assert datasheet.main(["osh_testbuf", "--cells-dir", str(folder), "--out", str(out)]) == 2
    assert characterise.main(["tt", "osh_testbuf", "--cells-dir", str(folder), "--out", str(out)]) == 2
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 3 and all("osh_testbuf is drawn, but its description gives no logic" in line for line in errors)
    assert not out.exists()


def test_a_drawn_cell_with_part_of_a_model_is_refused(tmp_path):
    folder = drawn_only(tmp_path)
    text = (folder / "osh_testbuf.toml").read_text()
    (folder / "osh_testbuf.toml").write_text(text + '\n[logic]\nfunction = { Y = "A" }\n')
    with pytest.raises(library.LibraryError, match="gives logic without arc characterisation verilog"):
        library.describe("osh_testbuf", folder)
    (folder / "osh_testbuf.toml").write_text(text + '\n[datasheet]\nstructure = "a buffer"\n')
    with pytest.raises(library.LibraryError, match="gives a datasheet and no logic"):
        library.describe("osh_testbuf", folder)


def test_a_stand_in_leaves_its_open_pins_out_of_the_kit_block(tmp_path):
    netlist = flow_module("netlist")
    folder = changed(tmp_path, 'pins = { A = "A", Y = "X" }', 'pins = { Y = "X" }\nopen = ["A"]')
    assert netlist.instance("osh_testbuf", "u1", {"A": "a", "Y": "y"}, True, folder) == "  sg13g2_buf_1 u1 (.X(y));"
    assert netlist.instance("osh_testbuf", "u1", {"A": "a", "Y": "y"}, False, folder) == "  osh_testbuf u1 (.A(a), .Y(y));"
    report = flow_module("report")
    assert report.left_open(folder) == {"osh_testbuf": ["A"]}
    assert report.left_open(CASES) == {}
    assert report.kept({}) == "with every net kept"
    assert report.kept({"osh_tlce": ["CLK", "CLKB", "X6"], "osh_testbuf": ["A"]}) == \
        "with every net kept but at CLK, CLKB and X6 of osh_tlce and A of osh_testbuf, which its kit cell leaves open"


def test_a_bidirectional_pin_is_driven_for_a_whole_walk_or_not_at_all(tmp_path):
    for name in ("osh_tlce.toml", "osh_tlce.cdl", "osh_ce2.cdl"):
        shutil.copy(ROOT / "cells" / name, tmp_path)
    path = tmp_path / "osh_tlce.toml"
    text = path.read_text()
    old = 'rise = ["A=0 B=0 C=0 D=0 E=0 CLK=1 CLKB=0 X6=1", "A=0 B=0 C=0 D=0 E=0 CLK=1 CLKB=0 X6=0"]'
    assert old in text
    path.write_text(text.replace(old, old.replace(" X6=1", "")))
    with pytest.raises(library.LibraryError, match="drives X6 in some vectors and not in others"):
        library.describe("osh_tlce", tmp_path)


def test_a_bidirectional_pin_is_an_output_and_not_an_input():
    cell = library.describe("osh_tlce", ROOT / "cells")
    assert cell.inouts == ["X6"]
    assert cell.outputs == ["X6", "Y"]
    assert "X6" not in cell.inputs
