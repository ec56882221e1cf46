"""Wide-swing cascode mirror, nfet or pfet, in two matched rows with end dummies."""

from bakeplate import rules
from bakeplate.devices import MODEL, unit_device
from bakeplate.draw import Box, Canvas
from bakeplate.mirror import (BUS_END, BUS_GAP, BUS_HEIGHT, OVERLAP, check_mirror, finger_order,
                              tie_bulk)
from bakeplate.primitive import Primitive, render

# Between the mirror row's gate contacts and the cascode row
ROW_GAP = 0.3

# met2 of the jumpers from each mirror drain up to its cascode source
JUMPER = 2 * (rules.VIA1_SIZE / 2 + rules.M2_ENCLOSE_VIA1)

UNIT_LAYERS = ["diff", "poly", "licon", "li1", "mcon", "met1", "npc"]


def cascode_name(polarity, w, l, fingers, ratio, cascode_w, cascode_l, units=1, ring=False):
    size = f"w{w:.2f}_l{l:.2f}_cw{cascode_w:.2f}_cl{cascode_l:.2f}".replace(".", "p")
    split = f"_u{units}" if units > 1 else ""
    return f"cascode_{polarity}_{size}_f{fingers}{split}_r{ratio}" + ("_ring" if ring else "")


def column_nets(order):
    """Nets of each column: the middle node, mirror gate, cascode drain and cascode gate."""
    units = []
    for index, role in enumerate(order):
        if role == "D":
            units.append({"name": f"D{index}", "middle": "RAIL", "gate": "RAIL",
                          "drain": "RAIL", "cascode_gate": "RAIL"})
        else:
            units.append({"name": f"{role}{index}", "middle": f"X{index}", "gate": "IN",
                          "drain": "IN" if role == "I" else "OUT", "cascode_gate": "CASC"})
    return units


def cascode_netlist(polarity, w, l, fingers, ratio, cascode_w, cascode_l, units=1, ring=False):
    name = cascode_name(polarity, w, l, fingers, ratio, cascode_w, cascode_l, units, ring)
    return render("cascode_mirror.spice.j2", name=name, polarity=polarity, model=MODEL[polarity],
                  w=w, l=l, cascode_w=cascode_w, cascode_l=cascode_l, fingers=fingers,
                  ratio=ratio, split=units,
                  units=column_nets(finger_order(fingers * units, ratio)))


def jumper(canvas, x0, y0, x1, y1):
    """A met2 path from (x0, y0) up to (x1, y1), with one jog half way up."""
    half = JUMPER / 2
    middle = rules.snap((y0 + y1) / 2)
    canvas.rect("met2", Box(x0 - half, y0, x0 + half, middle + half))
    canvas.rect("met2", Box(min(x0, x1) - half, middle - half, max(x0, x1) + half, middle + half))
    canvas.rect("met2", Box(x1 - half, middle - half, x1 + half, y1))


