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

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, margin):
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)


def bounds(boxes):
    boxes = list(boxes)
    return Box(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
               max(b.x1 for b in boxes), max(b.y1 for b in boxes))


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

    def terminals(self, cell):
        """Diffusion, left and right met1 columns and the gate pad of a one-finger unit device."""
        diff = self.shapes(cell, "diff")[0]
        metals = self.shapes(cell, "met1")
        columns = sorted((m for m in metals if m.y0 < diff.y1), key=lambda m: m.x0)
        gates = [m for m in metals if m.y0 >= diff.y1]
        if len(columns) != 2 or len(gates) != 1:
            raise ValueError(f"unexpected unit device drawing in {cell.name}")
        return diff, columns[0], columns[1], gates[0]

    def extent(self, cell, layers):
        """Bounding box of the named layers of a cell, in the cell's own um."""
        return bounds(box for name in layers for box in self.shapes(cell, name))

    def drawn_extent(self, skip=("nwell",), only=None):
        """Bounding box of the top cell's shapes so far, in um, with or without some layers."""
        boxes = []
        for name, (number, datatype) in LAYERS.items():
            index = self.layout.find_layer(number, datatype)
            if index is None or name.endswith((".label", ".pin")):
                continue
            if (only is not None and name not in only) or (only is None and name in skip):
                continue
            found = self.top.bbox_per_layer(index)
            if not found.empty():
                boxes.append(box_of(found))
        return bounds(boxes)

    def write(self, path):
        self.layout.write(str(path))

    # contacts and taps

    def contact_row(self, cut, size, space, x0, x1, cy, vertical=False):
        """A row of square cuts centred on cy, spread evenly over x0..x1.

        With vertical set, the row runs along y from x0 to x1 and is centred on x = cy.
        """
        x0, x1 = rules.snap(x0, up=True), rules.snap(x1, up=False)
        count = max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
        pitch = 0 if count == 1 else rules.snap((x1 - x0 - size) / (count - 1), up=False)
        slack = x1 - x0 - (count - 1) * pitch - size
        start = x0 + rules.snap(slack / 2, up=False)
        for index in range(count):
            low = start + index * pitch
            if vertical:
                self.rect(cut, Box(cy - size / 2, low, cy + size / 2, low + size))
            else:
                self.rect(cut, Box(low, cy - size / 2, low + size, cy + size / 2))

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
        side = half + rules.M2_ENCLOSE_VIA1
        end = half + rules.M2_ENCLOSE_VIA1_END
        self.rect("met2", Box(x - end, y - side, x + end, y + side))
