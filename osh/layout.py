import argparse
import sys
from pathlib import Path

import klayout.db as db

from osh import cdl, leaf, lef, library

GENERATOR = "python -m osh.layout from osh/leaf.py; edit the generator, not this file"

# the netlist that holds every part of the hardened latch
PARTS_CDL = "osh_qlat.cdl"


class LayoutError(RuntimeError):
    pass


def build(name: str, gds_dir: Path, lef_dir: Path, cells_dir: Path = library.CELLS) -> None:
    description = library.describe(name, cells_dir)
    subckt = cdl.read(cells_dir / f"{name}.cdl").get(name)
    if subckt is None:
        raise LayoutError(f"{cells_dir / name}.cdl has no subcircuit {name}")

    layout = db.Layout()
    layout.dbu = 0.001
    cell = leaf.draw(layout, description, cells_dir)
    write(layout, cell, subckt.ports, gds_dir, lef_dir)


def build_part(name: str, gds_dir: Path, lef_dir: Path, cells_dir: Path = library.CELLS) -> None:
    """A part of the hardened latch, drawn from its subcircuit in the latch's CDL."""
    cells = cdl.read(Path(cells_dir) / PARTS_CDL)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = leaf.part(layout, name, cells)
    write(layout, cell, list(cdl.RAILS) if name in leaf.FILLERS else cells[name].ports, gds_dir, lef_dir)


def write(layout: db.Layout, cell: leaf.LeafCell, ports: list, gds_dir: Path, lef_dir: Path) -> None:
    differ = sorted(set(ports) ^ set(cell.pins))
    if differ:
        raise LayoutError(f"the pins of {cell.name} differ from its CDL ports: {' '.join(differ)}")

    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds_dir / f"{cell.name}.gds"), options)
    (lef_dir / f"{cell.name}.lef").write_text(lef.write(cell, ports, GENERATOR))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m osh.layout")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every row cell, or with --parts every part)")
    parser.add_argument("--parts", action="store_true",
                        help=f"build parts of the hardened latch from cells/{PARTS_CDL} instead of row cells")
    parser.add_argument("--gds", type=Path, help="default: build/gds, or build/parts/gds with --parts")
    parser.add_argument("--lef", type=Path, help="default: build/lef, or build/parts/lef with --parts")
    parser.add_argument("--cells-dir", type=Path, default=library.CELLS)
    args = parser.parse_args(argv)
    folder = Path("build/parts") if args.parts else Path("build")
    gds_dir, lef_dir = args.gds or folder / "gds", args.lef or folder / "lef"

    if args.parts:
        names = args.cells or list(leaf.PARTS) + list(leaf.FILLERS)
        if unknown := [name for name in names if name not in leaf.PARTS and name not in leaf.FILLERS]:
            print(f"osh.layout: osh/leaf.py has no drawing of the part {' '.join(unknown)}", file=sys.stderr)
            return 2
        builder = build_part
    else:
        try:
            names = args.cells or library.names(args.cells_dir, "row")
            for name in names:
                library.describe(name, args.cells_dir)
        except library.LibraryError as error:
            print(f"osh.layout: {error}", file=sys.stderr)
            return 2
        builder = build
    for name in names:
        try:
            builder(name, gds_dir, lef_dir, args.cells_dir)
        except (LayoutError, cdl.CdlError, leaf.DrawingError, library.LibraryError) as error:
            print(f"osh.layout: {error}", file=sys.stderr)
            return 1
        print(f"osh.layout: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
