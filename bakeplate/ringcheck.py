"""Guard-ring check: each MOS device on the listed nets must sit in a closed ring of its kind,
contacted to the supply net named for that kind."""

import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from bakeplate.bench import failing_parser
from bakeplate.rules import LAYERS

METALS = ["li1", "met1", "met2", "met3"]
CUTS = [
    ("poly", "licon", "li1"),
    ("nsd", "licon", "li1"),
    ("psd", "licon", "li1"),
    ("tap", "licon", "li1"),
    ("li1", "mcon", "met1"),
    ("met1", "via1", "met2"),
    ("met2", "via2", "met3"),
]

# ring kind each device needs
NEEDS = {"nfet": "p", "pfet": "n"}


class CheckError(Exception):
    pass


@dataclass
class Hole:
    kind: str
    ring: db.Box
    region: db.Region
    tap: db.Region
    labels: set = field(default_factory=set)
    contacted: bool = False


@dataclass
class Device:
    model: str
    position: db.DPoint
    nets: list
    body: db.Region


def um(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def point_text(point):
    return f"({um(point.x)}, {um(point.y)})"


def box_text(box, dbu):
    low = f"{um(box.left * dbu)}, {um(box.bottom * dbu)}"
    high = f"{um(box.right * dbu)}, {um(box.top * dbu)}"
    return f"({low}; {high})"


def read_supplies(text):
    """Ring supplies from text such as "p=VSS,n=VDD"."""
    supplies = {}
    for entry in text.split(","):
        kind, equals, net = (part.strip() for part in entry.partition("="))
        if not equals:
            raise CheckError(f"ring supply {entry.strip()!r} is not of the form kind=net")
        if kind in supplies:
            raise CheckError(f"ring supply of kind {kind!r} is given twice")
        supplies[kind] = net
    return supplies


def supply_text(supplies):
    return ",".join(f"{kind}={net}" for kind, net in sorted(supplies.items()))


def supply_problems(supplies, names):
    if not supplies:
        return ["no ring supply net named"]
    problems = []
    for kind, net in supplies.items():
        if kind not in NEEDS.values():
            problems.append(f"ring supply {kind}={net}: the kind must be p or n")
        elif not net or any(mark in net for mark in " \t,="):
            problems.append(f"ring supply {kind}={net}: {net!r} is not a net name")
        elif net in names:
            problems.append(f"ring supply {kind}={net}: {net} is also a listed net")
    return problems


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        reason = str(err).splitlines()[0] if str(err) else "unknown reader error"
        raise CheckError(f"{path}: cannot be read as a layout ({reason})") from err
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def index(layout, name):
    return layout.layer(*LAYERS[name])


def top_labels(layout, top):
    """Texts of the top cell's own label layers: name -> [(metal, point in dbu)]."""
    found = {}
    for metal in METALS:
        for shape in top.shapes(index(layout, f"{metal}.label")).each():
            if shape.is_text():
                text = shape.text
                found.setdefault(text.string, []).append((metal, db.Point(text.x, text.y)))
    return found


def flat(layout, top, name):
    return db.Region(top.begin_shapes_rec(index(layout, name)))


def extract(layout, top):
    """Netlist of the flattened top cell, with devices and labelled metal."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in ["nwell", "diff", "tap", "poly", "licon", "mcon", "via1", "via2",
                 "nsdm", "psdm"] + METALS:
        layers[name] = l2n.make_layer(index(layout, name), name)
    texts = {metal: l2n.make_text_layer(index(layout, f"{metal}.label"), f"{metal}.label")
             for metal in METALS}

    # device layers
    nwell, diff, poly = layers["nwell"], layers["diff"], layers["poly"]
    gate = poly & diff
    sd = diff - poly
    derived = {
        "ngate": (gate & layers["nsdm"]) - nwell,
        "pgate": gate & nwell & layers["psdm"],
        "nsd": (sd & layers["nsdm"]) - nwell,
        "psd": sd & nwell & layers["psdm"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
    layers.update(derived)
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("nfet"),
                        {"SD": layers["nsd"], "G": layers["ngate"], "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("pfet"),
                        {"SD": layers["psd"], "G": layers["pgate"], "P": poly})

    # connectivity
    for lower, cut, upper in CUTS:
        l2n.connect(layers[lower])
        l2n.connect(layers[cut])
        l2n.connect(layers[upper])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for metal, text in texts.items():
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers


def ring_holes(layout, top):
    tap, nwell = flat(layout, top, "tap"), flat(layout, top, "nwell")
    regions = {
        "p": (tap & flat(layout, top, "psdm")) - nwell,
        "n": tap & flat(layout, top, "nsdm") & nwell,
    }
    holes = []
    for kind, region in regions.items():
        # Corner-to-corner tap does not close a ring, so kissing corners stay apart.
        for polygon in region.merged(True, 0).each():
            for number in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(number))))
                holes.append(Hole(kind, polygon.bbox(), inside, db.Region(polygon)))
    return sorted(holes, key=lambda hole: hole.region.area())


def tie_holes(l2n, layout, top, holes, traced):
    """Give each ring the labels that its tap reaches, and whether licon to li1 sits on it."""
    tapped = []
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is not None:
        for net in circuit.each_net():
            tap = l2n.shapes_of_net(net, l2n.layer_by_name("tap"), True)
            if not tap.is_empty():
                tapped.append((net, tap))
    contacts = flat(layout, top, "licon") & flat(layout, top, "li1")
    for hole in holes:
        nets = [net for net, tap in tapped if not tap.interacting(hole.tap).is_empty()]
        hole.labels = set().union(*(traced.get(net.cluster_id, set()) for net in nets))
        hole.contacted = not (contacts & hole.tap).is_empty()


def enclosing(holes, body, kind):
    return [hole for hole in holes if hole.kind == kind and (body - hole.region).is_empty()]


def tie_problem(hole, supply, names):
    """Why a closed ring does not count, or None when its tap is on its supply alone.

    A tap on the supply that also reaches a listed net is shorted to a signal, and does not count.
    """
    signals = sorted(hole.labels & set(names))
    if not hole.contacted:
        return "has no contact on its tap"
    if supply in hole.labels and not signals:
        return None
    if supply in hole.labels:
        return f"is tied to {supply} and to {','.join(signals)}"
    if hole.labels:
        return f"is tied to {','.join(sorted(hole.labels))}, not {supply}"
    return f"is tied to an unlabelled net, not {supply}"


def gate_shapes(layout, top):
    gate = flat(layout, top, "poly") & flat(layout, top, "diff")
    nwell = flat(layout, top, "nwell")
    ngate = ((gate & flat(layout, top, "nsdm")) - nwell).merged()
    pgate = (gate & nwell & flat(layout, top, "psdm")).merged()
    return gate.merged(), ngate, pgate


def devices_of(l2n, layout, top):
    """Every extracted device with its terminal nets and its diffusion."""
    dbu = layout.dbu
    diff = flat(layout, top, "diff").merged()
    gate, ngate, pgate = gate_shapes(layout, top)
    recognised = {"nfet": ngate, "pfet": pgate}
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    matched = db.Region()
    if circuit is None:
        return found, gate
    for device in circuit.each_device():
        model = device.device_class().name
        position = device.trans.disp
        centre = db.Point(round(position.x / dbu), round(position.y / dbu))
        shapes = [polygon for polygon in recognised[model].each()
                  if polygon.bbox().center() == centre]
        body = db.Region()
        for polygon in shapes:
            matched.insert(polygon)
            body += diff.interacting(db.Region(polygon))
        nets = [device.net_for_terminal(terminal.name)
                for terminal in device.device_class().terminal_definitions()]
        found.append(Device(model, db.DPoint(position.x, position.y), nets, body))
    found.sort(key=lambda device: (device.position.x, device.position.y))
    return found, gate - matched


def check(gds, nets, supplies):
    """Run the ring check on one layout. Returns (passed, report lines ending in the verdict).

    supplies names the net that each ring kind must be contacted to, e.g. {"p": "BULK"}.
    """
    lines = []
    names = [name.strip() for name in nets if name.strip()]
    if not names:
        return False, ["no nets to check", "RING FAIL"]
    problems = supply_problems(supplies, names)
    if problems:
        return False, problems + ["RING FAIL"]
    try:
        layout, top = read(gds)
    except CheckError as err:
        return False, [str(err), "RING FAIL"]
    dbu = layout.dbu
    ok = True

    labels = top_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    l2n, layers = extract(layout, top)

    # nets from their labels, all of them, so that a ring's net can be named
    wanted = names + sorted(set(supplies.values()) - set(names))
    traced = {}
    for name in wanted:
        if name not in labels:
            lines.append(f"net {name}: no label in the top cell")
            ok = False
    for name, placed in sorted(labels.items()):
        for metal, point in placed:
            net = l2n.probe_net(layers[metal], point)
            if net is not None:
                traced.setdefault(net.cluster_id, set()).add(name)
            elif name in wanted:
                where = point_text(db.DPoint(point.x * dbu, point.y * dbu))
                lines.append(f"net {name}: label at {where} sits on no {metal}")
                ok = False

    labelled = set().union(*traced.values()) & set(names)
    devices, stray = devices_of(l2n, layout, top)
    holes = ring_holes(layout, top)
    tie_holes(l2n, layout, top, holes, traced)
    touched = set()
    for device in devices:
        on = sorted({name for net in device.nets if net is not None
                     for name in traced.get(net.cluster_id, ()) if name in names})
        if not on:
            continue
        touched.update(on)
        head = f"{device.model} at {point_text(device.position)} on {','.join(on)}"
        kind = NEEDS[device.model]
        if device.body.is_empty():
            lines.append(f"{head}: its diffusion was not found, so its ring cannot be checked")
            ok = False
            continue
        around = enclosing(holes, device.body, kind)
        if not around:
            line = f"{head}: no closed {kind} ring encloses it"
            other = "n" if kind == "p" else "p"
            wrong = enclosing(holes, device.body, other)
            if wrong:
                line += (f" (the {other} ring {box_text(wrong[0].ring, dbu)} around it "
                         "is the wrong kind)")
            lines.append(line)
            ok = False
            continue
        inner = box_text(around[0].ring, dbu)
        if kind not in supplies:
            lines.append(f"{head}: inside {kind} ring {inner}, "
                         f"but no supply net is named for {kind} rings")
            ok = False
            continue

        # An outer ring on its supply still guards the device when the inner one does not.
        supply = supplies[kind]
        tied = [hole for hole in around if tie_problem(hole, supply, names) is None]
        if tied:
            lines.append(f"{head}: inside {kind} ring {box_text(tied[0].ring, dbu)} on {supply}")
        else:
            problem = tie_problem(around[0], supply, names)
            lines.append(f"{head}: the {kind} ring {inner} around it {problem}")
            ok = False

    # The extractor skips poly over diffusion that is neither device. Such a gate may
    # sit on a listed net, and its ring cannot be judged. It fails the cell.
    for polygon in stray.merged().each():
        centre = polygon.bbox().center()
        where = point_text(db.DPoint(centre.x * dbu, centre.y * dbu))
        lines.append(f"poly over diffusion at {where} is not an nfet or pfet that the check "
                     "can extract (check its implant, n-well, source and drain)")
        ok = False

    for entry in l2n.each_log_entry():
        if entry.severity == db.Severity.Error:
            lines.append(f"extraction error: {entry.message}")
            ok = False

    for name in names:
        if name in labelled and name not in touched:
            lines.append(f"net {name}: touches no device")
            ok = False

    lines.append("RING PASS" if ok else "RING FAIL")
    return ok, lines


Parser = failing_parser("ringcheck", "RING FAIL", 2)


def main(argv=None):
    parser = Parser(prog="python3 -m bakeplate.ringcheck",
                    description="Check that every MOS device on the given nets sits in a "
                                "closed guard ring of its kind, contacted to its supply net.")
    parser.add_argument("gds", help="layout to check (GDS)")
    parser.add_argument("--nets", required=True, help="comma-separated net labels, e.g. D,G,S")
    parser.add_argument("--supply", required=True,
                        help="supply net of each ring kind, e.g. p=VSS,n=VDD or p=BULK")
    args = parser.parse_args(argv)
    try:
        supplies = read_supplies(args.supply)
    except CheckError as err:
        parser.error(str(err))

    # A crash must never read as a pass.
    try:
        ok, lines = check(args.gds, args.nets.split(","), supplies)
    except Exception as err:
        print(f"ring check stopped: {type(err).__name__}: {err}")
        print("RING FAIL")
        return 2
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
