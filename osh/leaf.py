from dataclasses import dataclass, field

import klayout.db as db

from osh import kit

CONTACT = 160


@dataclass
class Pin:
    name: str
    use: str
    direction: str
    rects: list = field(default_factory=list)
    label: tuple = (0, 0)


class LeafCell:
    def __init__(self, layout: db.Layout, name: str, sites: int):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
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

    def pin(self, name, direction, label, use="SIGNAL"):
        self.pins[name] = Pin(name, use, direction, label=label)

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

        self.pin("VDD", "INOUT", (w // 2, h), use="POWER")
        self.pin("VSS", "INOUT", (w // 2, 0), use="GROUND")
        self.metal("VSS", 0, -kit.RAIL_HALF, w, kit.RAIL_HALF)
        self.metal("VDD", 0, h - kit.RAIL_HALF, w, h + kit.RAIL_HALF)

    def finish(self):
        pin_layer = self.layer(kit.METAL1_PIN)
        text_layer = self.layer(kit.METAL1_TEXT)
        for pin in self.pins.values():
            for box in pin.rects:
                self.cell.shapes(pin_layer).insert(db.Box(*box))
            x, y = pin.label
            self.cell.shapes(text_layer).insert(db.Text(pin.name, db.Trans(x, y)))
        return self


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


def ce2(layout: db.Layout) -> LeafCell:
    c = LeafCell(layout, "osh_ce2", 4)
    c.pin("A", "INPUT", (475, 1700))
    c.pin("B", "INPUT", (1470, 1700))
    c.pin("Y", "OUTPUT", (1030, 1700))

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
    c.metal("B", 1340, 1455, 1600, 1900)

    # sources to the rails
    c.metal("VSS", 320, 0, 580, NMOS_METAL[1])
    c.metal("VDD", 320, PMOS_METAL[0], 580, kit.ROW_HEIGHT)

    # output over the gates
    c.metal("Y", 900, NMOS_METAL[0], 1400, NMOS_METAL[1])
    c.metal("Y", 900, NMOS_METAL[0], 1160, PMOS_METAL[1])
    c.metal("Y", 900, PMOS_METAL[0], 1400, PMOS_METAL[1])
    return c.finish()


def tg(layout: db.Layout) -> LeafCell:
    c = LeafCell(layout, "osh_tg", 4)
    c.pin("A", "INPUT", (690, 1700))
    c.pin("Y", "OUTPUT", (1200, 1700))
    c.pin("CLK", "INPUT", (1640, 1300))
    c.pin("CLKB", "INPUT", (250, 2100))

    diffusion(c, 540, 1350, (610, 1120))

    # one gate line cut in the gap, clk to the right and clkb to the left
    c.polygon(kit.GATPOLY, [(880, GATE_BOTTOM), (1010, GATE_BOTTOM), (1010, 1410), (1790, 1410),
                            (1790, 1710), (1490, 1710), (1490, 1570), (880, 1570)])
    c.polygon(kit.GATPOLY, [(100, 1750), (1010, 1750), (1010, GATE_TOP), (880, GATE_TOP),
                            (880, 1910), (400, 1910), (400, 2050), (100, 2050)])
    c.contact(1560, 1480)
    c.contact(170, 1820)
    c.metal("CLK", 1510, 900, 1770, 2200)
    c.metal("CLKB", 120, 1300, 380, 2600)

    # source and drain columns across the gap
    c.metal("A", 560, NMOS_METAL[0], 820, PMOS_METAL[1])
    c.metal("Y", 1070, NMOS_METAL[0], 1330, PMOS_METAL[1])
    return c.finish()


CELLS = {"osh_ce2": ce2, "osh_tg": tg}
