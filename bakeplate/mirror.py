"""Simple current mirror, nfet or pfet, with interdigitated fingers and end dummies."""

from bakeplate import rules
from bakeplate.devices import MODEL, unit_device
from bakeplate.draw import Box, Canvas, bounds
from bakeplate.primitive import Primitive, render
from bakeplate.rings import ring_around

BUS_HEIGHT = 0.5
BUS_GAP = 0.3
BUS_END = 0.3
WELL_MARGIN = 0.4
OVERLAP = 0.01


def mirror_name(polarity, w, l, fingers, ratio, ring=False):
    size = f"w{w:.2f}_l{l:.2f}".replace(".", "p")
    return f"mirror_{polarity}_{size}_f{fingers}_r{ratio}" + ("_ring" if ring else "")


def finger_order(fingers, ratio):
    """Input (I) and output (O) fingers spread evenly along the row, dummies (D) at the ends."""
    total = fingers * (ratio + 1)
    inputs = {int((index + 0.5) * total / fingers) for index in range(fingers)}
    row = ["I" if slot in inputs else "O" for slot in range(total)]
    return ["D"] + row + ["D"]


def check_mirror(polarity, fingers, ratio):
    if polarity not in MODEL:
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    for label, value in (("fingers", fingers), ("ratio", ratio)):
        if int(value) != value or value < 1:
            raise ValueError(f"{label} must be a whole number of 1 or more, not {value}")


def tie_bulk(canvas, polarity, rail_bus, rows, ring, over=None):
    """A tap strip under the rail bus, or a ring around everything drawn so far.

    With over given, a second strip starts at that height and a met1 bar at the left
    end joins the two. Returns the BULK metal and the rings drawn.
    """
    kind = "p" if polarity == "n" else "n"
    if ring:
        drawn = ring_around(canvas, kind, canvas.drawn_extent())
        return drawn.bottom, [drawn]
    tap_height = rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON
    metal, implant = canvas.tap_strip(kind, rail_bus.x0, rail_bus.x1,
                                      rail_bus.y0 - BUS_GAP - tap_height)
    covered = [rows.grown(WELL_MARGIN), implant.grown(WELL_MARGIN)]
    if over is not None:
        top_metal, top_implant = canvas.tap_strip(kind, rail_bus.x0, rail_bus.x1, over)
        covered.append(top_implant.grown(WELL_MARGIN))
        bar = Box(metal.x0 - 2 * BUS_GAP, metal.y0, metal.x0 - BUS_GAP, top_metal.y1)
        canvas.rect("met1", bar)
        for strip in (metal, top_metal):
            canvas.rect("met1", Box(bar.x0, strip.y0, strip.x0 + OVERLAP, strip.y1))
    if polarity == "p":
        # the units' own wells reach past their rows, and must not leave gaps between them
        covered.append(canvas.drawn_extent(only=["nwell"]))
        canvas.rect("nwell", bounds(covered))
    return metal, []


def simple_mirror(polarity, w, l, fingers=1, ratio=1, ring=False, build="build", magic="magic"):
    check_mirror(polarity, fingers, ratio)
    model = MODEL[polarity]
    name = mirror_name(polarity, w, l, fingers, ratio, ring)
    canvas = Canvas(name)
    cell = canvas.device(unit_device(model, w, l, 1, build=build, magic=magic))
    diff, source, drain, gate = canvas.terminals(cell)
    pitch = rules.finger_pitch(diff.width)
    order = finger_order(fingers, ratio)

    # devices
    for slot in range(len(order)):
        canvas.place(cell, slot * pitch, 0)
    centres = [slot * pitch for slot in range(len(order))]
    active = [x for x, role in zip(centres, order) if role != "D"]

    # gate strip, tied to the input drains
    strip = canvas.rect("met1", Box(active[0] + min(source.x0, gate.x0), gate.y0,
                                    active[-1] + max(drain.x1, gate.x1), gate.y1))
    for x, role in zip(centres, order):
        if role == "I":
            canvas.rect("met1", Box(x + drain.x0, drain.y1, x + drain.x1, gate.y0))

    # output bus on met2, rail bus on met1 below it
    out_top = min(source.y0, drain.y0) - BUS_GAP
    out_bottom = out_top - BUS_HEIGHT
    outputs = [x for x, role in zip(centres, order) if role == "O"]
    out_bus = canvas.rect("met2", Box(outputs[0] + drain.cx - BUS_END, out_bottom,
                                      outputs[-1] + drain.cx + BUS_END, out_top))
    rail_bus = canvas.rect("met1", Box(centres[0] + source.x0, out_bottom - BUS_GAP - BUS_HEIGHT,
                                       centres[-1] + drain.x1, out_bottom - BUS_GAP))
    for x, role in zip(centres, order):
        canvas.rect("met1", Box(x + source.x0, rail_bus.y1 - OVERLAP, x + source.x1, source.y0))
        if role == "O":
            pad = rules.VIA1_SIZE / 2 + rules.M1_ENCLOSE_VIA1_END
            canvas.rect("met1", Box(x + drain.x0, out_bus.cy - pad, x + drain.x1, drain.y0))
            canvas.via1(x + drain.cx, out_bus.cy)
        elif role == "D":
            canvas.rect("met1", Box(x + drain.x0, rail_bus.y1 - OVERLAP, x + drain.x1, drain.y0))
            canvas.rect("met1", Box(x + source.x0, source.y0, x + drain.x1, gate.y1))

    # implants and threshold marker over the whole row
    first, last = centres[0], centres[-1]
    implant = "nsdm" if polarity == "n" else "psdm"
    for layer in (implant, "lvtn"):
        own = bounds(canvas.shapes(cell, layer))
        canvas.rect(layer, Box(first + own.x0, own.y0, last + own.x1, own.y1))

    # substrate or well tap
    row = Box(first + diff.x0, diff.y0, last + diff.x1, diff.y1)
    bulk, rings = tie_bulk(canvas, polarity, rail_bus, row, ring)

    # ports
    canvas.pin("met1", "IN", strip)
    canvas.pin("met2", "OUT", out_bus)
    canvas.pin("met1", "RAIL", rail_bus)
    canvas.pin("met1", "BULK", bulk)

    # netlist
    units = []
    for index, role in enumerate(order):
        drain_net = {"I": "IN", "O": "OUT", "D": "RAIL"}[role]
        gate_net = "RAIL" if role == "D" else "IN"
        units.append({"name": f"{role}{index}", "drain": drain_net,
                      "gate": gate_net, "source": "RAIL"})
    spice = render("simple_mirror.spice.j2", name=name, polarity=polarity, model=model,
                   w=w, l=l, fingers=fingers, ratio=ratio, units=units)
    return Primitive(name=name, canvas=canvas, spice=spice,
                     ports=["IN", "OUT", "RAIL", "BULK"], devices=len(order),
                     sensitive=["IN", "OUT"], rings=rings)
