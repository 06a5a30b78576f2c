import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from osh import cdl, kit, library, placer, qlat

GENERATOR = "OpenROAD's write_abstract_lef in flow/qlat/route.tcl, through make layout; edit the generators, not this file"

# labels of the top cell, as the leaf cells write theirs
TEXT = kit.METAL1_TEXT


class BlockError(RuntimeError):
    pass


def leaf_texts(gds_files: dict) -> dict:
    """The Metal1 text labels of each leaf cell, as {master: {text: (x, y)}}."""
    texts = {}
    for name, path in gds_files.items():
        layout = db.Layout()
        layout.read(str(path))
        cell = layout.cell(name)
        if cell is None:
            raise BlockError(f"{path} has no cell {name}")
        found = {}
        for shape in cell.shapes(layout.layer(*TEXT)).each():
            if shape.is_text():
                point = shape.text_trans.disp
                found[shape.text_string] = (point.x, point.y)
        texts[name] = found
    return texts


def read_placement(def_file: Path, macros: dict) -> placer.Placement:
    """The cells of a placed or routed DEF, with their sizes from the LEF."""
    text = Path(def_file).read_text()
    design = re.search(r"^DESIGN\s+(\S+)\s*;", text, re.M)
    area = re.search(r"^DIEAREA\s+\(\s*0\s+0\s*\)\s+\(\s*(\d+)\s+(\d+)\s*\)\s*;", text, re.M)
    components = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not (design and area and components):
        raise BlockError(f"{def_file}: no design, die area or components")
    width, height = int(area.group(1)), int(area.group(2))
    if width % kit.SITE_WIDTH or height % kit.ROW_HEIGHT:
        raise BlockError(f"{def_file}: the die of {width} by {height} nm is no whole number of sites and rows")
    placement = placer.Placement(design.group(1), width // kit.SITE_WIDTH, height // kit.ROW_HEIGHT)
    entries = [entry.strip() for entry in components.group(2).split(";") if entry.strip()]
    for entry in entries:
        match = re.fullmatch(r"-\s+(\S+)\s+(\S+)\s+\+\s+(?:FIXED|PLACED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(N|S|FN|FS)"
                             r"(?:\s+\+.*)?", entry, re.S)
        if match is None:
            raise BlockError(f"{def_file}: cannot read the component '{entry}'")
        name, master, x, y, orient = match.groups()
        if master not in macros:
            raise BlockError(f"{def_file}: no LEF macro {master} for {name}")
        macro = macros[master]
        placement.cells.append(placer.Placed(name.replace("\\", ""), master, int(x), int(y), orient,
                                             macro.width, macro.height))
    if len(entries) != int(components.group(1)):
        raise BlockError(f"{def_file}: {len(entries)} components where it counts {components.group(1)}")
    return placement


def cdl_nets(cells: dict, leaves: list) -> set:
    """The flat CDL names of the nets at the leaf cells' pins and inside them."""
    found = set()
    for leaf in leaves:
        found.update(leaf.nets.values())
        found.update(f"{leaf.name}/{net}" for net in cdl.inner_nets(cells[leaf.master]))
    return found


def label_names(ports: list, leaves: list) -> list:
    """The 42 storage nodes and the output of every buffer, gate and inverter of the block that is no pin."""
    names = [qlat.flat_name(short, "XCORE/") for short in qlat.storage_names()]
    for leaf in leaves:
        if leaf.master not in ("osh_tlce", "osh_tg") and leaf.nets["Y"] not in ports:
            names.append(leaf.nets["Y"])
    return list(dict.fromkeys(names))


def places(names: list, placement: placer.Placement, leaves: list, texts: dict, cells: dict) -> dict:
    """Each label's place on the metal of its net, at a text label of the leaf cell that holds or drives it.

    A name that is no net of the CDL is refused, and so is a storage node that no leaf cell labels.
    """
    known = cdl_nets(cells, leaves)
    where = {}
    for leaf in leaves:
        for pin, net in leaf.nets.items():
            if net in cdl.RAILS:
                continue
            # the tlce's own X6 first, then the output that drives the net
            rank = {"X6": 0, "Y": 1}.get(pin, 2)
            if net not in where or rank < where[net][0]:
                where[net] = (rank, leaf.name, pin)
        for net in cdl.inner_nets(cells[leaf.master]):
            where.setdefault(f"{leaf.name}/{net}", (3, leaf.name, net))
    found = {}
    for name in names:
        if name not in known:
            raise BlockError(f"a label names {name}, which is no net of the CDL")
        if name not in where:
            raise BlockError(f"no leaf cell holds {name}")
        _, instance, text = where[name]
        placed = placement.cell(instance)
        point = texts.get(placed.master, {}).get(text)
        if point is None:
            raise BlockError(f"{name} has no label, since {placed.master} labels no {text}")
        found[name] = placed.point(*point)
    storage = [qlat.flat_name(short, "XCORE/") for short in qlat.storage_names()]
    if missing := [name for name in storage if name not in found]:
        raise BlockError(f"the storage nodes {' '.join(missing)} have no label")
    return found


def least_distance(points: dict, names: list) -> tuple:
    """The least distance in nm between two of the named labels, and the pair."""
    best = (math.inf, ())
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            distance = math.hypot(points[a][0] - points[b][0], points[a][1] - points[b][1])
            best = min(best, (distance, (a, b)))
    return best


def stream(def_file: Path, lef_files: list, gds_files: dict, labels: dict, out: Path, library: Path = None) -> None:
    """A routed block in GDS, with the leaf cells' layouts and a Metal1 text label on each labelled net.

    A cell that gds_files does not name is taken from library, a GDS of many cells such as the kit's.
    """
    platform = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2"
    if not (platform / "sg13g2.map").is_file():
        raise BlockError(f"FLOW_HOME holds no platform ihp-sg13g2 with its layer map ({platform})")
    design = re.search(r"^DESIGN\s+(\S+)\s*;", Path(def_file).read_text(), re.M) if Path(def_file).is_file() else None
    if design is None:
        raise BlockError(f"{def_file}: no DEF with a design")

    # def with the platform's layer map
    # The map writes each DEF pin on drawing and pin purposes and its name as a text on purpose 25, where the
    # kit's deck and Magic look for it.
    technology = db.Technology()
    technology.load(str(platform / "sg13g2.lyt"))
    options = technology.load_layout_options
    config = options.lefdef_config
    config.map_file = str(platform / "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [str(platform / "lef" / "sg13g2_tech.lef")] + [str(Path(path).resolve()) for path in lef_files]
    layout = db.Layout()
    layout.read(str(def_file), options)
    top = layout.cell(design.group(1))

    # leaf layouts
    # Each GDS is read into a layout of its own and copied cell by cell, so that subcells of the same name in two
    # files are kept apart.
    shared = None
    for index in top.called_cells():
        cell = layout.cell(index)
        if cell.name.startswith("VIA_"):
            continue
        if cell.name in gds_files:
            source = db.Layout()
            source.read(str(gds_files[cell.name]))
            where = gds_files[cell.name]
        elif library is not None:
            if shared is None:
                shared = db.Layout()
                shared.read(str(library))
            source, where = shared, library
        else:
            raise BlockError(f"no GDS for the cell {cell.name}")
        drawn = source.cell(cell.name)
        if drawn is None:
            raise BlockError(f"{where} has no cell {cell.name}")
        cell.clear()
        cell.copy_tree(drawn)

    # top cell alone, with its labels
    # The LEF views that nothing places are left behind.
    result = db.Layout()
    result.dbu = layout.dbu
    block = result.create_cell(top.name)
    block.copy_tree(top)
    text = result.layer(*TEXT)
    for name, (x, y) in sorted(labels.items()):
        block.shapes(text).insert(db.Text(name, db.Trans(x, y)))
    for cell in result.each_cell():
        if cell.is_empty() and cell.cell_index() != block.cell_index():
            raise BlockError(f"the cell {cell.name} is empty")
    save = db.SaveLayoutOptions()
    save.gds2_write_timestamps = False
    save.write_context_info = False
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    result.write(str(out), save)


def abstract(text: str) -> str:
    """OpenROAD's abstract LEF, with the line that names its generator first."""
    if "CLASS BLOCK" not in text or not re.search(r"^MACRO\s+\S+", text, re.M):
        raise BlockError("the abstract LEF holds no block macro")
    return f"# generated by {GENERATOR}\n" + text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m osh.block")
    parser.add_argument("routed", type=Path, help="the routed DEF")
    parser.add_argument("--abstract", type=Path, required=True, help="the LEF that OpenROAD wrote")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="LEF files of the leaf cells")
    parser.add_argument("--gds", type=Path, nargs="+", required=True, help="GDS files of the leaf cells")
    parser.add_argument("--out-gds", type=Path, default=Path("build/gds/osh_qlat.gds"))
    parser.add_argument("--out-lef", type=Path, default=Path("build/lef/osh_qlat.lef"))
    parser.add_argument("--cells-dir", type=Path, default=library.CELLS)
    args = parser.parse_args(argv)
    try:
        cells = cdl.read(args.cells_dir / "osh_qlat.cdl")
        ports, leaves = placer.flatten(cells, "osh_qlat")
        macros = placer.read_lef(args.lef)
        placement = read_placement(args.routed, macros)
        gds_files = {path.stem: path for path in args.gds}
        points = places(label_names(ports, leaves), placement, leaves, leaf_texts(gds_files), cells)
        stream(args.routed, args.lef, gds_files, points, args.out_gds)
        if not args.abstract.is_file():
            raise BlockError(f"{args.abstract}: there is no such file")
        lef = abstract(args.abstract.read_text())
    except (BlockError, placer.PlacerError, cdl.CdlError) as error:
        print(f"osh.block: {error}", file=sys.stderr)
        return 1
    args.out_lef.parent.mkdir(parents=True, exist_ok=True)
    args.out_lef.write_text(lef)
    distance, pair = least_distance(points, [f"XCORE/X6_{k}" for k in range(1, 7)])
    print(f"osh.block: {args.out_gds}, {len(points)} labels; the nearest X6 nodes are {pair[0]} and {pair[1]}, "
          f"{distance / 1000:.2f} um apart")
    return 0


if __name__ == "__main__":
    sys.exit(main())
