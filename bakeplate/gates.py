"""Static CMOS gates drawn as standard cells: inverter, NAND2 to NAND4 and a 2:1 mux."""

import re
from dataclasses import dataclass, field
from functools import partial

import klayout.db as db

from bakeplate import rules
from bakeplate.devices import MODEL, MODELS, unit_device
from bakeplate.draw import Box, Canvas, bounds, box_of, nm
from bakeplate.primitive import Primitive, render

KINDS = ("inv", "nand2", "nand3", "nand4", "mux2")
NAND_INPUTS = "ABCD"
MUX_INPUTS = ["I0", "I1", "S"]

# met1 riser and met2 track widths, each exactly one via1 pad
RISER = rules.VIA1_SIZE + 2 * rules.M1_ENCLOSE_VIA1
TRACK = rules.VIA1_SIZE + 2 * rules.M2_ENCLOSE_VIA1
PAD_END = rules.VIA1_SIZE / 2 + rules.M1_ENCLOSE_VIA1_END
TRACK_END = rules.VIA1_SIZE / 2 + rules.M2_ENCLOSE_VIA1_END
TRACK_PITCH = 0.5

RAIL = 0.48
TAP = rules.LICON_SIZE + 2 * rules.TAP_ENCLOSE_LICON
TAP_LI = rules.LICON_SIZE + 2 * rules.LI_ENCLOSE_LICON_END
TAP_IMPLANT = TAP + 2 * rules.IMPLANT_ENCLOSE_TAP
# a p-tap's end from the cell's edge: the implant's enclosure, and at least half the tap
# spacing, so that the taps of two abutted cells keep difftap.3 between them
PTAP_END = max(rules.IMPLANT_ENCLOSE_TAP, rules.snap(rules.DIFFTAP_SPACE / 2))

# A riser at a cell edge keeps its via pads half a met2 space from the edge, with margin.
RISER_EDGE = 0.15


@dataclass
class Unit:
    gate: str
    left: str
    right: str

    def mirrored(self):
        return Unit(self.gate, self.right, self.left)


@dataclass
class Slot:
    n: Unit
    p: Unit

    def mirrored(self):
        return Slot(self.n.mirrored(), self.p.mirrored())


@dataclass
class Riser:
    net: str


@dataclass
class Plan:
    """Slots and risers from left to right, with the horizontal tracks and buses.

    Tracks run between the two rows, buses under the nfets ("n") and over the pfets ("p").
    """
    items: list
    tracks: list = field(default_factory=list)
    buses: dict = field(default_factory=lambda: {"n": [], "p": []})


# names, inputs and logic

def gate_name(kind, w, l, fingers, ratio):
    size = f"w{w:.2f}_l{l:.2f}_f{fingers}_r{ratio:g}".replace(".", "p")
    return f"{kind}_{size}"


def row_name(w, l, fingers, ratio):
    return gate_name("gates", w, l, fingers, ratio)


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"unknown gate {kind!r}; known: {', '.join(KINDS)}")


def gate_inputs(kind):
    check_kind(kind)
    if kind == "inv":
        return ["A"]
    if kind == "mux2":
        return list(MUX_INPUTS)
    return list(NAND_INPUTS[:int(kind[4:])])


def gate_logic(kind, levels):
    """The output level (0 or 1) for input levels given in the order of gate_inputs."""
    inputs = gate_inputs(kind)
    levels = tuple(int(level) for level in levels)
    if len(levels) != len(inputs) or any(level not in (0, 1) for level in levels):
        raise ValueError(f"{kind} takes {len(inputs)} levels of 0 or 1, not {levels}")
    if kind == "inv":
        return 1 - levels[0]
    if kind == "mux2":
        return levels[1] if levels[2] else levels[0]
    return 0 if all(levels) else 1


def gate_ports(kind):
    return gate_inputs(kind) + ["Y", "VDD", "VSS"]


