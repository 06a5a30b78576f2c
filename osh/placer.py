import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from osh import cdl, kit, leaf, library

GENERATOR = "python -m osh.placer from osh/placer.py; edit the generator, not this file"

# the leaf cells of a block, each drawn and given a LEF of its own
LEAVES = ("osh_tlce", "osh_tg", "osh_inv", "osh_inv_small", "osh_nand2", "osh_nand3", "osh_delay", "osh_minority")

# block pins on Metal2 at the edges, 0.20 um wide as rule M2.a allows and 0.50 um deep
PIN_WIDTH = 200
PIN_DEPTH = 500
METAL2_PITCH = 420


class PlacerError(ValueError):
    pass


@dataclass(frozen=True)
class Macro:
    name: str
    width: int
    height: int


@dataclass
class Leaf:
    name: str
    master: str
    nets: dict


@dataclass
class Placed:
    name: str
    master: str
    x: int
    y: int
    orient: str
    width: int
    height: int

    @property
    def box(self) -> tuple:
        return self.x, self.y, self.x + self.width, self.y + self.height

    @property
    def row(self) -> int:
        return self.y // kit.ROW_HEIGHT

    def point(self, x: int, y: int) -> tuple:
        """A point of the master, such as a label, where the block places it."""
        if self.orient in ("FN", "S"):
            x = self.width - x
        if self.orient in ("FS", "S"):
            y = self.height - y
        return self.x + x, self.y + y


@dataclass(frozen=True)
class BlockPin:
    name: str
    direction: str
    x: int
    edge: str


@dataclass
class Placement:
    design: str
    sites: int
    rows: int
    cells: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    @property
    def width(self) -> int:
        return self.sites * kit.SITE_WIDTH

    @property
    def height(self) -> int:
        return self.rows * kit.ROW_HEIGHT

    def cell(self, name: str) -> Placed:
        for placed in self.cells:
            if placed.name == name:
                return placed
        raise PlacerError(f"{self.design} places no instance {name}")


def read_lef(paths) -> dict:
    """The size of each macro of the LEF files, in nm."""
    macros = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise PlacerError(f"{path}: there is no such file")
        text = path.read_text()
        # a macro opens and ends at the start of a line, so that a property definition of MACRO or the end of a pin
        # named like a prefix of the macro is not taken for one
        for match in re.finditer(r"^MACRO[ \t]+(\S+)[ \t]*$(.*?)^END[ \t]+\1[ \t]*$", text, re.M | re.S):
            size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(2), re.M)
            if size is None:
                raise PlacerError(f"{path}: the macro {match.group(1)} has no SIZE")
            try:
                width, height = (round(float(value) * 1000) for value in size.groups())
            except ValueError:
                raise PlacerError(f"{path}: the size of {match.group(1)} is no number") from None
            macros[match.group(1)] = Macro(match.group(1), width, height)
    return macros


def flatten(cells: dict, top: str, leaves=LEAVES) -> tuple:
    """The top's ports and its leaf instances, each with its flat CDL name and the flat nets of its pins."""
    if top not in cells:
        raise PlacerError(f"the CDL has no subcircuit {top}")
    found = []

    def expand(name, nets, prefix):
        subckt = cells[name]
        local = dict(zip(subckt.ports, nets))
        if subckt.devices:
            raise PlacerError(f"{prefix.rstrip('/') or top}: {name} holds transistors and is no leaf cell")
        for instance in subckt.instances:
            if instance.cell not in cells:
                raise PlacerError(f"{prefix}{instance.name}: there is no subcircuit {instance.cell}")
            ports = cells[instance.cell].ports
            if len(ports) != len(instance.nets):
                raise PlacerError(f"{prefix}{instance.name} gives {len(instance.nets)} nets to {instance.cell}, "
                                  f"which has {len(ports)} ports")
            flat = [local.get(net, prefix + net) for net in instance.nets]
            if instance.cell in leaves:
                found.append(Leaf(prefix + instance.name, instance.cell, dict(zip(ports, flat))))
            else:
                expand(instance.cell, flat, f"{prefix}{instance.name}/")

    expand(top, cells[top].ports, "")
    return cells[top].ports, found


def nets(leaves: list) -> dict:
    """Each signal net and its (instance, pin) connections, the rails left to the router's global connection.

    A signal pin tied to a rail is refused, since the block has no tie cell and the router would leave it open.
    """
    found = {}
    for leaf in leaves:
        for pin, net in leaf.nets.items():
            if net in cdl.RAILS and pin != net:
                raise PlacerError(f"{leaf.name} ties its pin {pin} to {net}, and the block has no tie cell")
            if net not in cdl.RAILS:
                found.setdefault(net, []).append((leaf.name, pin))
    return found


