from dataclasses import dataclass, field

from pathlib import Path

import klayout.db as db

from osh import cdl, kit, library

CONTACT = 160

# pin rules of the cell template
# A Via1 cut of 0.19 um with its Metal1 enclosure of 0.01 um at the sides and 0.05 um at the ends.
LANDING_WIDTH = 210
LANDING_HEIGHT = 290
METAL1_SPACING = 180


class DrawingError(ValueError):
    pass


class PinRuleError(DrawingError):
    pass


@dataclass
class Pin:
    name: str
    use: str
    direction: str
    rects: list = field(default_factory=list)
    label: tuple = (0, 0)


# lef uses of the pin roles; the others are signals
USES = {"power": "POWER", "ground": "GROUND"}


class LeafCell:
    def __init__(self, layout: db.Layout, description, sites: int):
        self.layout = layout
        self.description = description
        self.cell = layout.create_cell(description.name)
        self.name = description.name
        self.width = sites * kit.SITE_WIDTH
        self.pins: dict[str, Pin] = {}
        self.inner: dict[str, list] = {}
        self.labels: dict[str, tuple] = {}
        self._frame()

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x0, y0, x1, y1):
        self.cell.shapes(self.layer(spec)).insert(db.Box(x0, y0, x1, y1))

    def polygon(self, spec, points):
        self.cell.shapes(self.layer(spec)).insert(db.Polygon([db.Point(x, y) for x, y in points]))

    def contact(self, x, y):
        self.rect(kit.CONT, x, y, x + CONTACT, y + CONTACT)

    def contacts_column(self, x, ys):
        for y in ys:
            self.contact(x, y)

    def metal(self, net, x0, y0, x1, y1):
        # metal1 of an inner net goes through wire(), so that the lef covers it with an obstruction
        if net not in self.pins:
            raise ValueError(f"{self.name}: metal1 on {net}, which is no pin")
        self.rect(kit.METAL1, x0, y0, x1, y1)
        self.pins[net].rects.append((x0, y0, x1, y1))

    def wire(self, net, x0, y0, x1, y1):
        """Metal1 of a pin, or of an inner net, which the lef gives as an obstruction."""
        if net in self.pins:
            self.metal(net, x0, y0, x1, y1)
            return
        self.rect(kit.METAL1, x0, y0, x1, y1)
        self.inner.setdefault(net, []).append((x0, y0, x1, y1))

    def label(self, net, x, y):
        """A Metal1 text on an inner net, under its name in the CDL."""
        if net not in self.inner:
            raise ValueError(f"{self.name}: a label on {net}, which has no metal1")
        self.labels[net] = (x, y)

    def pin(self, name, label):
        """A pin at the label's place, with the direction and use that the cell's description gives it."""
        described = self.description.pin(name)
        self.pins[name] = Pin(name, USES.get(described.role, "SIGNAL"), described.direction.upper(), label=label)

    def _frame(self):
        w = self.width
        self.rect(kit.BOUNDARY, 0, 0, w, kit.ROW_HEIGHT)
        self.rect(kit.NWELL, -kit.NWELL_OVERHANG, kit.NWELL_BOTTOM, w + kit.NWELL_OVERHANG, kit.NWELL_TOP)
        self.rect(kit.PSD, -kit.PSD_OVERHANG, kit.PSD_BOTTOM, w + kit.PSD_OVERHANG, kit.PSD_TOP)
        self.rect(kit.PSD, -kit.PSD_OVERHANG, -kit.TIE_PSD_HALF, w + kit.PSD_OVERHANG, kit.TIE_PSD_HALF)

        # ties under both rails
        h = kit.ROW_HEIGHT
        self.rect(kit.ACTIV, 0, -kit.TIE_HALF, w, kit.TIE_HALF)
        self.rect(kit.ACTIV, 0, h - kit.TIE_HALF, w, h + kit.TIE_HALF)
        for x in range(160, w - 159, kit.SITE_WIDTH):
            self.contact(x, -CONTACT // 2)
            self.contact(x, h - CONTACT // 2)

        self.pin("VDD", (w // 2, h))
        self.pin("VSS", (w // 2, 0))
        self.metal("VSS", 0, -kit.RAIL_HALF, w, kit.RAIL_HALF)
        self.metal("VDD", 0, h - kit.RAIL_HALF, w, h + kit.RAIL_HALF)

    def finish(self):
        check_pins(self.name, self.width, {name: pin.rects for name, pin in self.pins.items() if pin.use == "SIGNAL"})
        pin_layer = self.layer(kit.METAL1_PIN)
        text_layer = self.layer(kit.METAL1_TEXT)
        for pin in self.pins.values():
            for box in pin.rects:
                self.cell.shapes(pin_layer).insert(db.Box(*box))
            x, y = pin.label
            self.cell.shapes(text_layer).insert(db.Text(pin.name, db.Trans(x, y)))
        for net, (x, y) in sorted(self.labels.items()):
            self.cell.shapes(text_layer).insert(db.Text(net, db.Trans(x, y)))
        return self


def landing_lines(rects: list, width: int) -> set:
    """Interior site lines on which the pin holds a Via1 landing."""
    region = db.Region([db.Box(*rect) for rect in rects]).merged()
    edges = {y for x0, y0, x1, y1 in rects for y in (y0, y1)}
    lines = set()
    for line in range(1, width // kit.SITE_WIDTH):
        x = line * kit.SITE_WIDTH
        for y in sorted(edges | {edge - LANDING_HEIGHT for edge in edges}):
            landing = db.Region(db.Box(x - LANDING_WIDTH // 2, y, x + LANDING_WIDTH // 2, y + LANDING_HEIGHT))
            if (landing - region).is_empty():
                lines.add(line)
                break
    return lines


def own_lines(lines: dict, taken: frozenset = frozenset()) -> bool:
    """Whether every pin can have a site line of its own."""
    if not lines:
        return True
    name, *rest = sorted(lines, key=lambda pin: (len(lines[pin]), pin))
    return any(own_lines({pin: lines[pin] for pin in rest}, taken | {line}) for line in lines[name] - taken)


def check_pins(cell: str, width: int, pins: dict) -> None:
    low, high = kit.RAIL_HALF + METAL1_SPACING, kit.ROW_HEIGHT - kit.RAIL_HALF - METAL1_SPACING
    lines = {}
    for name, rects in sorted(pins.items()):
        if not rects:
            raise PinRuleError(f"{cell}: pin {name} has no shape")
        for x0, y0, x1, y1 in rects:
            if x0 < 0 or x1 > width or y0 < low or y1 > high:
                raise PinRuleError(f"{cell}: pin {name} leaves the band between the rails, {low} to {high} nm")
        lines[name] = landing_lines(rects, width)
        if not lines[name]:
            raise PinRuleError(f"{cell}: pin {name} holds no Via1 landing on an interior site line")
    if not own_lines(lines):
        raise PinRuleError(f"{cell}: the pins cannot each have a site line of their own")


# device rows shared by the leaf cells
NMOS_BOTTOM, NMOS_TOP = 590, 1330
PMOS_BOTTOM, PMOS_TOP = 2060, 3180
GATE_BOTTOM, GATE_TOP = 410, 3360
NMOS_METAL = (620, 1275)
PMOS_METAL = (2080, 3160)
NMOS_CONTACTS = (670, 1065)
PMOS_CONTACTS = (2130, 2540, 2950)
DEVICE_ROWS = ((NMOS_BOTTOM, NMOS_TOP, NMOS_CONTACTS), (PMOS_BOTTOM, PMOS_TOP, PMOS_CONTACTS))


def diffusion(c: LeafCell, left: int, right: int, columns: tuple) -> None:
    for bottom, top, contacts in DEVICE_ROWS:
        c.rect(kit.ACTIV, left, bottom, right, top)
        for x in columns:
            c.contacts_column(x, contacts)


def ce2(layout: db.Layout, description) -> LeafCell:
    c = LeafCell(layout, description, 4)
    c.pin("A", (475, 1700))
    c.pin("B", (1470, 1700))
    c.pin("Y", (1030, 1700))

    # series stacks, a then b from the rails to y
    diffusion(c, 300, 1420, (370, 1190))

    # gates with pads in the gap
    c.polygon(kit.GATPOLY, [(640, GATE_BOTTOM), (770, GATE_BOTTOM), (770, GATE_TOP), (640, GATE_TOP),
                            (640, 1735), (330, 1735), (330, 1435), (640, 1435)])
    c.polygon(kit.GATPOLY, [(950, GATE_BOTTOM), (1080, GATE_BOTTOM), (1080, 1435), (1620, 1435),
                            (1620, 1735), (1080, 1735), (1080, GATE_TOP), (950, GATE_TOP)])
    c.contact(400, 1505)
    c.contact(1390, 1505)
    c.metal("A", 330, 1455, 620, 1900)
    c.metal("B", 1330, 1455, 1600, 1900)

    # sources to the rails
    c.metal("VSS", 320, 0, 580, NMOS_METAL[1])
    c.metal("VDD", 320, PMOS_METAL[0], 580, kit.ROW_HEIGHT)

    # output over the gates
    c.metal("Y", 850, NMOS_METAL[0], 1400, NMOS_METAL[1])
    c.metal("Y", 850, NMOS_METAL[0], 1150, PMOS_METAL[1])
    c.metal("Y", 850, PMOS_METAL[0], 1400, PMOS_METAL[1])
    return c.finish()


def tg(layout: db.Layout, description) -> LeafCell:
    c = LeafCell(layout, description, 5)
    c.pin("A", (960, 1700))
    c.pin("Y", (1440, 1700))
    c.pin("CLK", (1920, 1300))
    c.pin("CLKB", (480, 2100))

    diffusion(c, 730, 1540, (800, 1310))

    # one gate line cut in the gap, clk to the right and clkb to the left
    c.polygon(kit.GATPOLY, [(1070, GATE_BOTTOM), (1200, GATE_BOTTOM), (1200, 1410), (2070, 1410),
                            (2070, 1710), (1770, 1710), (1770, 1570), (1070, 1570)])
    c.polygon(kit.GATPOLY, [(330, 1750), (1200, 1750), (1200, GATE_TOP), (1070, GATE_TOP),
                            (1070, 1910), (630, 1910), (630, 2050), (330, 2050)])
    c.contact(1840, 1480)
    c.contact(400, 1820)
    c.metal("CLK", 1790, NMOS_METAL[0], 2050, PMOS_METAL[1])
    c.metal("CLKB", 350, NMOS_METAL[0], 610, PMOS_METAL[1])

    # source and drain columns across the gap, each reaching its pin's site line
    c.metal("A", 800, NMOS_METAL[0], 1065, PMOS_METAL[1])
    c.metal("Y", 1310, NMOS_METAL[0], 1545, PMOS_METAL[1])
    return c.finish()


# composed cells
# Their device rows lie as near the rails as the pSD rules let a gate stand, so that two rows of
# gate pads fit between the NMOS and PMOS Activ.
ROW_N = 480
ROW_P = 3300
MOST_N = 740
MOST_P = 1120
GATE_REACH = 180
CONTACT_GATE = 110
ACTIV_ENCLOSURE = 70
ACTIV_SPACING = 210
DRAIN_EXTENSION = 230
POLY_ACTIV = 70
POLY_SPACING = 180
PAD = 300
PAD_ENCLOSURE = 70
METAL_ENCLOSURE = 50

# between the two gates of a stack, room for the pad of one
WINDOW = 350

# gate contacts in the gap by level, the metal1 track over the pmos row, and the contacts of the rows
LEVELS = {1: 1380, 3: 1860}
TRACK = (2640, 2800)
N_RAIL_CONTACT = 550
P_RAIL_CONTACT = 3070
CONTACT_PITCH = CONTACT + 180

# an output that a track crosses in the gap joins its NMOS and PMOS drains on a poly bridge in the
# break beside it, which holds the bridge 70 nm clear of each Activ
BRIDGE_BREAK = POLY_ACTIV + PAD + POLY_ACTIV


def device(cells: dict, top: str, path: str) -> tuple:
    """(width, length) in nm of the transistor at path below top, such as XC1.MP0."""
    *instances, name = path.split(".")
    cell = top
    for step in instances:
        found = [instance for instance in cells[cell].instances if instance.name == step]
        if not found:
            raise DrawingError(f"{top}: its CDL has no instance {path}")
        cell = found[0].cell
    for item in cells[cell].devices:
        if item.name == name:
            return round(cdl.microns(item.params["w"]) * 1000), round(cdl.microns(item.params["l"]) * 1000)
    raise DrawingError(f"{top}: its CDL has no device {path}")


# the contacts of a column on its NMOS and PMOS rows, each to its rail, to a drain, or none
ROWS = {"rail": ("rail", "rail"), "output": ("drain", "drain")}


@dataclass
class Column:
    kind: str
    nmos: tuple = ()
    pmos: tuple = ()
    x: int = 0
    split: bool = False
    # a column of kind "contacts" gives its rows as ROWS does
    rows: tuple = ()
    # an NMOS drain contacted at its foot only, so that a track may pass over the row above it
    foot: bool = False
    # a drain column's lowest and highest NMOS contact edges, and its PMOS contact's; None where a row has no drain
    drains: tuple = ()

    @property
    def width(self) -> int:
        return self.nmos[1] if self.kind == "gate" else CONTACT


def strip(c: LeafCell, left: int, columns: list) -> int:
    """One diffusion strip of 'rail', 'output' and 'gate' columns from left to right on the composed rows; its
    right Activ edge.

    A gate column carries the NMOS and PMOS (width, length) that the CDL gives, and the gates of one stack
    stand a window apart. A series stack has one finger, so a device wider than its row is refused. A column of
    kind "contacts" contacts each row as its rows say, so that a parallel pair shares a drain on one row only.
    """
    x = left + ACTIV_ENCLOSURE
    for number, column in enumerate(columns):
        if number:
            x += WINDOW if column.kind == "gate" and columns[number - 1].kind == "gate" else CONTACT_GATE
        column.x = x
        x += column.width
        if column.kind == "gate":
            (wn, ln), (wp, lp) = column.nmos, column.pmos
            if ln != lp:
                raise DrawingError(f"{c.name}: a gate at {column.x} nm has NMOS and PMOS of unequal length")
            if wn > MOST_N or wp > MOST_P:
                raise DrawingError(f"{c.name}: a device {wn} or {wp} nm wide is wider than its row, and a series "
                                   f"stack is drawn with one finger")
    right = x + ACTIV_ENCLOSURE

    def height(number, row):
        near = [columns[k] for k in (number - 1, number, number + 1) if 0 <= k < len(columns)]
        return max(getattr(column, row)[0] for column in near if column.kind == "gate")

    edges = [left] + [(a.x + a.width + b.x) // 2 for a, b in zip(columns, columns[1:])] + [right]
    for number, column in enumerate(columns):
        nmos, pmos = height(number, "nmos"), height(number, "pmos")
        sides = [columns[k] for k in (number - 1, number + 1) if 0 <= k < len(columns) and columns[k].kind == "gate"]
        widths = {(side.nmos[0], side.pmos[0]) for side in sides}
        if column.kind != "gate" and len(sides) == 2 and len(widths) == 2:
            stepped(c, edges[number], edges[number + 1], *sides)
            nmos, pmos = min(side.nmos[0] for side in sides), min(side.pmos[0] for side in sides)
        else:
            c.rect(kit.ACTIV, edges[number], ROW_N, edges[number + 1], ROW_N + nmos)
            c.rect(kit.ACTIV, edges[number], ROW_P - pmos, edges[number + 1], ROW_P)
        if column.kind == "gate" and column.split:
            split_gate(c, column)
        elif column.kind == "gate":
            c.rect(kit.GATPOLY, column.x, ROW_N - GATE_REACH, column.x + column.width, ROW_P + GATE_REACH)
        else:
            contact_column(c, column, nmos, pmos)
    return right


def stepped(c: LeafCell, left: int, right: int, before: Column, after: Column) -> None:
    """The rows of a contact column between gates of unequal widths, its contacts within the narrower.

    A row steps 0.23 um from its wider gate, which keeps that gate's drain extension of Act.c, and so stands 0.15 um
    from the narrower gate, past the 0.07 um of Gat.d. A step midway would break both.
    """
    for row, edge, sign in (("nmos", ROW_N, 1), ("pmos", ROW_P, -1)):
        first, second = getattr(before, row)[0], getattr(after, row)[0]
        step = before.x + before.width + DRAIN_EXTENSION if first > second else after.x - DRAIN_EXTENSION
        for x0, x1, width in ((left, step, first), (step, right, second)):
            c.rect(kit.ACTIV, x0, min(edge, edge + sign * width), x1, max(edge, edge + sign * width))


def contact_column(c: LeafCell, column: Column, nmos: int, pmos: int) -> None:
    """The contacts of a column on rows of the heights given, with the straps of its rails."""
    below, above = column.rows or ROWS[column.kind]
    x = column.x
    drains = [None] * 4
    if below == "rail":
        c.contact(x, N_RAIL_CONTACT)
        c.metal("VSS", x, 0, x + CONTACT, N_RAIL_CONTACT + CONTACT + METAL_ENCLOSURE)
    elif below == "drain":
        places = list(range(ROW_N + nmos - ACTIV_ENCLOSURE - CONTACT, N_RAIL_CONTACT - 1, -CONTACT_PITCH))
        if not places:
            raise DrawingError(f"{c.name}: an NMOS {nmos} nm wide has no room for a drain contact")
        if column.foot:
            places = places[-1:]
        for y in places:
            c.contact(x, y)
        drains[:2] = places[-1], places[0] + CONTACT
    if above == "rail":
        c.contact(x, P_RAIL_CONTACT)
        c.metal("VDD", x, P_RAIL_CONTACT - METAL_ENCLOSURE, x + CONTACT, kit.ROW_HEIGHT)
    elif above == "drain":
        y = ROW_P - pmos + ACTIV_ENCLOSURE
        c.contact(x, y)
        drains[2:] = y, y + CONTACT
    column.drains = tuple(drains)


def split_gate(c: LeafCell, column: Column) -> None:
    """A gate column cut in the gap, the NMOS line up to the lower pads and the PMOS line down from the upper."""
    x, length = column.x, column.width
    c.rect(kit.GATPOLY, x, ROW_N - GATE_REACH, x + length, LEVELS[1] - PAD_ENCLOSURE + PAD)
    c.rect(kit.GATPOLY, x, LEVELS[3] - PAD_ENCLOSURE, x + length, ROW_P + GATE_REACH)


def pad(c: LeafCell, net: str, column: Column, side: str, level: int, across: bool = True) -> tuple:
    """A poly pad on the left or right of a gate at a level of the gap, with its contact and the Metal1 over it,
    which encloses the contact across or, beside a drain column, along the gate; the contact's corner."""
    left = column.x + column.width - PAD if side == "left" else column.x
    y = LEVELS[level]
    c.rect(kit.GATPOLY, left, y - PAD_ENCLOSURE, left + PAD, y - PAD_ENCLOSURE + PAD)
    x = left + PAD_ENCLOSURE
    c.contact(x, y)
    if across:
        c.wire(net, x - METAL_ENCLOSURE, y, x + CONTACT + METAL_ENCLOSURE, y + CONTACT)
    else:
        c.wire(net, x, y - METAL_ENCLOSURE, x + CONTACT, y + CONTACT + METAL_ENCLOSURE)
    return x, y


def wall(c: LeafCell, net: str, column: Column, top: int = 0) -> None:
    """Metal1 from the NMOS to the PMOS drains of an output column, straight across the gap."""
    low, _, _, high = column.drains
    c.wire(net, column.x, low - METAL_ENCLOSURE, column.x + CONTACT, max(top, high + METAL_ENCLOSURE))


def bridged(c: LeafCell, net: str, column: Column, centre: int) -> int:
    """The drains of an output column joined on a poly bridge centred at x = centre in the break, so that the
    gap above the column is free; the x of the bridge's contacts."""
    low, upper, top, high = column.drains
    c.rect(kit.GATPOLY, centre - PAD // 2, low - PAD_ENCLOSURE, centre + PAD // 2, high + PAD_ENCLOSURE)
    x = centre - CONTACT // 2
    c.contact(x, low)
    c.contact(x, top)
    c.wire(net, column.x, low - METAL_ENCLOSURE, column.x + CONTACT, upper + METAL_ENCLOSURE)
    c.wire(net, column.x, top - METAL_ENCLOSURE, column.x + CONTACT, high + METAL_ENCLOSURE)
    reach = min(column.x, x), max(column.x, x) + CONTACT
    c.wire(net, reach[0], low - METAL_ENCLOSURE, reach[1], low + CONTACT + METAL_ENCLOSURE)
    c.wire(net, reach[0], top - METAL_ENCLOSURE, reach[1], high + METAL_ENCLOSURE)
    return x


def landing(line: int, bottom: int, height: int = LANDING_HEIGHT) -> tuple:
    """A Via1 landing on the site line given, from bottom up."""
    x = line * kit.SITE_WIDTH
    return x - LANDING_WIDTH // 2, bottom, x + LANDING_WIDTH // 2, bottom + height


def near_line(x: int) -> int:
    return round(x / kit.SITE_WIDTH)


def signals(c: LeafCell) -> None:
    """A pin for each port that the frame does not draw, placed later by its landing."""
    for net in c.description.ports:
        if net not in c.pins:
            c.pin(net, (0, 0))


def land(c: LeafCell, net: str, line: int, rect: tuple, at: int) -> None:
    """Metal1 of a pin that holds its landing on the site line given, and its label on that line at the height
    given."""
    c.wire(net, *rect)
    c.pins[net].label = (line * kit.SITE_WIDTH, at)


def tlce(layout: db.Layout, description, cells: dict) -> LeafCell:
    c = LeafCell(layout, description, SITES_TLCE)
    name = description.name

    def stack(instance, count):
        return [Column("gate", device(cells, name, f"{instance}.MN{k}"), device(cells, name, f"{instance}.MP{k}"))
                for k in range(count)]

    # c1 mirrored beside c2 on one rail column
    a1, b1 = stack("XC1", 2)
    b2, c2 = stack("XC2", 2)
    x1, rail, x2 = Column("output"), Column("rail"), Column("output")
    right = strip(c, 300, [x1, b1, a1, rail, b2, c2, x2])

    # c4 and c3, each output on a bridge in the break after it
    x1g, x2g = stack("XC4", 2)
    x4 = Column("output")
    right = strip(c, right + ACTIV_SPACING, [Column("rail"), x1g, x2g, x4])
    bridge4 = bridged(c, "X4", x4, right + BRIDGE_BREAK // 2)
    d, e = stack("XC3", 2)
    x3 = Column("output")
    right = strip(c, right + BRIDGE_BREAK, [Column("rail"), d, e, x3])
    bridge3 = bridged(c, "X3", x3, right + BRIDGE_BREAK // 2)

    # c5, the inverter, and c6 mirrored, with the bridges of y and x6 in one break
    x2g5, x3g5 = stack("XC5", 2)
    x5 = Column("output")
    right = strip(c, right + BRIDGE_BREAK, [Column("rail"), x2g5, x3g5, x5])
    inverter = stack("XI1", 1)[0]
    y = Column("output")
    right = strip(c, right + ACTIV_SPACING, [Column("rail"), inverter, y])
    bridged(c, "Y", y, right + BRIDGE_BREAK // 2)
    clk, x4g, x5g = stack("XC6", 3)
    clk.split = True
    x6 = Column("output")
    left = right + 2 * BRIDGE_BREAK - 2 * POLY_ACTIV + POLY_SPACING
    right = strip(c, left, [x6, x5g, x4g, clk, Column("rail")])
    bridged(c, "X6", x6, left - BRIDGE_BREAK // 2)

    # 0.2 um clear of the cell's edge, as the strip begins 0.3 um in
    if right + 200 > c.width:
        raise DrawingError(f"{name}: the parts reach {right} nm, past the cell's {c.width} nm")
    signals(c)

    # inputs of c1 and c2
    bx, by = pad(c, "B", b1, "right", 3, across=False)
    right_b, _ = pad(c, "B", b2, "left", 3)
    c.wire("B", bx, by, right_b + CONTACT, by + CONTACT)
    line = near_line(bx + CONTACT // 2)
    land(c, "B", line, landing(line, by), by + LANDING_HEIGHT // 2)
    ax, ay = pad(c, "A", a1, "right", 1)
    line = near_line(ax + CONTACT // 2)
    land(c, "A", line, (ax - METAL_ENCLOSURE, ay + CONTACT - LANDING_HEIGHT, landing(line, 0)[2], ay + CONTACT), ay)
    cx, cy = pad(c, "C", c2, "left", 1, across=False)
    line = near_line(cx + CONTACT // 2)
    land(c, "C", line, (landing(line, 0)[0], cy + CONTACT - LANDING_HEIGHT, cx + CONTACT, cy + CONTACT), cy)

    # x1 over the pmos row to c4
    wall(c, "X1", x1, TRACK[1])
    px, py = pad(c, "X1", x1g, "left", 3)
    c.wire("X1", x1.x, TRACK[0], px + CONTACT, TRACK[1])
    c.wire("X1", px, py, px + CONTACT, TRACK[1])
    c.label("X1", x1.x + CONTACT // 2, TRACK[0] + CONTACT // 2)

    # x2 along the lower pads to c4 and c5
    wall(c, "X2", x2)
    pad(c, "X2", x2g, "left", 1)
    px, py = pad(c, "X2", x2g5, "left", 1)
    c.wire("X2", x2.x, py, px + CONTACT, py + CONTACT)
    c.label("X2", x2.x + CONTACT // 2, py + CONTACT // 2)

    # x4 over the pmos row to c6
    c.wire("X4", x4.x, x4.drains[2], x4.x + CONTACT, TRACK[1])
    px, py = pad(c, "X4", x4g, "left", 3)
    c.wire("X4", x4.x, TRACK[0], px + CONTACT, TRACK[1])
    c.wire("X4", px, py, px + CONTACT, TRACK[1])
    c.label("X4", bridge4 + CONTACT // 2, x4.drains[0] + CONTACT // 2)

    # inputs of c3
    # The pin of d reaches down as far as the x2 wire allows, so that the router can set its via below e's. Level
    # with e's on the next line, the two vias left OpenROAD no valid access pattern at some offsets.
    for net, gate, bottom in (("D", d, LEVELS[1] + CONTACT + METAL1_SPACING), ("E", e, LEVELS[3])):
        px, py = pad(c, net, gate, "left", 3)
        line = near_line(px + CONTACT // 2)
        c.wire(net, px, py, px + CONTACT, py + CONTACT)
        land(c, net, line, (min(px, landing(line, 0)[0]), bottom, max(px + CONTACT, landing(line, 0)[2]),
                            TRACK[0] - METAL1_SPACING), py + CONTACT)

    # x3 along the upper pads to c5
    px, py = pad(c, "X3", x3g5, "left", 3, across=False)
    c.wire("X3", bridge3, py, px + CONTACT, py + CONTACT)
    c.wire("X3", bridge3, py, bridge3 + CONTACT, x3.drains[2])
    c.label("X3", bridge3 + CONTACT // 2, x3.drains[0] + CONTACT // 2)

    # x5 along the lower pads, under the inverter and both bridges, to c6
    wall(c, "X5", x5)
    px, py = pad(c, "X5", x5g, "left", 1)
    c.wire("X5", x5.x, py, px + CONTACT, py + CONTACT)
    c.label("X5", x5.x + CONTACT // 2, py + CONTACT // 2)

    # x6 along the upper pads to the inverter, and y
    px, py = pad(c, "X6", inverter, "right", 3)
    c.wire("X6", px, py, x6.x + CONTACT, py + CONTACT)
    c.wire("X6", x6.x, py, x6.x + CONTACT, x6.drains[2])
    line = (x6.x + CONTACT - LANDING_WIDTH // 2) // kit.SITE_WIDTH
    land(c, "X6", line, landing(line, py + CONTACT - LANDING_HEIGHT), py)
    line = -(-(y.x - 65) // kit.SITE_WIDTH)
    low = y.drains[0] - METAL_ENCLOSURE
    land(c, "Y", line,
         (min(y.x, landing(line, 0)[0]), low, max(y.x + CONTACT, landing(line, 0)[2]), low + LANDING_HEIGHT),
         low + LANDING_HEIGHT // 2)

    # clocks of c6
    px, py = pad(c, "CLK", clk, "right", 3)
    line = near_line(px + CONTACT // 2)
    land(c, "CLK", line, (px, py, landing(line, 0)[2], py + LANDING_HEIGHT), py + CONTACT)
    px, py = pad(c, "CLKB", clk, "right", 1)
    line = near_line(px + CONTACT // 2) - 1
    land(c, "CLKB", line, (landing(line, 0)[0], py + CONTACT - LANDING_HEIGHT, px + CONTACT, py + CONTACT), py)

    return c.finish()


SITES_TLCE = 24


def draw(layout: db.Layout, description, folder: Path = library.CELLS) -> LeafCell:
    """The row cell of a description, drawn by the function that the description names."""
    drawing = DRAWINGS.get(description.drawing)
    if description.kind != "row" or drawing is None:
        raise DrawingError(f"{description.name}: the description names no drawing of a row cell in osh/leaf.py")
    if drawing in COMPOSED:
        try:
            cells = cdl.read(Path(folder) / f"{description.name}.cdl")
        except cdl.CdlError as error:
            raise DrawingError(str(error)) from None
        return drawing(layout, description, cells)
    return drawing(layout, description)


DRAWINGS = {"ce2": ce2, "tg": tg, "tlce": tlce}
COMPOSED = (tlce,)


# parts of the hardened latch
# They have no description file. Each is drawn from its subcircuit in cells/osh_qlat.cdl on the composed rows.

ROLES = {"Y": ("output", "output"), "VDD": ("inout", "power"), "VSS": ("inout", "ground")}

# a pin that holds one landing and little else is drawn this tall, for the least Metal1 area of 0.09 um2
PIN_HEIGHT = 430

# the least room between a part's Activ and its cell's edge, as the kit's cells keep it
EDGE = 110


@dataclass
class Part:
    name: str
    pins: list

    @property
    def ports(self) -> list:
        return [pin.name for pin in self.pins]

    def pin(self, name: str) -> library.Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise DrawingError(f"{self.name} has no port {name}")


def described(subckt: cdl.Subckt) -> Part:
    """A part's description from its subcircuit: Y an output, the rails, and every other port an input."""
    return Part(subckt.name, [library.Pin(port, *ROLES.get(port, ("input", "data"))) for port in subckt.ports])


def gate(c: LeafCell, cells: dict, number: int) -> Column:
    """The gate column of the devices MN and MP of one number."""
    return Column("gate", device(cells, c.name, f"MN{number}"), device(cells, c.name, f"MP{number}"))


def inside(c: LeafCell, right: int) -> None:
    if right + EDGE > c.width:
        raise DrawingError(f"{c.name}: the devices reach {right} nm, past the {c.width - EDGE} nm that the cell allows")


def inverter(layout: db.Layout, description, cells: dict) -> LeafCell:
    c = LeafCell(layout, description, 3)
    signals(c)

    # the strip begins where the pad of a reaches the landing on the first line
    a, y = gate(c, cells, 0), Column("output")
    inside(c, strip(c, 185, [Column("rail"), a, y]))
    wall(c, "Y", y)
    _, ay = pad(c, "A", a, "left", 1, across=False)
    land(c, "A", 1, landing(1, ay + CONTACT + METAL_ENCLOSURE - PIN_HEIGHT, PIN_HEIGHT), ay)
    land(c, "Y", 2, landing(2, LEVELS[3]), LEVELS[3] + CONTACT // 2)
    return c.finish()


def nand2(layout: db.Layout, description, cells: dict) -> LeafCell:
    c = LeafCell(layout, description, 4)
    signals(c)

    # the pmos pair shares its drain in the middle, and the end column joins the nmos drain to the pmos rail
    b, a = gate(c, cells, 1), gate(c, cells, 0)
    shared, end = Column("contacts", rows=("", "drain")), Column("contacts", rows=("drain", "rail"))
    inside(c, strip(c, 160, [Column("rail"), b, shared, a, end]))

    # y along the upper pads, over a
    top = LEVELS[3] + CONTACT
    c.wire("Y", shared.x, LEVELS[3], shared.x + CONTACT, shared.drains[3] + METAL_ENCLOSURE)
    c.wire("Y", shared.x, LEVELS[3], end.x + CONTACT, top)
    c.wire("Y", end.x, end.drains[0] - METAL_ENCLOSURE, end.x + CONTACT, top)
    land(c, "Y", 3, landing(3, LEVELS[3]), LEVELS[3] + CONTACT // 2)

    # b on its pad, a down the nmos stack to the foot of the band
    # The pin of a reaches so far that the router can set its via below b's. Level with b's on the next line, the
    # two vias left OpenROAD no valid access pattern at some offsets.
    _, py = pad(c, "B", b, "left", 1, across=False)
    land(c, "B", 1, landing(1, py + CONTACT + METAL_ENCLOSURE - PIN_HEIGHT, PIN_HEIGHT), py)
    _, py = pad(c, "A", a, "left", 1, across=False)
    foot = kit.RAIL_HALF + METAL1_SPACING
    land(c, "A", 2, landing(2, foot, py + CONTACT + METAL_ENCLOSURE - foot), py)
    return c.finish()


def nand3(layout: db.Layout, description, cells: dict) -> LeafCell:
    c = LeafCell(layout, description, 5)
    signals(c)

    # the pmos share a drain and a rail between the gates, over the nmos stack
    gc, gb, ga = gate(c, cells, 2), gate(c, cells, 1), gate(c, cells, 0)
    shared, rail, y = Column("contacts", rows=("", "drain")), Column("contacts", rows=("", "rail")), Column("output")
    inside(c, strip(c, 160, [Column("rail"), gc, shared, gb, rail, ga, y]))

    # y along the upper pads, over b and a
    wall(c, "Y", y)
    c.wire("Y", shared.x, LEVELS[3], shared.x + CONTACT, shared.drains[3] + METAL_ENCLOSURE)
    c.wire("Y", shared.x, LEVELS[3], y.x + CONTACT, LEVELS[3] + CONTACT)
    land(c, "Y", 4, landing(4, LEVELS[3]), LEVELS[3] + CONTACT // 2)

    for net, column, line in (("C", gc, 1), ("B", gb, 2), ("A", ga, 3)):
        _, py = pad(c, net, column, "left", 1, across=False)
        land(c, net, line, landing(line, py + CONTACT + METAL_ENCLOSURE - PIN_HEIGHT, PIN_HEIGHT), py)
    return c.finish()


def delay(layout: db.Layout, description, cells: dict) -> LeafCell:
    c = LeafCell(layout, description, 8)
    signals(c)

    # two pairs of stages, each pair on one rail column
    first, second, third, fourth = (gate(c, cells, number) for number in range(4))
    net1, net2, net3, y = (Column("output") for _ in range(4))
    right = strip(c, 125, [net1, first, Column("rail"), second, net2])
    inside(c, strip(c, right + ACTIV_SPACING, [net3, third, Column("rail"), fourth, y]))

    # a along the upper pads to the second line
    ax, ay = pad(c, "A", first, "right", 3, across=False)
    bottom = ay - METAL_ENCLOSURE
    land(c, "A", 2, (ax, bottom, landing(2, 0)[2], bottom + LANDING_HEIGHT), ay + CONTACT // 2)

    # net1 and net3 along the lower pads
    wall(c, "net1", net1)
    px, py = pad(c, "net1", second, "right", 1)
    c.wire("net1", net1.x, py, px + CONTACT + METAL_ENCLOSURE, py + CONTACT)
    wall(c, "net3", net3)
    px, py = pad(c, "net3", fourth, "left", 1, across=False)
    c.wire("net3", net3.x, py, px + CONTACT, py + CONTACT)

    # net2 over the pmos row of net3, which stands higher than TRACK as the inner stages' pmos are narrower, and
    # down over the long gate of the third stage to its pad
    bottom = max(net2.drains[3], net3.drains[3]) + METAL_ENCLOSURE + METAL1_SPACING
    wall(c, "net2", net2, bottom + CONTACT)
    px, py = pad(c, "net2", third, "right", 3, across=False)
    c.wire("net2", net2.x, bottom, px + CONTACT, bottom + CONTACT)
    c.wire("net2", px, py, px + CONTACT, bottom + CONTACT)

    # y on the last line, beside the wall
    wall(c, "Y", y)
    line = c.width // kit.SITE_WIDTH - 1
    bottom = LEVELS[3] - METAL_ENCLOSURE
    land(c, "Y", line, (landing(line, 0)[0], bottom, y.x + CONTACT, bottom + LANDING_HEIGHT), LEVELS[3])
    return c.finish()


def minority(layout: db.Layout, description, cells: dict) -> LeafCell:
    c = LeafCell(layout, description, 8)
    signals(c)

    # c with its pmos and nmos stack nodes on the left, and the two stacks of a and b on the right, the parallel
    # pair of a and b on the far side of their shared rail
    ga, gb, gc, ga2, gb2 = (gate(c, cells, number) for number in (0, 1, 4, 2, 3))
    node, y = Column("output"), Column("output", foot=True)
    right = strip(c, 140, [node, gc, y])
    y2, rail, node2 = Column("output", foot=True), Column("rail"), Column("output")
    inside(c, strip(c, right + BRIDGE_BREAK, [y2, gb, ga, rail, ga2, node2, gb2, Column("rail")]))

    # y on one bridge between the strips
    bridge = bridged(c, "Y", y, right + BRIDGE_BREAK // 2)
    low, upper, top, high = y2.drains
    c.wire("Y", bridge, low - METAL_ENCLOSURE, y2.x + CONTACT, upper + METAL_ENCLOSURE)
    c.wire("Y", bridge, top - METAL_ENCLOSURE, y2.x + CONTACT, high + METAL_ENCLOSURE)
    land(c, "Y", 2, landing(2, high + METAL_ENCLOSURE - LANDING_HEIGHT), top)

    # the stack nodes, net4 over the nmos row, which the drains of y leave free as they are contacted at the foot,
    # and net2 over the pmos row
    nmos = node.drains[1] + METAL_ENCLOSURE
    for column in (node, node2):
        c.wire("net4", column.x, column.drains[0] - METAL_ENCLOSURE, column.x + CONTACT, nmos)
        c.wire("net2", column.x, column.drains[2] - METAL_ENCLOSURE, column.x + CONTACT, TRACK[1])
    c.wire("net4", node.x, nmos - CONTACT, node2.x + CONTACT, nmos)
    c.wire("net2", node.x, TRACK[0], node2.x + CONTACT, TRACK[1])

    # c on the first line
    _, py = pad(c, "C", gc, "left", 1)
    land(c, "C", 1, landing(1, py, PIN_HEIGHT), py + CONTACT // 2)

    # b along the upper pads
    bx, by = pad(c, "B", gb, "left", 3)
    ex, _ = pad(c, "B", gb2, "left", 3)
    c.wire("B", bx - METAL_ENCLOSURE, by, ex + CONTACT + METAL_ENCLOSURE, by + CONTACT)
    land(c, "B", 4, landing(4, by + CONTACT - LANDING_HEIGHT), by + CONTACT // 2)

    # a on a poly bar across the shared rail, under b
    y0 = LEVELS[1] - PAD_ENCLOSURE
    c.rect(kit.GATPOLY, ga.x, y0, ga2.x + ga2.width, y0 + PAD)
    c.contact(rail.x, LEVELS[1])
    line = near_line(rail.x + CONTACT // 2)
    c.wire("A", landing(line, 0)[0], LEVELS[1], node2.x - METAL1_SPACING, LEVELS[1] + CONTACT)
    land(c, "A", line, landing(line, LEVELS[1]), LEVELS[1] + CONTACT // 2)
    return c.finish()


PARTS = {"osh_inv": inverter, "osh_inv_small": inverter, "osh_nand2": nand2, "osh_nand3": nand3, "osh_delay": delay,
         "osh_minority": minority}


# fillers of a block's free sites, the frame alone with its ties
FILLERS = {f"osh_filler_{sites}": sites for sites in (1, 2, 4, 8)}


def filler(layout: db.Layout, name: str) -> LeafCell:
    if name not in FILLERS:
        raise DrawingError(f"{name}: osh/leaf.py has no filler of this name")
    rails = [library.Pin(port, *ROLES[port]) for port in cdl.RAILS]
    return LeafCell(layout, Part(name, rails), FILLERS[name]).finish()


def part(layout: db.Layout, name: str, cells: dict) -> LeafCell:
    """A part of the hardened latch, drawn from its subcircuit in the cells that cdl.read() gives."""
    if name in FILLERS:
        return filler(layout, name)
    drawing = PARTS.get(name)
    if drawing is None:
        raise DrawingError(f"{name}: osh/leaf.py has no drawing of this part")
    if name not in cells:
        raise DrawingError(f"{name}: the CDL has no subcircuit {name}")
    return drawing(layout, described(cells[name]), cells)