def check_size(w, l, fingers, ratio):
    if isinstance(fingers, bool) or int(fingers) != fingers or fingers < 1:
        raise ValueError(f"fingers must be a whole number of 1 or more, not {fingers}")
    if not ratio > 0:
        raise ValueError(f"ratio must be positive, not {ratio}")
    least_w, least_l = MODELS[MODEL["n"]]
    if w < least_w - 1e-9:
        raise ValueError(f"W = {w} um is under {least_w} um, the least W of the nfet")
    if l < least_l - 1e-9:
        raise ValueError(f"L = {l} um is under {least_l} um, the least L of the nfet")
    for label, value in (("W", w), ("L", l)):
        if abs(rules.snap(value) - value) > 1e-9:
            raise ValueError(f"{label} = {value} um is off the {rules.GRID} um grid")
    pfet_w = rules.snap(ratio * w)
    if pfet_w < MODELS[MODEL["p"]][0] - 1e-9:
        raise ValueError(f"pfet W = {pfet_w} um (ratio {ratio} of {w} um) is under the "
                         f"least W of the pfet, {MODELS[MODEL['p']][0]} um")


def pfet_size(w, l, ratio):
    return rules.snap(ratio * w), max(l, MODELS[MODEL["p"]][1])


# plans

def nand_plan(inputs, fingers):
    """Series stacks from Y on the left to VSS on the right, every other stack mirrored."""
    names = NAND_INPUTS[:inputs]
    items = [Riser("Y")]
    for stack in range(fingers):
        slots = []
        for position, name in enumerate(names):
            upper = "Y" if position == 0 else f"x{stack}_{position}"
            lower = "VSS" if position == inputs - 1 else f"x{stack}_{position + 1}"
            slots.append(Slot(Unit(name, upper, lower), Unit(name, "Y", "VDD")))
        if stack % 2:
            items += [slot.mirrored() for slot in reversed(slots)] + [Riser("Y")]
        else:
            items += slots
    tracks = list(names) if fingers > 1 else []
    buses = {"n": [], "p": ["Y"] if inputs > 1 or fingers > 1 else []}
    return Plan(items, tracks, buses)