# rows
# A row is a list of runs, each a list of (instance, mirrored) packed left to right, and the place of its left
# edge in sites, or 'left', 'right' or 'centre'. Mirrored means flipped about the vertical axis.

def place(design: str, sites: int, rows: list, macros: dict, leaves: list, pins: list = ()) -> Placement:
    masters = {leaf.name: leaf.master for leaf in leaves}
    placement = Placement(design, sites, len(rows), pins=list(pins))
    for number, runs in enumerate(rows):
        y = number * kit.ROW_HEIGHT
        flipped = number % 2 == 1
        for at, run in runs:
            cells = []
            for name, mirrored in run:
                if name not in masters:
                    raise PlacerError(f"{design}: row {number} places {name}, which is no leaf instance")
                macro = macros.get(masters[name])
                if macro is None:
                    raise PlacerError(f"{design}: no LEF macro {masters[name]} for {name}")
                if macro.width % kit.SITE_WIDTH:
                    raise PlacerError(f"{design}: {macro.name} is {macro.width} nm wide, no multiple of the "
                                      f"{kit.SITE_WIDTH} nm site")
                if macro.height != kit.ROW_HEIGHT:
                    raise PlacerError(f"{design}: {macro.name} is {macro.height} nm high, not one row")
                orient = {(False, False): "N", (False, True): "FN", (True, False): "FS", (True, True): "S"}[
                    (flipped, bool(mirrored))]
                cells.append((name, macro, orient))
            total = sum(macro.width // kit.SITE_WIDTH for _, macro, _ in cells)
            start = {"left": 0, "right": sites - total, "centre": (sites - total) // 2}.get(at, at)
            if not isinstance(start, int):
                raise PlacerError(f"{design}: row {number} has a run at {at}, which is no place")
            x = start
            for name, macro, orient in cells:
                placement.cells.append(Placed(name, macro.name, x * kit.SITE_WIDTH, y, orient, macro.width,
                                              kit.ROW_HEIGHT))
                x += macro.width // kit.SITE_WIDTH
    check(placement, leaves)
    return placement


def fill(placement: Placement, macros: dict) -> None:
    """Fillers in every free site of every row, widest first."""
    for row in range(placement.rows):
        taken = sorted((cell.x, cell.x + cell.width) for cell in placement.cells if cell.row == row)
        free, x = [], 0
        for left, right in taken + [(placement.width, placement.width)]:
            if left > x:
                free.append((x, left))
            x = max(x, right)
        number = 0
        for left, right in free:
            x = left
            while x < right:
                name = max((name for name, sites in leaf.FILLERS.items() if sites * kit.SITE_WIDTH <= right - x),
                           key=leaf.FILLERS.get)
                macro = macros.get(name)
                if macro is None:
                    raise PlacerError(f"{placement.design}: no LEF macro {name} for the fillers")
                placement.cells.append(Placed(f"FILLER_{row}_{number}", macro.name, x, row * kit.ROW_HEIGHT,
                                              "FS" if row % 2 else "N", macro.width, kit.ROW_HEIGHT))
                number += 1
                x += macro.width


def check(placement: Placement, leaves: list) -> None:
    """Refuse cells past the block or over each other, an instance placed twice and a leaf left out."""
    seen = set()
    for placed in placement.cells:
        if placed.name in seen:
            raise PlacerError(f"{placement.design}: {placed.name} is placed twice")
        seen.add(placed.name)
        x0, y0, x1, y1 = placed.box
        if x0 < 0 or y0 < 0 or x1 > placement.width or y1 > placement.height:
            raise PlacerError(f"{placement.design}: {placed.name} reaches past the block")
    by_row = {}
    for placed in placement.cells:
        by_row.setdefault(placed.row, []).append(placed)
    for row, placed in by_row.items():
        placed.sort(key=lambda cell: cell.x)
        for left, right in zip(placed, placed[1:]):
            if right.x < left.x + left.width:
                raise PlacerError(f"{placement.design}: {left.name} and {right.name} overlap in row {row}")
    if missing := sorted({leaf.name for leaf in leaves} - seen):
        raise PlacerError(f"{placement.design}: {' '.join(missing)} not placed")
    for pin in placement.pins:
        if pin.x % METAL2_PITCH or not 0 < pin.x < placement.width:
            raise PlacerError(f"{placement.design}: pin {pin.name} at {pin.x} nm is off the Metal2 tracks")


def write_def(placement: Placement, leaves: list) -> str:
    width, height = placement.width, placement.height
    lines = [
        f"# generated by {GENERATOR}",
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {placement.design} ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {width} {height} ) ;",
    ]
    for row in range(placement.rows):
        orient = "FS" if row % 2 else "N"
        lines.append(f"ROW ROW_{row} {kit.SITE} 0 {row * kit.ROW_HEIGHT} {orient} DO {placement.sites} BY 1 "
                     f"STEP {kit.SITE_WIDTH} 0 ;")
    lines.append(f"COMPONENTS {len(placement.cells)} ;")
    for placed in placement.cells:
        lines.append(f"- {placed.name} {placed.master} + FIXED ( {placed.x} {placed.y} ) {placed.orient} ;")
    lines.append("END COMPONENTS")
    lines.append(f"PINS {len(placement.pins)} ;")
    for pin in placement.pins:
        y, orient = (0, "N") if pin.edge == "bottom" else (height, "S")
        lines.append(f"- {pin.name} + NET {pin.name} + DIRECTION {pin.direction.upper()} + USE SIGNAL")
        lines.append(f"  + PORT + LAYER Metal2 ( {-PIN_WIDTH // 2} 0 ) ( {PIN_WIDTH // 2} {PIN_DEPTH} ) "
                     f"+ FIXED ( {pin.x} {y} ) {orient} ;")
    lines.append("END PINS")
    connections = nets(leaves)
    for pin in placement.pins:
        if pin.name not in connections:
            raise PlacerError(f"{placement.design}: pin {pin.name} reaches no leaf instance")
        connections[pin.name].insert(0, ("PIN", pin.name))
    lines.append(f"NETS {len(connections)} ;")
    for net, pins in connections.items():
        lines.append(f"- {net} " + " ".join(f"( {instance} {pin} )" for instance, pin in pins) + " ;")
    lines += ["END NETS", "END DESIGN", ""]
    return "\n".join(lines)


# osh_qlat

GROUPS = (1, 2, 3)

# the buffer set of a group, in the order of its row, and the input inverter of the output stage beside its Qg buffer
BUFFERS = ("XI1", "XN1", "XI2", "XI6", "XI7", "XR1", "XN2", "XI3", "XI4", "XI5")

SPACING = 10000

RULE = (f"The buffer set of each group stands in one row, with the input inverter of the output stage beside its Qg "
        f"buffer, and at least {SPACING / 1000:g} um from the sets of the other groups. Two TLCEs share a row only at "
        f"its two ends, and the two TLCEs of a group are never neighbours, which would mean that they abut or stand "
        f"in adjacent rows over a common span of x.")


def buffer_set(group: int) -> list:
    return [f"XCORE/XB{group}/{name}" for name in BUFFERS] + [f"XVOTE/XI{group}"]


def tlce(k: int) -> str:
    return f"XCORE/XT{k}"


def gate(k: int) -> str:
    return f"XCORE/XG{k}"


def group_of(k: int) -> int:
    return (k + 1) // 2


def qlat_rows(macros: dict, leaves: list) -> tuple:
    """The sites and rows of osh_qlat's floorplan.

    Sets 1 and 2 stand at the two ends of the bottom row and set 3 in the middle of the top row, four rows above
    them. T1 and T3 hold the ends of row 1, T4 and T2 end and begin at the middle of rows 2 and 3, and T5 and T6
    hold the ends of the top row. Each TLCE has its gate beside the end that holds X6.
    """
    masters = {leaf.name: leaf.master for leaf in leaves}

    def sites(names):
        for name in names:
            if name not in masters:
                raise PlacerError(f"osh_qlat has no leaf instance {name}")
            if masters[name] not in macros:
                raise PlacerError(f"no LEF macro {masters[name]} for {name}")
        return sum(macros[masters[name]].width for name in names) // kit.SITE_WIDTH

    sets = [sites(buffer_set(group)) for group in GROUPS]
    pair = sites([tlce(1), gate(1)])
    gap = math.ceil(SPACING / kit.SITE_WIDTH)
    width = max(sets[0] + sets[1] + gap, 2 * pair + sets[2] + 2)
    middle = width // 2
    minority = sites(["XVOTE/XM1"])

    def run(names, mirrored=False):
        return [(name, mirrored) for name in names]

    rows = [
        [("left", run(buffer_set(1))), ("right", run(buffer_set(2)))],
        [("left", [(gate(1), False), (tlce(1), True)]), ("right", [(tlce(3), False), (gate(3), False)])],
        [(middle - pair, [(tlce(4), False), (gate(4), False)]), (middle + 2, run(["XVOTE/XM1"]))],
        [(middle, [(tlce(2), False), (gate(2), False)])],
        [("left", [(gate(5), False), (tlce(5), True)]), ("centre", run(buffer_set(3))),
         ("right", [(tlce(6), False), (gate(6), False)])],
    ]
    if middle + 2 + minority > width:
        raise PlacerError("osh_qlat: the output stage does not fit in row 2")
    return width, rows


def qlat_pins(width_sites: int) -> list:
    """D, CLK and RESET_B at the middle of the bottom edge, and Q above them at the top, each on a Metal2 track."""
    middle = width_sites * kit.SITE_WIDTH // 2 // METAL2_PITCH * METAL2_PITCH
    step = 2 * METAL2_PITCH
    return [BlockPin("CLK", "input", middle - step, "bottom"), BlockPin("D", "input", middle, "bottom"),
            BlockPin("RESET_B", "input", middle + step, "bottom"), BlockPin("Q", "output", middle, "top")]


def gap(a: Placed, b: Placed) -> float:
    """The least distance between two cells, in nm."""
    ax0, ay0, ax1, ay1 = a.box
    bx0, by0, bx1, by1 = b.box
    dx = max(0, bx0 - ax1, ax0 - bx1)
    dy = max(0, by0 - ay1, ay0 - by1)
    return math.hypot(dx, dy)


def neighbours(a: Placed, b: Placed) -> bool:
    """Whether two cells abut in a row or stand in adjacent rows over a common span of x."""
    if a.row == b.row:
        return a.x + a.width == b.x or b.x + b.width == a.x
    return abs(a.row - b.row) == 1 and min(a.x + a.width, b.x + b.width) > max(a.x, b.x)


def spread(placement: Placement) -> list:
    """The breaches of RULE in a placement of osh_qlat."""
    breaches = []
    sets = {group: [placement.cell(name) for name in buffer_set(group)] for group in GROUPS}
    for group, cells in sets.items():
        if len({cell.row for cell in cells}) != 1:
            breaches.append(f"the buffer set of group {group} spans rows {sorted({cell.row for cell in cells})}")
            continue
        left, right = min(cell.x for cell in cells), max(cell.x + cell.width for cell in cells)
        others = [cell for cell in placement.cells if cell.row == cells[0].row and cell not in cells
                  and cell.x < right and cell.x + cell.width > left]
        if others:
            breaches.append(f"{others[0].name} stands inside the buffer set of group {group}")
        vote, buffer = placement.cell(f"XVOTE/XI{group}"), placement.cell(f"XCORE/XB{group}/XI5")
        if not (vote.row == buffer.row and (vote.x == buffer.x + buffer.width or buffer.x == vote.x + vote.width)):
            breaches.append(f"XVOTE/XI{group} does not stand beside the Qg buffer of group {group}")
    for first in GROUPS:
        for second in GROUPS:
            if first < second:
                least = min(gap(a, b) for a in sets[first] for b in sets[second])
                if least < SPACING:
                    breaches.append(f"the buffer sets of groups {first} and {second} stand {least / 1000:.2f} um apart")
    half = placement.width / 2
    tlces = [placement.cell(tlce(k)) for k in range(1, 7)]
    for i, a in enumerate(tlces, 1):
        for j, b in enumerate(tlces, 1):
            if i >= j:
                continue
            ends = {a.x + a.width <= half, b.x + b.width <= half} == {True, False} and \
                {a.x >= half, b.x >= half} == {True, False}
            if a.row == b.row and not ends:
                breaches.append(f"T{i} and T{j} share row {a.row} away from its ends")
            if group_of(i) == group_of(j) and neighbours(a, b):
                breaches.append(f"T{i} and T{j} of group {group_of(i)} are neighbours")
    return breaches


def qlat(cells: dict, macros: dict) -> tuple:
    """The placement of osh_qlat and its leaf instances, refused where it breaks RULE."""
    _, leaves = flatten(cells, "osh_qlat")
    width, rows = qlat_rows(macros, leaves)
    placement = place("osh_qlat", width, rows, macros, leaves, qlat_pins(width))
    if breaches := spread(placement):
        raise PlacerError("osh_qlat breaks the placement rule: " + "; ".join(breaches))
    fill(placement, macros)
    check(placement, leaves)
    return placement, leaves


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m osh.placer")
    parser.add_argument("--lef", type=Path, nargs="+", required=True, help="LEF files of the leaf cells")
    parser.add_argument("--out", type=Path, required=True, help="the DEF written")
    parser.add_argument("--cells-dir", type=Path, default=library.CELLS)
    args = parser.parse_args(argv)
    try:
        cells = cdl.read(args.cells_dir / "osh_qlat.cdl")
        placement, leaves = qlat(cells, read_lef(args.lef))
    except (PlacerError, cdl.CdlError) as error:
        print(f"osh.placer: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(write_def(placement, leaves))
    print(f"osh.placer: osh_qlat, {len(placement.cells)} cells in {placement.rows} rows of {placement.sites} sites, "
          f"{placement.width / 1000:.2f} by {placement.height / 1000:.2f} um")
    print(f"osh.placer: {RULE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
