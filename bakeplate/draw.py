"""klayout.db helpers for placing unit devices and drawing wires, taps and labels."""

from dataclasses import dataclass

import klayout.db as db

from bakeplate import rules
from bakeplate.rules import LAYERS

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


def box_of(dbox):
    return Box(dbox.left * DBU, dbox.bottom * DBU, dbox.right * DBU, dbox.top * DBU)


class Canvas:
    """One layout with a top cell, drawn in um."""

    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)
        self.devices = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, box):
        self.top.shapes(self.layer(name)).insert(
            db.Box(nm(box.x0), nm(box.y0), nm(box.x1), nm(box.y1)))
        return box

    def label(self, name, text, x, y):
        self.top.shapes(self.layer(name)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def pin(self, metal, text, box):
        self.label(f"{metal}.label", text, box.cx, box.cy)
        self.rect(f"{metal}.pin", box)

    def device(self, gds):
        """Copy the one device cell of a generator GDS into this layout."""
        key = str(gds)
        if key in self.devices:
            return self.devices[key]
        source = db.Layout()
        source.read(key)
        leaves = [cell for cell in source.each_cell() if cell.child_cells() == 0]
        if len(leaves) != 1:
            raise ValueError(f"{gds}: expected one device cell, found {len(leaves)}")
        cell = self.layout.create_cell(leaves[0].name)
        cell.copy_shapes(leaves[0])
        self.devices[key] = cell
        return cell

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))

    def shapes(self, cell, name):
        """Boxes of one layer of a cell, in the cell's own um."""
        found = []
        for shape in cell.shapes(self.layer(name)).each():
            found.append(box_of(shape.bbox()))
        return found

    def write(self, path):
        self.layout.write(str(path))

    # contacts and taps

    def contact_row(self, cut, size, space, x0, x1, cy):
        """A row of square cuts centred on cy, spread evenly over x0..x1."""
        count = max(1, int((x1 - x0 + space) // (size + space)))
        pitch = 0 if count == 1 else rules.snap((x1 - x0 - size) / (count - 1), up=False)
        start = rules.snap((x0 + x1) / 2 - ((count - 1) * pitch + size) / 2, up=False)
        for index in range(count):
            left = start + index * pitch
            self.rect(cut, Box(left, cy - size / 2, left + size, cy + size / 2))

    def tap_strip(self, kind, x0, x1, y0):
        """A substrate (p) or well (n) tap strip from x0 to x1 with its bottom edge at y0.

        Returns the met1 strip and the implant box.
        """
        tap_height = rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON
        tap = self.rect("tap", Box(x0, y0, x1, y0 + tap_height))
        cy = tap.cy
        inner = x0 + rules.TAP_ENCLOSE_LICON
        self.contact_row("licon", rules.LICON_SIZE, rules.LICON_SPACE,
                         inner, x1 - rules.TAP_ENCLOSE_LICON, cy)
        half_li = rules.LICON_SIZE / 2 + rules.LI_ENCLOSE_LICON_END
        li_inset = rules.TAP_ENCLOSE_LICON - rules.LI_ENCLOSE_LICON_END
        self.rect("li1", Box(x0 + li_inset, cy - half_li, x1 - li_inset, cy + half_li))
        self.contact_row("mcon", rules.MCON_SIZE, rules.MCON_SPACE,
                         inner, x1 - rules.TAP_ENCLOSE_LICON, cy)
        half_m1 = rules.MCON_SIZE / 2 + rules.M1_ENCLOSE_MCON_END
        metal = self.rect("met1", Box(x0, cy - half_m1, x1, cy + half_m1))
        implant = "psdm" if kind == "p" else "nsdm"
        margin = rules.IMPLANT_ENCLOSE_TAP
        well = self.rect(implant, tap.grown(margin))
        return metal, well

    def via1(self, x, y):
        """A via1 at (x, y) with met1 and met2 pads around it."""
        half = rules.VIA1_SIZE / 2
        self.rect("via1", Box(x - half, y - half, x + half, y + half))
        side = half + rules.M1_ENCLOSE_VIA1
        end = half + rules.M1_ENCLOSE_VIA1_END
        self.rect("met1", Box(x - side, y - end, x + side, y + end))
        self.rect("met2", Box(x - end, y - side, x + end, y + side))
