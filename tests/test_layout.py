import shutil
from pathlib import Path

import klayout.db as db
import pytest

from osh import cdl, kit, layout, leaf, library

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "cdl"
ROW_CELLS = library.names(ROOT / "cells", "row")


def probe(*signals):
    """The description of a made-up row cell with the signal pins given."""
    pins = [library.Pin(name, "input", "data") for name in signals]
    pins += [library.Pin("VDD", "inout", "power"), library.Pin("VSS", "inout", "ground")]
    return library.Description(name="osh_probe", title="probe", kind="row", pins=pins, function={}, arcs=[], tour=[],
                               states={}, body="", stand_in=("", {}))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    for name in ROW_CELLS:
        layout.build(name, out / "gds", out / "lef", ROOT / "cells")
    return out


@pytest.mark.parametrize("name", ROW_CELLS)
def test_cell_on_the_row(built, name):
    ly = db.Layout()
    ly.read(str(built / "gds" / f"{name}.gds"))
    cell = ly.cell(name)
    boundary = cell.bbox_per_layer(ly.layer(*kit.BOUNDARY))
    assert boundary.bottom == 0 and boundary.left == 0
    assert boundary.height() == kit.ROW_HEIGHT
    assert boundary.width() % kit.SITE_WIDTH == 0


# inner nets labelled under their CDL names, so that a block can label its storage nodes (rule R5)
INNER_LABELS = {"osh_tlce": ["X1", "X2", "X3", "X4", "X5"]}


@pytest.mark.parametrize("name", ROW_CELLS)
def test_labels_are_the_cdl_ports_and_inner_nets(built, name):
    ly = db.Layout()
    ly.read(str(built / "gds" / f"{name}.gds"))
    cell = ly.cell(name)
    texts = [s.text_string for s in cell.shapes(ly.layer(*kit.METAL1_TEXT)).each() if s.is_text()]
    ports = cdl.read(ROOT / "cells" / f"{name}.cdl")[name].ports
    assert sorted(texts) == sorted(ports + INNER_LABELS.get(name, []))


def test_inner_labels_sit_on_their_metal(built):
    ly = db.Layout()
    ly.read(str(built / "gds" / "osh_tlce.gds"))
    cell = ly.cell("osh_tlce")
    metal = db.Region(cell.begin_shapes_rec(ly.layer(*kit.METAL1))).merged()
    pieces = {}
    for shape in cell.shapes(ly.layer(*kit.METAL1_TEXT)).each():
        point = shape.text.trans.disp
        found = [piece for piece in metal.each() if piece.inside(point)]
        assert len(found) == 1, shape.text_string
        pieces[shape.text_string] = found[0]
    # each labelled net is a piece of metal1 of its own
    assert len({str(piece) for piece in pieces.values()}) == len(pieces)


def test_lef_covers_the_inner_metal(built):
    text = (built / "lef" / "osh_tlce.lef").read_text()
    obstruction = text[text.index("  OBS"):text.index("END osh_tlce")]
    assert "LAYER Metal1 ;" in obstruction and obstruction.count("RECT") >= 5
    assert "  OBS" not in (built / "lef" / "osh_ce2.lef").read_text()


def test_wire_and_label_of_an_inner_net():
    cell = leaf.LeafCell(db.Layout(), probe("A"), 4)
    cell.pin("A", (480, 1200))
    with pytest.raises(ValueError, match="a label on inner, which has no metal1"):
        cell.label("inner", 500, 1000)
    cell.wire("inner", 0, 1000, 200, 1400)
    cell.wire("A", *landing(1))
    cell.label("inner", 100, 1200)
    assert cell.inner == {"inner": [(0, 1000, 200, 1400)]} and cell.pins["A"].rects == [landing(1)]


# widths from the CDL

