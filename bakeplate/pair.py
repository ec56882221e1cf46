"""Common-centroid matched pair, nfet or pfet, in two rows about one centre."""

import klayout.db as db

from bakeplate import rules
from bakeplate.devices import MODEL, MODELS, unit_device
from bakeplate.draw import Box, Canvas, nm
from bakeplate.mirror import BUS_GAP, check_mirror, tie_bulk
from bakeplate.primitive import Primitive, render

BUS_HEIGHT = 0.3
BUS_SPACE = 0.2
BUS_END = 0.3
STRAP_GAP = 0.3

# met1 pad of a via1, half across and half along a vertical wire
PAD_SIDE = rules.VIA1_SIZE / 2 + rules.M1_ENCLOSE_VIA1
PAD_END = rules.VIA1_SIZE / 2 + rules.M1_ENCLOSE_VIA1_END

NETS = {"A": ("D1", "G1"), "B": ("D2", "G2"), "D": ("BULK", "BULK")}


def pair_name(polarity, w, l, fingers, ratio, ring=False):
    size = f"w{w:.2f}_l{l:.2f}".replace(".", "p")
    return f"pair_{polarity}_{size}_f{fingers}_r{ratio}" + ("_ring" if ring else "")


def pair_units(fingers, ratio):
    """Active units of both sides, each carrying the bench's unit current."""
    return 2 * fingers * (1 + ratio)


def row_orders(fingers, ratio):
    """Bottom and top rows of side 1 (A), side 2 (B) and dummies (D), left to right.

    At 1:1 the top row is the bottom row's complement, otherwise the bottom row
    turned through 180 degrees.
    """
    if ratio == 1:
        bottom = [("A", "B", "B", "A")[slot % 4] for slot in range(2 * fingers)]
        top = ["B" if role == "A" else "A" for role in bottom]
    else:
        total = fingers * (ratio + 1)
        seconds = {int((index + 0.5) * total / fingers) for index in range(fingers)}
        bottom = ["B" if slot in seconds else "A" for slot in range(total)]
        top = bottom[::-1]
    return [["D"] + bottom + ["D"], ["D"] + top + ["D"]]


def check_pair(polarity, w, l, fingers, ratio):
    check_mirror(polarity, fingers, ratio)
    model = MODEL[polarity]
    for label, value, least in zip(("W", "L"), (w, l), MODELS[model]):
        if value < least - 1e-9:
            raise ValueError(f"{label} = {value} um is under the least {least} um of {model}")


def place(canvas, cell, x, y, flipped):
    rotation = db.Trans.M0 if flipped else db.Trans.R0
    canvas.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, nm(x), nm(y))))


def landing(side, sign, near, far):
    """Bus level of a unit's drain or gate. Side A lands on the bus nearer the bottom row and
    on the farther one from the top row, and side B the other way round."""
    if (side == "A") == (sign < 0):
        return sign * near
    return sign * far


def strap(canvas, x, low, high):
    """A met1 strap joining the bus at low to the bus at high."""
    canvas.rect("met1", Box(x - PAD_SIDE, low - PAD_END, x + PAD_SIDE, high + PAD_END))
    canvas.via1(x, low)
    canvas.via1(x, high)