def cascode_mirror(polarity, w, l, fingers=1, ratio=1, cascode_w=None, cascode_l=None,
                   units=1, ring=False, build="build", magic="magic"):
    """A finger is `units` unit devices side by side in each row, so a wide device stays
    short enough for the latch-up tap distance."""
    check_mirror(polarity, fingers, ratio)
    if int(units) != units or units < 1:
        raise ValueError(f"units must be a whole number of 1 or more, not {units}")
    cascode_w = w if cascode_w is None else cascode_w
    cascode_l = l if cascode_l is None else cascode_l
    model = MODEL[polarity]
    name = cascode_name(polarity, w, l, fingers, ratio, cascode_w, cascode_l, units, ring)
    canvas = Canvas(name)
    lower = canvas.device(unit_device(model, w, l, 1, build=build, magic=magic))
    upper = canvas.device(unit_device(model, cascode_w, cascode_l, 1, build=build, magic=magic))
    diff, source, drain, gate = canvas.terminals(lower)
    cascode_diff, cascode_drain, cascode_source, cascode_gate = canvas.terminals(upper)
    pitch = rules.finger_pitch(max(diff.width, cascode_diff.width))
    order = finger_order(fingers * units, ratio)

    # mirror row at y = 0, cascode row above it
    lift = rules.snap(canvas.extent(lower, UNIT_LAYERS).y1 + ROW_GAP
                      - canvas.extent(upper, ["diff", "poly", "met1"]).y0)
    centres = [slot * pitch for slot in range(len(order))]
    for x in centres:
        canvas.place(lower, x, 0)
        canvas.place(upper, x, lift)
    active = [x for x, role in zip(centres, order) if role != "D"]
    outputs = [x for x, role in zip(centres, order) if role == "O"]
    cascode_drain = cascode_drain.moved(0, lift)
    cascode_source = cascode_source.moved(0, lift)
    cascode_gate = cascode_gate.moved(0, lift)

    # mirror gates (IN) and cascode gates (CASC)
    strip = canvas.rect("met1", Box(active[0] + min(source.x0, gate.x0), gate.y0,
                                    active[-1] + max(drain.x1, gate.x1), gate.y1))
    casc = canvas.rect("met1", Box(
        active[0] + min(cascode_drain.x0, cascode_gate.x0), cascode_gate.y0,
        active[-1] + max(cascode_source.x1, cascode_gate.x1), cascode_gate.y1))

    # rail bus under the mirror row, output bus over the cascode row
    rail_top = min(source.y0, drain.y0) - BUS_GAP
    rail_bus = canvas.rect("met1", Box(centres[0] + min(source.x0, cascode_drain.x0),
                                       rail_top - BUS_HEIGHT,
                                       centres[-1] + max(drain.x1, cascode_source.x1), rail_top))
    out_bottom = cascode_gate.y1 + BUS_GAP
    out_bus = canvas.rect("met2", Box(outputs[0] + cascode_drain.cx - BUS_END, out_bottom,
                                      outputs[-1] + cascode_drain.cx + BUS_END,
                                      out_bottom + BUS_HEIGHT))

    for x, role in zip(centres, order):
        canvas.rect("met1", Box(x + source.x0, rail_bus.y1 - OVERLAP, x + source.x1, source.y0))
        if role == "D":
            # dummies: every terminal of both rows on RAIL
            canvas.rect("met1", Box(x + drain.x0, rail_bus.y1 - OVERLAP, x + drain.x1, drain.y0))
            canvas.rect("met1", Box(x + min(source.x0, cascode_drain.x0), source.y0,
                                    x + max(drain.x1, cascode_source.x1), cascode_gate.y1))
            continue

        # mirror drain up to its cascode source
        canvas.via1(x + drain.cx, drain.cy)
        canvas.via1(x + cascode_source.cx, cascode_source.cy)
        jumper(canvas, x + drain.cx, drain.cy, x + cascode_source.cx, cascode_source.cy)

        if role == "I":
            canvas.rect("met1", Box(x + cascode_drain.x0, strip.y1 - OVERLAP,
                                    x + cascode_drain.x1, cascode_drain.y0))
        else:
            canvas.via1(x + cascode_drain.cx, cascode_drain.cy)
            half = JUMPER / 2
            canvas.rect("met2", Box(x + cascode_drain.cx - half, cascode_drain.cy,
                                    x + cascode_drain.cx + half, out_bus.y0 + OVERLAP))

    # implants and threshold marker over both rows
    first, last = centres[0], centres[-1]
    implant = "nsdm" if polarity == "n" else "psdm"
    for layer in (implant, "lvtn"):
        own = canvas.extent(lower, [layer])
        top = canvas.extent(upper, [layer]).moved(0, lift)
        canvas.rect(layer, Box(first + min(own.x0, top.x0), own.y0,
                               last + max(own.x1, top.x1), top.y1))

    # substrate or well taps, under the mirror row and over the output bus
    rows = Box(first + min(diff.x0, cascode_diff.x0), diff.y0,
               last + max(diff.x1, cascode_diff.x1), cascode_diff.y1 + lift)
    bulk, rings = tie_bulk(canvas, polarity, rail_bus, rows, ring, over=out_bus.y1 + BUS_GAP)

    # ports
    canvas.pin("met1", "IN", strip)
    canvas.pin("met2", "OUT", out_bus)
    canvas.pin("met1", "CASC", casc)
    canvas.pin("met1", "RAIL", rail_bus)
    canvas.pin("met1", "BULK", bulk)

    spice = cascode_netlist(polarity, w, l, fingers, ratio, cascode_w, cascode_l, units, ring)
    return Primitive(name=name, canvas=canvas, spice=spice,
                     ports=["IN", "OUT", "CASC", "RAIL", "BULK"], devices=2 * len(order),
                     sensitive=["IN", "OUT", "CASC"], rings=rings)
