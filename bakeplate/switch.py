"""Complementary switch: nfets and pfets in parallel between A and B."""

from dataclasses import dataclass

from bakeplate import rules
from bakeplate.devices import MODEL, MODELS, unit_device
from bakeplate.draw import Box, Canvas, bounds
from bakeplate.primitive import Primitive, render
from bakeplate.rings import CLEARANCE, LEAST_WIDTH, ring_around

IMPLANT = {"n": "nsdm", "p": "psdm"}
BUS_HEIGHT = 0.5
BUS_GAP = 0.3
BUS_END = 0.3
WELL_MARGIN = 0.4

# From the n-well to the nearest n diffusion or p tap, 0.2 um more than difftap.9.
WELL_GAP = rules.NWELL_SPACE_NDIFF + 0.2

# What a ring's hole has to clear around a group.
CONTENT = ["diff", "poly", "li1", "met1", "nsdm", "psdm", "npc", "lvtn"]


@dataclass
class Group:
    centres: list
    strip: Box
    row: Box
    content: Box
    nwell: list


def switch_name(w, l, fingers, ratio, ring=False):
    size = f"w{w:.2f}_l{l:.2f}_f{fingers}_r{ratio:g}".replace(".", "p")
    return f"switch_{size}" + ("_ring" if ring else "")


def draw_group(canvas, cell, polarity, x0, fingers, pitch, a_level, b_level):
    """One polarity's units in a row from x0, diffusions from y = 0, wired down to the buses."""
    diff, left, right, gate = canvas.terminals(cell)
    lift = -diff.y0
    left, right, gate = (box.moved(0, lift) for box in (left, right, gate))
    centres = [x0 + index * pitch for index in range(fingers)]
    for x in centres:
        canvas.place(cell, x, lift)
    first, last = centres[0], centres[-1]

    # gate strip
    strip = canvas.rect("met1", Box(first + min(left.x0, gate.x0), gate.y0,
                                    last + max(right.x1, gate.x1), gate.y1))

    # left columns to A, right columns under A to B
    pad = rules.VIA1_SIZE / 2 + rules.M1_ENCLOSE_VIA1_END
    side = rules.VIA1_SIZE / 2 + rules.M1_ENCLOSE_VIA1
    drawn = [strip]
    for x in centres:
        for column, level in ((left, a_level), (right, b_level)):
            drop = Box(x + column.x0, level - pad, x + column.x1, column.y0)
            drawn.append(canvas.rect("met1", drop))
            drawn.append(Box(x + column.cx - side, level - pad, x + column.cx + side, level + pad))
            canvas.via1(x + column.cx, level)

    # implant and threshold marker over the row
    for layer in (IMPLANT[polarity], "lvtn"):
        own = bounds(canvas.shapes(cell, layer))
        canvas.rect(layer, Box(first + own.x0, own.y0 + lift, last + own.x1, own.y1 + lift))

    own = canvas.extent(cell, CONTENT).moved(0, lift)
    content = bounds(drawn + [own.moved(first, 0), own.moved(last, 0)])
    row = Box(first + diff.x0, 0, last + diff.x1, diff.height)
    nwell = [box.moved(0, lift) for box in canvas.shapes(cell, "nwell")]
    nwell = [box.moved(first, 0) for box in nwell] + [box.moved(last, 0) for box in nwell]
    return Group(centres=centres, strip=strip, row=row, content=content, nwell=nwell)