def mux_plan(fingers):
    """The select inverter, then pass gates between risers in the order I0 Y I1 Y I0 and so on.

    One pass gate has its nfet on SB and the other its nfet on S. An nfet reaches up to the
    lowest track of its gate net and a pfet down to the highest, so S gets a track on each
    side of SB.
    """
    inverter = Slot(Unit("S", "SB", "VSS"), Unit("S", "SB", "VDD"))
    items = [Riser("SB"), inverter] if fingers % 2 else []
    for _ in range(fingers // 2):
        items += [inverter.mirrored(), Riser("SB"), inverter]

    first = Slot(Unit("SB", "I0", "Y"), Unit("S", "I0", "Y"))
    second = Slot(Unit("S", "Y", "I1"), Unit("SB", "Y", "I1"))
    cycle = ["I0", "Y", "I1", "Y"]
    items.append(Riser("I0"))
    for index in range(2 * fingers):
        left, right = cycle[index % 4], cycle[(index + 1) % 4]
        slot = first if "I0" in (left, right) else second
        if slot.n.left != left:
            slot = slot.mirrored()
        items += [slot, Riser(right)]

    buses = {"n": ["I0"] if fingers > 1 else [], "p": ["Y"] if fingers > 1 else []}
    if fingers > 2:
        buses["n"].append("I1")
    return Plan(items, ["S", "SB", "S"], buses)


def plan(kind, fingers):
    check_kind(kind)
    if kind == "mux2":
        return mux_plan(fingers)
    return nand_plan(1 if kind == "inv" else int(kind[4:]), fingers)


# geometry shared by every gate of one size

@dataclass
class Frame:
    cells: dict
    units: dict
    n_y: float
    p_y: float
    height: float
    tracks: list
    buses: dict
    n_bottom: float
    p_top: float
    nwell_bottom: float
    implants: dict
    pitch: float
    reach: float
    ends: tuple


def flipped(box, y):
    return Box(box.x0, y - box.y1, box.x1, y - box.y0)


def frame(canvas, w, l, fingers, ratio, build, magic):
    """Rows, tracks and rails of one size, from the VSS rail at y = 0 to the VDD rail."""
    pfet_w, pfet_l = pfet_size(w, l, ratio)
    cells = {
        "n": canvas.device(unit_device(MODEL["n"], w, l, 1, build=build, magic=magic)),
        "p": canvas.device(unit_device(MODEL["p"], pfet_w, pfet_l, 1, build=build, magic=magic)),
    }
    units = {polarity: canvas.terminals(cell) for polarity, cell in cells.items()}
    plans = [plan(kind, fingers) for kind in KINDS]
    counts = {"tracks": max(len(item.tracks) for item in plans)}
    for polarity in ("n", "p"):
        counts[polarity] = max(len(item.buses[polarity]) for item in plans)

    # nfet row over the buses under it
    n_diff, _, _, n_gate = units["n"]
    n_implant = bounds(canvas.shapes(cells["n"], "nsdm"))
    low = RAIL / 2 + rules.M1_SPACE + PAD_END
    n_buses = [low + index * TRACK_PITCH for index in range(counts["n"])]
    bottom = max(TAP_IMPLANT / 2 + n_diff.y0 - n_implant.y0,
                 TAP / 2 + rules.DIFFTAP_SPACE,
                 RAIL / 2 + rules.M1_SPACE,
                 *(level + PAD_END for level in n_buses))
    n_y = rules.snap(bottom - n_diff.y0)

    # tracks between the nfet gate pads and the flipped pfet gate pads
    first = n_y + n_gate.y1 + rules.M1_SPACE + PAD_END
    tracks = [first + index * TRACK_PITCH for index in range(counts["tracks"])]
    p_diff, _, _, p_gate = units["p"]
    p_well = bounds(canvas.shapes(cells["p"], "nwell"))
    pad_bottom = (tracks[-1] + PAD_END if tracks else n_y + n_gate.y1) + rules.M1_SPACE
    n_top = n_y + n_diff.y1
    p_y = rules.snap(max(pad_bottom + p_gate.y1,
                         n_top + rules.NWELL_SPACE_NDIFF + p_well.y1))

    # pfet row under the buses over it and the VDD rail
    p_top = p_y - p_diff.y0
    p_implant = bounds(canvas.shapes(cells["p"], "psdm"))
    p_buses = [p_top + PAD_END + index * TRACK_PITCH for index in range(counts["p"])]
    height = rules.snap(max(p_top + rules.M1_SPACE + RAIL / 2,
                            p_top + (p_implant.y1 - p_diff.y1) + TAP_IMPLANT / 2,
                            p_top + rules.DIFFTAP_SPACE + TAP / 2,
                            *(level + PAD_END + rules.M1_SPACE + RAIL / 2 for level in p_buses)))

    # implants and threshold markers of each row, in cell coordinates
    implants = {}
    for polarity, layer in (("n", "nsdm"), ("p", "psdm")):
        for name in (layer, "lvtn"):
            own = bounds(canvas.shapes(cells[polarity], name))
            implants[(polarity, name)] = own.moved(0, n_y) if polarity == "n" else flipped(own, p_y)

    # spacing along the row
    reach = 0
    pitch = 0
    ends = [0, 0]
    for polarity, (diff, left, right, _) in units.items():
        for column in (left, right):
            reach = max(reach, abs(column.x0), abs(column.x1), abs(column.cx) + RISER / 2)
        pitch = max(pitch, diff.width + rules.DIFFTAP_SPACE)
        whole = cells[polarity].dbbox()
        ends = [max(ends[0], -whole.left), max(ends[1], whole.right)]
    pitch = rules.snap(max(pitch, 2 * reach + rules.M1_SPACE))

    return Frame(cells=cells, units=units, n_y=n_y, p_y=p_y, height=height,
                 tracks=tracks, buses={"n": n_buses, "p": p_buses},
                 n_bottom=n_y + n_diff.y0, p_top=p_top,
                 nwell_bottom=p_y - p_well.y1, implants=implants, pitch=pitch, reach=reach,
                 ends=tuple(ends))


def spacing(frame, before, after):
    if isinstance(before, Slot) and isinstance(after, Slot):
        return frame.pitch
    if isinstance(before, Riser) and isinstance(after, Riser):
        return RISER + rules.M1_SPACE
    return frame.reach + rules.M1_SPACE + RISER / 2


def placement(frame, items):
    """Centre of every item and the cell width."""
    centres = []
    for index, item in enumerate(items):
        if index == 0:
            edge = frame.ends[0] if isinstance(item, Slot) else RISER_EDGE + RISER / 2
            centres.append(rules.snap(edge))
        else:
            centres.append(rules.snap(centres[-1] + spacing(frame, items[index - 1], item)))
    last = items[-1]
    edge = frame.ends[1] if isinstance(last, Slot) else RISER_EDGE + RISER / 2
    return centres, rules.snap(centres[-1] + edge)


# drawing

def draw_rail(canvas, kind, width, cy):
    """A tap strip under a met1 rail, so abutted cells share the rail.

    The rail, its li1 and the implant run from edge to edge, and the tap stops short of both
    edges: an n-tap by the n-well's enclosure, since a single cell's well ends there, and a
    p-tap by PTAP_END, since a single cell's implant ends there.
    """
    end = rules.NWELL_ENCLOSE_NTAP if kind == "n" else PTAP_END
    inner = end + rules.TAP_ENCLOSE_LICON
    canvas.rect("tap", Box(end, cy - TAP / 2, width - end, cy + TAP / 2))
    canvas.contact_row("licon", rules.LICON_SIZE, rules.LICON_SPACE, inner, width - inner, cy)
    canvas.rect("li1", Box(0, cy - TAP_LI / 2, width, cy + TAP_LI / 2))
    canvas.contact_row("mcon", rules.MCON_SIZE, rules.MCON_SPACE, inner, width - inner, cy)
    canvas.rect("psdm" if kind == "p" else "nsdm",
                Box(0, cy - TAP_IMPLANT / 2, width, cy + TAP_IMPLANT / 2))
    return canvas.rect("met1", Box(0, cy - RAIL / 2, width, cy + RAIL / 2))


class Drawing:
    """Draws one plan on a frame and keeps the wires of each net for the pins."""

    def __init__(self, canvas, frame, plan):
        self.canvas = canvas
        self.frame = frame
        self.plan = plan
        self.centres, self.width = placement(frame, plan.items)
        self.wires = {}
        self.stops = {}

    def keep(self, net, box):
        self.wires.setdefault(net, []).append(box)

    def via(self, x, y):
        self.canvas.via1(x, y)
        self.stops.setdefault(y, []).append(x)

    def column(self, polarity, x, side):
        _, left, right, _ = self.frame.units[polarity]
        column = left if side == "left" else right
        if polarity == "n":
            return column.moved(x, self.frame.n_y)
        return flipped(column, self.frame.p_y).moved(x, 0)

    def gate_pad(self, polarity, x):
        gate = self.frame.units[polarity][3]
        if polarity == "n":
            return gate.moved(x, self.frame.n_y)
        return flipped(gate, self.frame.p_y).moved(x, 0)

    def level(self, region, net, highest=False):
        if region == "m":
            found = [index for index, name in enumerate(self.plan.tracks) if name == net]
            if not found:
                raise ValueError(f"no track for {net}")
            return self.frame.tracks[found[-1] if highest else found[0]]
        names = self.plan.buses[region]
        if net not in names:
            raise ValueError(f"no {region} bus for {net}")
        return self.frame.buses[region][names.index(net)]

    def levels(self, net):
        found = [("m", self.frame.tracks[index])
                 for index, name in enumerate(self.plan.tracks) if name == net]
        for region in ("n", "p"):
            if net in self.plan.buses[region]:
                found.append((region, self.level(region, net)))
        return found

    def draw(self):
        canvas, frame, items = self.canvas, self.frame, self.plan.items
        for x, item in zip(self.centres, items):
            if isinstance(item, Slot):
                canvas.place(frame.cells["n"], x, frame.n_y)
                canvas.top.insert(db.CellInstArray(frame.cells["p"].cell_index(),
                                                   db.Trans(db.Trans.M0, nm(x), nm(frame.p_y))))

        for index, (x, item) in enumerate(zip(self.centres, items)):
            if isinstance(item, Riser):
                self.draw_riser(x, item)
            else:
                self.draw_slot(index, x, item)

        # tracks and buses
        for level, stops in self.stops.items():
            canvas.rect("met2", Box(min(stops) - TRACK_END, level - TRACK / 2,
                                    max(stops) + TRACK_END, level + TRACK / 2))

        # rails, wells and implants from edge to edge
        vss = draw_rail(canvas, "p", self.width, 0)
        vdd = draw_rail(canvas, "n", self.width, frame.height)
        top = frame.height + TAP / 2 + rules.NWELL_ENCLOSE_NTAP
        canvas.rect("nwell", Box(0, frame.nwell_bottom, self.width, top))
        for (_, layer), box in frame.implants.items():
            canvas.rect(layer, Box(0, box.y0, self.width, box.y1))
        return vdd, vss

    def neighbour(self, index, step):
        place = index + step
        if 0 <= place < len(self.plan.items):
            return self.centres[place], self.plan.items[place]
        return None, None

    def draw_riser(self, x, riser):
        frame = self.frame
        bottom, top = frame.n_bottom, frame.p_top
        for region, level in self.levels(riser.net):
            bottom = min(bottom, level - PAD_END)
            top = max(top, level + PAD_END)
            self.via(x, level)
        box = self.canvas.rect("met1", Box(x - RISER / 2, bottom, x + RISER / 2, top))
        self.keep(riser.net, box)

    def draw_slot(self, index, x, slot):
        canvas, frame = self.canvas, self.frame
        for polarity, unit in (("n", slot.n), ("p", slot.p)):
            for side, net, step in (("left", unit.left, -1), ("right", unit.right, 1)):
                column = self.column(polarity, x, side)
                place, other = self.neighbour(index, step)
                rail = {"n": "VSS", "p": "VDD"}[polarity]
                if net == rail:
                    if polarity == "n":
                        canvas.rect("met1", Box(column.x0, 0, column.x1, column.y0))
                    else:
                        canvas.rect("met1", Box(column.x0, column.y1, column.x1, frame.height))
                elif isinstance(other, Riser) and other.net == net:
                    canvas.rect("met1", Box(min(column.cx, place), column.y0,
                                            max(column.cx, place), column.y1))
                elif isinstance(other, Slot) and side == "right" \
                        and getattr(other, polarity).left == net:
                    facing = self.column(polarity, place, "left")
                    canvas.rect("met1", Box(column.cx, column.y0, facing.cx, column.y1))
                elif isinstance(other, Slot) and side == "left" \
                        and getattr(other, polarity).right == net:
                    continue
                else:
                    level = self.level(polarity, net)
                    if polarity == "n":
                        canvas.rect("met1", Box(column.x0, level - PAD_END, column.x1, column.y0))
                    else:
                        canvas.rect("met1", Box(column.x0, column.y1, column.x1, level + PAD_END))
                    self.via(column.cx, level)

        # gates: one wire from pad to pad, or each pad to its track
        n_pad, p_pad = self.gate_pad("n", x), self.gate_pad("p", x)
        if slot.n.gate == slot.p.gate:
            half = max(n_pad.width, p_pad.width) / 2
            wire = canvas.rect("met1", Box(x - half, n_pad.y0, x + half, p_pad.y1))
            self.keep(slot.n.gate, wire)
            for region, level in self.levels(slot.n.gate):
                if region == "m":
                    self.via(x, level)
            return
        low = self.level("m", slot.n.gate)
        high = self.level("m", slot.p.gate, highest=True)
        if high <= low:
            raise ValueError(f"the pfet gate track of {slot.p.gate} is under the nfet's")
        canvas.rect("met1", Box(n_pad.x0, n_pad.y0, n_pad.x1, low + PAD_END))
        canvas.rect("met1", Box(p_pad.x0, high - PAD_END, p_pad.x1, p_pad.y1))
        self.via(x, low)
        self.via(x, high)


def slot_devices(plan, w, l, pfet_w, pfet_l):
    devices = []
    slots = [item for item in plan.items if isinstance(item, Slot)]
    for polarity, rail, width, length in (("n", "VSS", w, l), ("p", "VDD", pfet_w, pfet_l)):
        for index, slot in enumerate(slots):
            unit = getattr(slot, polarity)
            devices.append({"name": f"X{polarity}{index}", "drain": unit.left, "gate": unit.gate,
                            "source": unit.right, "bulk": rail,
                            "model": f"sky130_fd_pr__{MODEL[polarity]}", "w": width, "l": length})
    return devices


def gate(kind, w, l, fingers=1, ratio=2, build="build", magic="magic"):
    """One gate of KINDS. The nfets are W x L and the pfets ratio x W by max(L, 0.35) um,
    since 0.35 um is the least L of pfet_01v8_lvt.

    Every transistor is `fingers` one-finger units in parallel. In a NAND that makes
    `fingers` parallel series stacks, input A on the nfet next to Y and the last input
    on the nfet next to VSS.
    """
    check_kind(kind)
    check_size(w, l, fingers, ratio)
    fingers = int(fingers)
    name = gate_name(kind, w, l, fingers, ratio)
    canvas = Canvas(name)
    size = frame(canvas, w, l, fingers, ratio, build, magic)
    layout = plan(kind, fingers)
    drawing = Drawing(canvas, size, layout)
    vdd, vss = drawing.draw()

    # ports
    ports = gate_ports(kind)
    for port in ports[:-2]:
        canvas.pin("met1", port, drawing.wires[port][0])
    canvas.pin("met1", "VDD", vdd)
    canvas.pin("met1", "VSS", vss)

    pfet_w, pfet_l = pfet_size(w, l, ratio)
    devices = slot_devices(layout, w, l, pfet_w, pfet_l)
    about = {"inv": "inverter", "mux2": "2:1 transmission-gate multiplexer"}.get(
        kind, f"{kind[4:]}-input NAND")
    spice = render("gate.spice.j2", name=name, about=about, ports=ports, devices=devices,
                   w=w, l=l, pfet_w=pfet_w, pfet_l=pfet_l, fingers=fingers)
    return Primitive(name=name, canvas=canvas, spice=spice, ports=ports, devices=len(devices))


def inverter(w, l, fingers=1, ratio=2, build="build", magic="magic"):
    """Inverter A to Y; sizes as for gate()."""
    return gate("inv", w, l, fingers, ratio, build=build, magic=magic)


def nand(inputs, w, l, fingers=1, ratio=2, build="build", magic="magic"):
    """NAND of 2, 3 or 4 inputs; input A drives the nfet next to Y. Sizes as for gate()."""
    if inputs not in (2, 3, 4):
        raise ValueError(f"a NAND has 2, 3 or 4 inputs, not {inputs}")
    return gate(f"nand{inputs}", w, l, fingers, ratio, build=build, magic=magic)


def mux2(w, l, fingers=1, ratio=2, build="build", magic="magic"):
    """Y = I0 while S is low and I1 while S is high, through two equal pass gates and
    a select inverter of their size. Sizes as for gate()."""
    return gate("mux2", w, l, fingers, ratio, build=build, magic=magic)


GATES = {
    "inv": inverter,
    "nand2": partial(nand, 2),
    "nand3": partial(nand, 3),
    "nand4": partial(nand, 4),
    "mux2": mux2,
}


# rows of abutted gates

DEVICE_LINE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+L=(\S+)\s+W=(\S+)")


def netlist_devices(primitive):
    devices = []
    for line in primitive.spice.splitlines():
        found = DEVICE_LINE.match(line)
        if found:
            name, drain, gate_net, source, bulk, model, length, width = found.groups()
            devices.append({"name": name, "drain": drain, "gate": gate_net, "source": source,
                            "bulk": bulk, "model": model, "w": width, "l": length})
    return devices


RAILS = ("VDD", "VSS")


def rail_pins(canvas):
    """The pin box under each rail label of a gate, in database units."""
    label = canvas.layer("met1.label")
    pins = [shape.bbox() for shape in canvas.top.shapes(canvas.layer("met1.pin")).each()]
    found = {}
    for shape in canvas.top.shapes(label).each():
        if shape.is_text() and shape.text_string in RAILS:
            point = shape.bbox().center()
            found[shape.text_string] = next(pin for pin in pins if pin.contains(point))
    return found


def gate_row(primitives, name):
    """Gates of one height abutted left to right on shared rails.

    Ports of gate number k become Xk_A, Xk_Y and so on, with one VDD and one VSS.
    """
    primitives = list(primitives)
    if not primitives:
        raise ValueError("a gate row needs at least one gate")
    boxes = [box_of(primitive.canvas.top.bbox()) for primitive in primitives]
    rails = [rail_pins(primitive.canvas) for primitive in primitives]
    for primitive, box, pins in zip(primitives, boxes, rails):
        if abs(box.x0) > 1e-9 or abs(box.y0 - boxes[0].y0) > 1e-9 \
                or abs(box.y1 - boxes[0].y1) > 1e-9 or set(pins) != set(RAILS) \
                or any((pins[rail].bottom, pins[rail].top)
                       != (rails[0][rail].bottom, rails[0][rail].top) for rail in RAILS):
            raise ValueError(f"{primitive.name} does not have the height and rails "
                             f"of {primitives[0].name}")

    canvas = Canvas(name)
    ports, devices = [], []
    x = 0
    for index, (primitive, box, pins) in enumerate(zip(primitives, boxes, rails)):
        prefix = f"X{index}_"
        source = primitive.canvas
        shift = db.Trans(nm(x), 0)
        cells = {}
        for gds, cell in source.devices.items():
            cells[cell.cell_index()] = canvas.device(gds)
        for instance in source.top.each_inst():
            target = cells[instance.cell_index]
            canvas.top.insert(db.CellInstArray(target.cell_index(), shift * instance.trans))

        # shapes and labels, the rail pins left for the whole row
        rail_pin = source.layer("met1.pin")
        for layer in source.layout.layer_indexes():
            info = source.layout.get_info(layer)
            target = canvas.top.shapes(canvas.layout.layer(info.layer, info.datatype))
            for shape in source.top.shapes(layer).each():
                if shape.is_text():
                    if shape.text_string not in RAILS:
                        target.insert(db.Text(prefix + shape.text_string,
                                              shift * shape.text_trans))
                elif layer != rail_pin or shape.bbox() not in pins.values():
                    target.insert(shape, shift)

        ports += [prefix + port for port in primitive.ports if port not in RAILS]
        for device in netlist_devices(primitive):
            renamed = dict(device, name=f"X{index}_{device['name'][1:]}")
            for terminal in ("drain", "gate", "source", "bulk"):
                net = device[terminal]
                renamed[terminal] = net if net in RAILS else prefix + net
            devices.append(renamed)
        x += box.width

    for rail in RAILS:
        pin = box_of(rails[0][rail])
        canvas.pin("met1", rail, Box(0, pin.y0, x, pin.y1))
    ports += list(RAILS)
    spice = render("gate.spice.j2", name=name,
                   about="row of " + ", ".join(primitive.name for primitive in primitives),
                   ports=ports, devices=devices)
    return Primitive(name=name, canvas=canvas, spice=spice, ports=ports, devices=len(devices))
