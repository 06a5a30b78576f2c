from dataclasses import dataclass, field

import klayout.db as db

from osh import kit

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
        # the lef has no obstructions yet, so all metal1 belongs to a pin
        if net not in self.pins:
            raise ValueError(f"{self.name}: metal1 on {net}, which is no pin")
        self.rect(kit.METAL1, x0, y0, x1, y1)
        self.pins[net].rects.append((x0, y0, x1, y1))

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


def draw(layout: db.Layout, description) -> LeafCell:
    """The row cell of a description, drawn by the function that the description names."""
    drawing = DRAWINGS.get(description.drawing)
    if description.kind != "row" or drawing is None:
        raise DrawingError(f"{description.name}: the description names no drawing of a row cell in osh/leaf.py")
    return drawing(layout, description)


DRAWINGS = {"ce2": ce2, "tg": tg}