def switch_pair(w, l, fingers=1, ratio=2, ring=False, build="build", magic="magic"):
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"fingers must be a whole number of 1 or more, not {fingers}")
    if not ratio > 0:
        raise ValueError(f"ratio must be positive, not {ratio}")
    least_l = MODELS[MODEL["p"]][1]
    if l < least_l - 1e-9:
        raise ValueError(f"L = {l} um is under {least_l} um, the least L of the pfet, "
                         "which shares L with the nfet")
    fingers = int(fingers)
    pfet_w = rules.snap(ratio * w)
    name = switch_name(w, l, fingers, ratio, ring)
    canvas = Canvas(name)
    cells = {
        "n": canvas.device(unit_device(MODEL["n"], w, l, 1, build=build, magic=magic)),
        "p": canvas.device(unit_device(MODEL["p"], pfet_w, l, 1, build=build, magic=magic)),
    }
    units = {polarity: canvas.terminals(cell) for polarity, cell in cells.items()}

    # bus levels, A above B, below the columns
    low = min(column.y0 - diff.y0 for diff, left, right, _ in units.values()
              for column in (left, right))
    a_top = low - BUS_GAP
    b_top = a_top - BUS_HEIGHT - BUS_GAP
    levels = (a_top - BUS_HEIGHT / 2, b_top - BUS_HEIGHT / 2)

    # nfets from x = 0
    pitches = {polarity: rules.finger_pitch(diff.width) for polarity, (diff, *_) in units.items()}
    nfets = draw_group(canvas, cells["n"], "n", 0, fingers, pitches["n"], *levels)

    # pfets to the right, with the n-well clear of the nfets or of their ring
    p_diff, p_left, *_ = units["p"]
    if ring:
        # The group's wiring stays inside its units' implant, so the unit sets the ring's reach.
        p_ring = ring_around(canvas, "p", nfets.content)
        well_edge = p_ring.outer.x1 + WELL_GAP
        reach = canvas.extent(cells["p"], CONTENT).x0 - CLEARANCE - LEAST_WIDTH \
            - rules.NWELL_ENCLOSE_NTAP
    else:
        well_edge = nfets.row.x1 + WELL_GAP
        reach = min(p_diff.x0, p_left.x0 - rules.IMPLANT_ENCLOSE_TAP) - WELL_MARGIN
    start = rules.snap(well_edge - reach)
    pfets = draw_group(canvas, cells["p"], "p", start, fingers, pitches["p"], *levels)

    # buses across both groups
    n_left, p_right = units["n"][1], units["p"][2]
    x0 = nfets.centres[0] + n_left.cx - BUS_END
    x1 = pfets.centres[-1] + p_right.cx + BUS_END
    bus_a = canvas.rect("met2", Box(x0, a_top - BUS_HEIGHT, x1, a_top))
    bus_b = canvas.rect("met2", Box(x0, b_top - BUS_HEIGHT, x1, b_top))

    # body ties
    if ring:
        n_ring = ring_around(canvas, "n", pfets.content)
        rings = [p_ring, n_ring]
        vss, vdd = p_ring.bottom, n_ring.bottom
    else:
        rings = []
        tap_height = rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON
        tap_y0 = bus_b.y0 - BUS_GAP - tap_height
        taps = {}
        for kind, group, polarity in (("p", nfets, "n"), ("n", pfets, "p")):
            _, left, right, _ = units[polarity]
            taps[kind] = canvas.tap_strip(kind, group.centres[0] + left.x0,
                                          group.centres[-1] + right.x1, tap_y0)
        vss, vdd = taps["p"][0], taps["n"][0]
        well = [pfets.row.grown(WELL_MARGIN), taps["n"][1].grown(WELL_MARGIN)]
        canvas.rect("nwell", bounds(well + pfets.nwell))

    # ports
    canvas.pin("met2", "A", bus_a)
    canvas.pin("met2", "B", bus_b)
    canvas.pin("met1", "EN", nfets.strip)
    canvas.pin("met1", "ENB", pfets.strip)
    canvas.pin("met1", "VDD", vdd)
    canvas.pin("met1", "VSS", vss)

    spice = render("switch_pair.spice.j2", name=name, nfet=MODEL["n"], pfet=MODEL["p"],
                   w=w, l=l, pfet_w=pfet_w, fingers=fingers, ratio=ratio)
    return Primitive(name=name, canvas=canvas, spice=spice,
                     ports=["A", "B", "EN", "ENB", "VDD", "VSS"], devices=2 * fingers,
                     sensitive=["A", "B"], rings=rings)
