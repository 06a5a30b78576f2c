import shutil
from pathlib import Path

import klayout.db as db
import pytest

from osh import cdl, kit, layout, leaf

ROOT = Path(__file__).parent.parent
CELLS = ROOT / "cells"
PARTS = list(leaf.PARTS)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("parts")
    for name in PARTS:
        layout.build_part(name, out / "gds", out / "lef", CELLS)
    return out


def read(folder, name):
    ly = db.Layout()
    ly.read(str(folder / "gds" / f"{name}.gds"))
    return ly, ly.cell(name)


def drawn_devices(folder, name):
    """(kind, width, length) in nm of each gate, where GatPoly crosses Activ."""
    ly, cell = read(folder, name)
    activ = db.Region(cell.begin_shapes_rec(ly.layer(*kit.ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*kit.GATPOLY)))
    boxes = [piece.bbox() for piece in (activ & poly).merged().each()]
    return sorted(("pmos" if box.bottom >= kit.NWELL_BOTTOM else "nmos", box.height(), box.width()) for box in boxes)


def cdl_devices(cells, name):
    return sorted(("pmos" if item.model == kit.PMOS else "nmos", *leaf.device(cells, name, item.name))
                  for item in cells[name].devices)


@pytest.mark.parametrize("name", PARTS)
def test_part_on_the_row(built, name):
    ly, cell = read(built, name)
    boundary = cell.bbox_per_layer(ly.layer(*kit.BOUNDARY))
    assert boundary.bottom == 0 and boundary.left == 0
    assert boundary.height() == kit.ROW_HEIGHT
    assert boundary.width() % kit.SITE_WIDTH == 0


@pytest.mark.parametrize("name", PARTS)
def test_labels_are_the_ports(built, name):
    ly, cell = read(built, name)
    texts = [shape.text_string for shape in cell.shapes(ly.layer(*kit.METAL1_TEXT)).each() if shape.is_text()]
    assert sorted(texts) == sorted(cdl.read(CELLS / layout.PARTS_CDL)[name].ports)


@pytest.mark.parametrize("name", PARTS)
def test_devices_of_the_cdl_drawn(built, name):
    assert drawn_devices(built, name) == cdl_devices(cdl.read(CELLS / layout.PARTS_CDL), name)


# osh_nand3's nmos stack then holds gates of unequal widths
@pytest.mark.parametrize("name, old, new", [
    ("osh_inv_small", "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=840.00n", "MP0 Y A VDD VDD sg13_lv_pmos m=1 w=700.00n"),
    ("osh_nand3", "MN1 net1 B net2 VSS sg13_lv_nmos m=1 w=740.00n", "MN1 net1 B net2 VSS sg13_lv_nmos m=1 w=600.00n"),
])
def test_a_new_width_in_the_cdl_is_drawn(built, tmp_path, name, old, new):
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in CELLS.glob("*.cdl"):
        shutil.copy(path, folder)
    text = (folder / layout.PARTS_CDL).read_text()
    assert text.count(old) == 1
    (folder / layout.PARTS_CDL).write_text(text.replace(old, new))
    layout.build_part(name, tmp_path / "gds", tmp_path / "lef", folder)
    drawn = drawn_devices(tmp_path, name)
    assert drawn == cdl_devices(cdl.read(folder / layout.PARTS_CDL), name)
    assert drawn != drawn_devices(built, name)


def test_a_part_with_no_drawing_refused():
    cells = cdl.read(CELLS / layout.PARTS_CDL)
    with pytest.raises(leaf.DrawingError, match="osh_qgroup: osh/leaf.py has no drawing"):
        leaf.part(db.Layout(), "osh_qgroup", cells)
    assert layout.main(["--parts", "osh_qgroup"]) == 2


def test_a_part_missing_from_the_cdl_refused(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in CELLS.glob("*.cdl"):
        shutil.copy(path, folder)
    text = (folder / layout.PARTS_CDL).read_text()
    found = cdl.blocks(text)["osh_nand2"]
    (folder / layout.PARTS_CDL).write_text(text[:found.start()] + text[found.end():])
    with pytest.raises(leaf.DrawingError, match="osh_nand2: the CDL has no subcircuit osh_nand2"):
        layout.build_part("osh_nand2", tmp_path / "gds", tmp_path / "lef", folder)
    assert not (tmp_path / "gds").exists()


def test_parts_command(tmp_path):
    assert layout.main(["--parts", "osh_nand2", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")]) == 0
    text = (tmp_path / "lef" / "osh_nand2.lef").read_text()
    assert "CLASS CORE ;" in text and "SIZE 1.92 BY 3.78 ;" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == ["A", "B", "Y", "VDD", "VSS"]


# fillers

@pytest.mark.parametrize("name, sites", sorted(leaf.FILLERS.items()))
def test_filler_is_the_frame_alone(tmp_path, name, sites):
    layout.build_part(name, tmp_path / "gds", tmp_path / "lef", CELLS)
    ly, cell = read(tmp_path, name)
    assert cell.bbox_per_layer(ly.layer(*kit.BOUNDARY)).width() == sites * kit.SITE_WIDTH
    texts = [shape.text_string for shape in cell.shapes(ly.layer(*kit.METAL1_TEXT)).each() if shape.is_text()]
    assert sorted(texts) == ["VDD", "VSS"]
    assert cell.bbox_per_layer(ly.layer(*kit.GATPOLY)).empty()


def test_unknown_filler_refused():
    with pytest.raises(leaf.DrawingError, match="no filler of this name"):
        leaf.filler(db.Layout(), "osh_filler_3")