def matched_pair(polarity, w, l, fingers=1, ratio=1, ring=False, build="build", magic="magic"):
    check_pair(polarity, w, l, fingers, ratio)
    fingers, ratio = int(fingers), int(ratio)
    model = MODEL[polarity]
    name = pair_name(polarity, w, l, fingers, ratio, ring)
    canvas = Canvas(name)
    cell = canvas.device(unit_device(model, w, l, 1, build=build, magic=magic))
    diff, source, drain, gate = canvas.terminals(cell)
    pitch = rules.finger_pitch(diff.width)
    rows = row_orders(fingers, ratio)
    centres = [slot * pitch for slot in range(len(rows[0]))]
    first, last = centres[0], centres[-1]

    # levels about the channel centre: S, far drain bus, near drain bus
    step = BUS_HEIGHT + BUS_SPACE
    column_end = min(source.y0, drain.y0)
    lift = rules.snap(2 * step + BUS_HEIGHT / 2 + BUS_GAP - column_end)
    edge = lift + column_end
    gate_near = lift + gate.y1 + BUS_GAP + BUS_HEIGHT / 2
    gate_far = gate_near + step

    # bottom row flipped, top row upright, drains facing the channel
    dummies = []
    for sign, order in zip((-1, 1), rows):
        for x, role in zip(centres, order):
            place(canvas, cell, x, sign * lift, flipped=sign < 0)
            if role == "D":
                dummies.append((x, sign))
                continue

            # drain riser to the far drain bus of its row, gate riser likewise
            level = landing(role, sign, 2 * step, step)
            end = sign * (step - PAD_END)
            canvas.rect("met1", Box(x + drain.x0, min(sign * edge, end),
                                    x + drain.x1, max(sign * edge, end)))
            canvas.via1(x + drain.cx, level)
            level = landing(role, sign, gate_near, gate_far)
            inner = sign * (lift + gate.cy)
            end = sign * (gate_far + PAD_END)
            canvas.rect("met1", Box(x + gate.cx - PAD_SIDE, min(inner, end),
                                    x + gate.cx + PAD_SIDE, max(inner, end)))
            canvas.via1(x + gate.cx, level)

    # sources of both rows on one met1 line each slot, through the S bus
    for x, role in zip(centres, rows[0]):
        if role != "D":
            canvas.rect("met1", Box(x + source.x0, -edge, x + source.x1, edge))
            canvas.via1(x + source.cx, 0)

    # channel buses, with the drain straps over the end dummies
    buses = {}
    for label, level in (("D1 bottom", -2 * step), ("D2 bottom", -step), ("S", 0),
                         ("D1 top", step), ("D2 top", 2 * step)):
        buses[label] = canvas.rect("met2", Box(first - BUS_END, level - BUS_HEIGHT / 2,
                                               last + BUS_END, level + BUS_HEIGHT / 2))
    strap(canvas, first, -2 * step, step)
    strap(canvas, last, -step, 2 * step)

    # gate buses outside the rows, with the gate straps past the row ends
    reach = max(-source.x0, drain.x1, -gate.x0, gate.x1)
    left = first - reach - STRAP_GAP - PAD_SIDE
    right = last + reach + STRAP_GAP + PAD_SIDE
    for label, level in (("G1 bottom", -gate_near), ("G2 bottom", -gate_far),
                         ("G1 top", gate_far), ("G2 top", gate_near)):
        buses[label] = canvas.rect("met2", Box(left - BUS_END, level - BUS_HEIGHT / 2,
                                               right + BUS_END, level + BUS_HEIGHT / 2))
    strap(canvas, left, -gate_near, gate_far)
    strap(canvas, right, -gate_far, gate_near)

    # implants and threshold marker over both rows
    implant = "nsdm" if polarity == "n" else "psdm"
    for layer in (implant, "lvtn"):
        own = canvas.extent(cell, [layer])
        canvas.rect(layer, Box(first + own.x0, -(lift + own.y1), last + own.x1, lift + own.y1))

    # substrate or well taps under and over everything, or a ring around it
    span = Box(left - BUS_END, -gate_far - BUS_HEIGHT / 2, right + BUS_END,
               gate_far + BUS_HEIGHT / 2)
    both = Box(first + diff.x0, -(lift + diff.y1), last + diff.x1, lift + diff.y1)
    bulk, rings = tie_bulk(canvas, polarity, span, both, ring, over=span.y1 + BUS_GAP)
    if ring:
        top = rings[0].outer.y1 - rings[0].width / 2
    else:
        top = span.y1 + BUS_GAP + (rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON) / 2

    # dummies: every terminal on BULK
    for x, sign in dummies:
        end = bulk.cy if sign < 0 else top
        canvas.rect("met1", Box(x + source.x0, min(sign * edge, end),
                                x + drain.x1, max(sign * edge, end)))

    # ports
    canvas.pin("met2", "D1", buses["D1 bottom"])
    canvas.pin("met2", "D2", buses["D2 top"])
    canvas.pin("met2", "G1", buses["G1 bottom"])
    canvas.pin("met2", "G2", buses["G2 top"])
    canvas.pin("met2", "S", buses["S"])
    canvas.pin("met1", "BULK", bulk)

    # netlist, bottom row first
    units = []
    for row, order in enumerate(rows, start=1):
        for slot, role in enumerate(order):
            drain_net, gate_net = NETS[role]
            units.append({"name": f"{role}{slot}_{row}", "drain": drain_net, "gate": gate_net,
                          "source": "BULK" if role == "D" else "S"})
    spice = render("matched_pair.spice.j2", name=name, polarity=polarity, model=model,
                   w=w, l=l, fingers=fingers, ratio=ratio, units=units)
    return Primitive(name=name, canvas=canvas, spice=spice,
                     ports=["D1", "D2", "G1", "G2", "S", "BULK"], devices=len(units),
                     sensitive=["D1", "D2", "G1", "G2"], rings=rings)
