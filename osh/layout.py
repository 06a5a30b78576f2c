import argparse
import sys
from pathlib import Path

import klayout.db as db

from osh import cdl, leaf, lef, library

GENERATOR = "python -m osh.layout from osh/leaf.py; edit the generator, not this file"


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
    differ = sorted(set(subckt.ports) ^ set(cell.pins))
    if differ:
        raise LayoutError(f"the pins of {name} differ from its CDL ports: {' '.join(differ)}")

    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds_dir / f"{name}.gds"), options)
    (lef_dir / f"{name}.lef").write_text(lef.write(cell, subckt.ports, GENERATOR))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m osh.layout")
    parser.add_argument("cells", nargs="*", help="cells to build (default: every row cell)")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"))
    parser.add_argument("--lef", type=Path, default=Path("build/lef"))
    parser.add_argument("--cells-dir", type=Path, default=library.CELLS)
    args = parser.parse_args(argv)

    try:
        names = args.cells or library.names(args.cells_dir, "row")
        for name in names:
            library.describe(name, args.cells_dir)
    except library.LibraryError as error:
        print(f"osh.layout: {error}", file=sys.stderr)
        return 2
    for name in names:
        try:
            build(name, args.gds, args.lef, args.cells_dir)
        except (LayoutError, cdl.CdlError, leaf.DrawingError, library.LibraryError) as error:
            print(f"osh.layout: {error}", file=sys.stderr)
            return 1
        print(f"osh.layout: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
