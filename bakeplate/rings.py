"""Guard rings: a p-tap ring for nfets and an n-tap ring over n-well for pfets."""

from dataclasses import dataclass

from bakeplate import rules
from bakeplate.devices import unit_device
from bakeplate.draw import Box, Canvas, bounds
from bakeplate.primitive import Primitive, render

KINDS = {"p": "psdm", "n": "nsdm"}
DEVICE = {"p": "nfet_01v8_lvt", "n": "pfet_01v8_lvt"}
LEAST_WIDTH = rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON

# From the hole's edge to anything drawn inside it. Covers tap to diffusion
# (difftap.3), li1 and met1 spacing, and leaves a gap between the two implants.
CLEARANCE = 0.3

# Side contacts stop this far inside the hole, clear of the corner contacts.
CORNER_STEP = 0.1


@dataclass
class Ring:
    kind: str
    hole: Box
    outer: Box
    width: float
    net: str = None

    @property
    def bottom(self):
        return Box(self.outer.x0, self.outer.y0, self.outer.x1, self.hole.y0)


def check_width(width):
    if width < LEAST_WIDTH - 1e-9:
        raise ValueError(f"ring width {width} um is under the least {LEAST_WIDTH:.2f} um")
    if abs(rules.snap(width) - width) > 1e-9:
        raise ValueError(f"ring width {width} um is off the {rules.GRID} um grid")


def ring_sides(hole, width):
    """Bottom, top, left and right sides of a ring of the given width around hole."""
    outer = hole.grown(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, hole.y0),
        Box(outer.x0, hole.y1, outer.x1, outer.y1),
        Box(outer.x0, hole.y0, hole.x0, hole.y1),
        Box(hole.x1, hole.y0, outer.x1, hole.y1),
    ]


def draw_ring(canvas, kind, hole, width=LEAST_WIDTH, net=None):
    """A closed tap ring around hole, contacted on li1 and met1, with its implant.

    The n ring also draws the n-well under itself and over the whole hole. Without net,
    the primitive names the ring's supply (see Primitive).
    """
    if kind not in KINDS:
        raise ValueError(f"ring kind must be 'p' or 'n', not {kind!r}")
    check_width(width)
    hole = Box(rules.snap(hole.x0, up=False), rules.snap(hole.y0, up=False),
               rules.snap(hole.x1), rules.snap(hole.y1))
    sides = ring_sides(hole, width)
    for side in sides:
        canvas.rect("tap", side)
        canvas.rect("li1", side)
        canvas.rect("met1", side)

    # contacts, one row along the middle of each side
    for index, side in enumerate(sides):
        vertical = index >= 2
        if vertical:
            low, high, centre = hole.y0 + CORNER_STEP, hole.y1 - CORNER_STEP, side.cx
        else:
            low = side.x0 + rules.TAP_ENCLOSE_LICON
            high = side.x1 - rules.TAP_ENCLOSE_LICON
            centre = side.cy
        if high - low < rules.MCON_SIZE:
            continue
        canvas.contact_row("licon", rules.LICON_SIZE, rules.LICON_SPACE, low, high, centre, vertical)
        canvas.contact_row("mcon", rules.MCON_SIZE, rules.MCON_SPACE, low, high, centre, vertical)

    # implant loop
    margin = rules.IMPLANT_ENCLOSE_TAP
    for side in ring_sides(hole.grown(-margin), width + 2 * margin):
        canvas.rect(KINDS[kind], side)
    outer = hole.grown(width)
    if kind == "n":
        canvas.rect("nwell", outer.grown(rules.NWELL_ENCLOSE_NTAP))
    return Ring(kind=kind, hole=hole, outer=outer, width=width, net=net)


def ring_around(canvas, kind, content, width=LEAST_WIDTH, net=None):
    """A ring whose hole clears the box content by CLEARANCE."""
    return draw_ring(canvas, kind, content.grown(CLEARANCE), width, net)


def ring_name(kind, width, w, l):
    size = f"r{width:.2f}_w{w:.2f}_l{l:.2f}".replace(".", "p")
    return f"ring_{kind}_{size}"


def ringed_device(kind, width, w, l, build="build", magic="magic"):
    """One unit device of the ring's polarity inside a ring, so the ring can pass LVS."""
    if kind not in KINDS:
        raise ValueError(f"ring kind must be 'p' or 'n', not {kind!r}")
    check_width(width)
    model = DEVICE[kind]
    name = ring_name(kind, width, w, l)
    canvas = Canvas(name)
    cell = canvas.device(unit_device(model, w, l, 1, build=build, magic=magic))
    canvas.place(cell, 0, 0)
    diff, source, drain, gate = canvas.terminals(cell)

    # ports; a small device's gate pad alone is under the least met1 area
    gate = Box(gate.x0, gate.y0, gate.x1,
               gate.y0 + max(gate.height, rules.snap(rules.M1_AREA / gate.width)))
    for text, box in (("S", source), ("D", drain), ("G", gate)):
        canvas.rect("met1", box)
        canvas.pin("met1", text, box)

    device_implant = KINDS["n" if kind == "p" else "p"]
    content = canvas.extent(cell, ["diff", "poly", "li1", "met1", device_implant])
    ring = ring_around(canvas, kind, bounds([content, gate]), width, net="BULK")
    canvas.pin("met1", ring.net, ring.bottom)

    spice = render("ringed_device.spice.j2", name=name, kind=kind, model=model, w=w, l=l,
                   width=width)
    return Primitive(name=name, canvas=canvas, spice=spice, ports=["D", "G", "S", "BULK"],
                     devices=1, sensitive=["D", "G", "S"], rings=[ring])