def tlce_cells(tmp_path, old, new):
    """A cells folder whose osh_tlce.cdl has one device line changed."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("osh_ce2.cdl", "osh_tlce.toml"):
        shutil.copy(ROOT / "cells" / name, folder)
    text = (ROOT / "cells" / "osh_tlce.cdl").read_text()
    assert old in text
    (folder / "osh_tlce.cdl").write_text(text.replace(old, new))
    return folder


def test_a_new_width_in_the_cdl_is_drawn(tmp_path):
    old = "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u"
    folder = tlce_cells(tmp_path, old, old.replace("1.12u", "840.00n"))
    layout.build("osh_tlce", tmp_path / "gds", tmp_path / "lef", folder)
    ly = db.Layout()
    ly.read(str(tmp_path / "gds" / "osh_tlce.gds"))
    cell = ly.cell("osh_tlce")
    activ = db.Region(cell.begin_shapes_rec(ly.layer(*kit.ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*kit.GATPOLY)))
    gates = sorted((box.left, box.height()) for box in (piece.bbox() for piece in (activ & poly).merged().each())
                   if box.bottom >= 1750)
    # the inverter's pmos is the last gate but the clock-gated c-element's three
    assert [height for _, height in gates].count(840) == 1 and gates[-4][1] == 840
    assert all(height == 1120 for _, height in gates[:-4] + gates[-3:])


def test_a_stack_device_wider_than_its_row_is_refused(tmp_path):
    folder = tlce_cells(tmp_path, "MN1 net4 A net3 VSS sg13_lv_nmos m=1 w=740.00n",
                        "MN1 net4 A net3 VSS sg13_lv_nmos m=1 w=760.00n")
    with pytest.raises(leaf.DrawingError, match="osh_tlce: a device 760 or 1120 nm wide is wider than its row"):
        layout.build("osh_tlce", tmp_path / "gds", tmp_path / "lef", folder)
    assert not (tmp_path / "gds").exists()


@pytest.mark.parametrize("path, message", [("XC9.MN0", "no instance XC9.MN0"), ("XC1.MN7", "no device XC1.MN7"),
                                           ("XC1.XQ.MN0", "no instance XC1.XQ.MN0")])
def test_a_device_that_the_cdl_lacks_is_refused(path, message):
    cells = cdl.read(ROOT / "cells" / "osh_tlce.cdl")
    assert leaf.device(cells, "osh_tlce", "XC1.MN0") == (740, 130)
    with pytest.raises(leaf.DrawingError, match=message):
        leaf.device(cells, "osh_tlce", path)


@pytest.mark.parametrize("name", ROW_CELLS)
def test_lef_pins_in_port_order(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    assert text.splitlines()[0].startswith("# generated by python -m osh.layout")
    pins = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert pins == cdl.read(ROOT / "cells" / f"{name}.cdl")[name].ports


def test_port_mismatch_fails(tmp_path):
    # the description and the CDL both give a port C, which the drawing lacks
    cells = tmp_path / "cells"
    cells.mkdir()
    shutil.copy(CASES / "ce2_extra_port.cdl", cells / "osh_ce2.cdl")
    extra = '\n[[pin]]\nname = "C"\ndirection = "inout"\nrole = "data"\n'
    text = (ROOT / "cells" / "osh_ce2.toml").read_text().replace('B = "B",', 'B = "B", C = "C",')
    (cells / "osh_ce2.toml").write_text(text + extra)
    with pytest.raises(layout.LayoutError, match="C"):
        layout.build("osh_ce2", tmp_path / "gds", tmp_path / "lef", cells)
    assert not (tmp_path / "gds" / "osh_ce2.gds").exists()


def test_missing_cdl_fails(tmp_path):
    shutil.copy(ROOT / "cells" / "osh_tg.toml", tmp_path)
    with pytest.raises(library.LibraryError, match="no such file"):
        layout.build("osh_tg", tmp_path / "gds", tmp_path / "lef", tmp_path)


def test_missing_description_fails(tmp_path):
    shutil.copy(ROOT / "cells" / "osh_tg.cdl", tmp_path)
    with pytest.raises(library.LibraryError, match="osh_tg has no description"):
        layout.build("osh_tg", tmp_path / "gds", tmp_path / "lef", tmp_path)


def test_description_of_a_block_has_no_drawing():
    with pytest.raises(leaf.DrawingError, match="osh_probe: the description names no drawing"):
        leaf.draw(db.Layout(), probe("A"))


def test_unknown_cell_refused(tmp_path):
    assert layout.main(["osh_nokit", "--gds", str(tmp_path)]) == 2


def test_metal_off_the_pins_refused():
    cell = leaf.LeafCell(db.Layout(), probe(), 2)
    with pytest.raises(ValueError, match="no pin"):
        cell.metal("inner", 0, 1000, 200, 1400)


# pin rules
LOW = kit.RAIL_HALF + leaf.METAL1_SPACING
WIDTH = 4 * kit.SITE_WIDTH


def landing(line, left=0, bottom=1000, height=leaf.LANDING_HEIGHT):
    x = line * kit.SITE_WIDTH - leaf.LANDING_WIDTH // 2
    return (x + left, bottom, x + leaf.LANDING_WIDTH, bottom + height)


def test_landing_at_its_limits_passes():
    leaf.check_pins("osh_probe", WIDTH, {"A": [landing(1)]})


@pytest.mark.parametrize("rect", [landing(1, left=5), landing(1, height=leaf.LANDING_HEIGHT - 5)])
def test_landing_just_short_refused(rect):
    with pytest.raises(leaf.PinRuleError, match="no Via1 landing"):
        leaf.check_pins("osh_probe", WIDTH, {"A": [rect]})


def test_landing_across_two_rectangles_passes():
    x0, y0, x1, y1 = landing(2)
    leaf.check_pins("osh_probe", WIDTH, {"A": [(x0, y0, x1, y0 + 100), (x0 - 50, y0 + 100, x1, y1)]})


@pytest.mark.parametrize("line", [0, 4])
def test_landing_on_the_cell_edge_not_counted(line):
    assert leaf.landing_lines([landing(line)], WIDTH) == set()
    assert leaf.landing_lines([landing(line), landing(2)], WIDTH) == {2}


@pytest.mark.parametrize("bottom, fails", [(LOW, False), (LOW - 5, True)])
def test_rail_clearance(bottom, fails):
    pins = {"A": [landing(1, bottom=bottom)]}
    if fails:
        with pytest.raises(leaf.PinRuleError, match="band between the rails"):
            leaf.check_pins("osh_probe", WIDTH, pins)
    else:
        leaf.check_pins("osh_probe", WIDTH, pins)


def test_top_clearance_just_past_refused():
    high = kit.ROW_HEIGHT - LOW
    leaf.check_pins("osh_probe", WIDTH, {"A": [landing(1, bottom=high - leaf.LANDING_HEIGHT)]})
    with pytest.raises(leaf.PinRuleError, match="band between the rails"):
        leaf.check_pins("osh_probe", WIDTH, {"A": [landing(1, bottom=high - leaf.LANDING_HEIGHT + 5)]})


def test_pins_sharing_one_line_refused():
    with pytest.raises(leaf.PinRuleError, match="site line of their own"):
        leaf.check_pins("osh_probe", WIDTH, {"A": [landing(2)], "B": [landing(2, bottom=2000)]})


@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_pins_matched_to_lines_in_either_order(first, second):
    wide = (landing(1)[0], 1000, landing(2)[2], 1000 + leaf.LANDING_HEIGHT)
    leaf.check_pins("osh_probe", WIDTH, {first: [wide], second: [landing(1, bottom=2000)]})
    assert leaf.landing_lines([wide], WIDTH) == {1, 2}


def test_pin_without_shape_refused():
    with pytest.raises(leaf.PinRuleError, match="no shape"):
        leaf.check_pins("osh_probe", WIDTH, {"A": []})


def test_cell_with_an_off_rule_pin_refused():
    cell = leaf.LeafCell(db.Layout(), probe("A"), 4)
    cell.pin("A", (480, 1200))
    cell.metal("A", *landing(1, left=5))
    with pytest.raises(leaf.PinRuleError, match="osh_probe: pin A"):
        cell.finish()


@pytest.mark.parametrize("name", ROW_CELLS)
def test_cells_give_each_pin_a_line(name):
    cell = leaf.draw(db.Layout(), library.describe(name, ROOT / "cells"))
    pins = {pin.name: leaf.landing_lines(pin.rects, cell.width) for pin in cell.pins.values() if pin.use == "SIGNAL"}
    assert all(pins.values())
    assert leaf.own_lines(pins)


def test_frame_is_the_kit_site():
    text = kit.stdcell_lef().read_text()
    site = text[text.index("SITE  CoreSite"):]
    size = site[site.index("SIZE"):].split()
    assert (round(float(size[1]) * 1000), round(float(size[3]) * 1000)) == (kit.SITE_WIDTH, kit.ROW_HEIGHT)
