import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bakeplate import rules
from bakeplate.devices import unit_device
from bakeplate.draw import Box, Canvas, nm
from bakeplate.ringcheck import check, um
from bakeplate.rings import (CLEARANCE, DEVICE, KINDS, draw_ring, ring_name, ring_sides,
                             ringed_device)
from bakeplate.sweep import RINGS

ROOT = Path(__file__).resolve().parent.parent
NETS = ["D", "G", "S"]
SUPPLIES = {"p": "BULK", "n": "BULK"}
W, L = 1.0, 0.5
CONTENT = ["diff", "poly", "li1", "met1", "nsdm", "psdm", "nwell"]
SIDES = ["bottom", "top", "left", "right"]
OTHER = {"p": "n", "n": "p"}


def place_unit(canvas, build, model, x=0.0):
    """A Magic unit device at (x, 0) with S, D and G pins. Returns its diffusion and extent."""
    cell = canvas.device(unit_device(model, W, L, build=build))
    # guard 0, so no ring of the generator's own can hide a fault
    assert not canvas.shapes(cell, "tap")
    canvas.place(cell, x, 0)
    diff, source, drain, gate = canvas.terminals(cell)
    for text, box in (("S", source), ("D", drain), ("G", gate)):
        canvas.pin("met1", text, box.moved(x, 0))
    return diff.moved(x, 0), canvas.extent(cell, CONTENT).moved(x, 0)


def pad(canvas, net, box):
    canvas.rect("met1", box)
    canvas.pin("met1", net, box)


def tied_ring(canvas, kind, hole, net="BULK"):
    """A ring around hole with a label of net on its bottom side."""
    ring = draw_ring(canvas, kind, hole)
    canvas.pin("met1", net, ring.bottom)
    return ring


def ringed_unit(build, kind, ring_kind=None):
    """The unit device that a ring of this kind guards, in a ring of ring_kind on BULK."""
    canvas = Canvas(f"unit_{kind}_in_{ring_kind or kind}")
    diff, content = place_unit(canvas, build, DEVICE[kind])
    return canvas, tied_ring(canvas, ring_kind or kind, content.grown(CLEARANCE))


def erase(canvas, box, layers):
    cut = db.Region(db.Box(nm(box.x0), nm(box.y0), nm(box.x1), nm(box.y1)))
    for name in layers:
        shapes = canvas.top.shapes(canvas.layer(name))
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)


def slit(ring, height):
    """A cut of the given height across the ring's right side, implant margin included."""
    right = ring_sides(ring.hole, ring.width)[3]
    margin = rules.IMPLANT_ENCLOSE_TAP
    y = rules.snap(right.cy)
    return Box(right.x0 - margin, y, right.x1 + margin, y + height)


def run(canvas, folder, nets=NETS, supplies=SUPPLIES):
    gds = folder / f"{canvas.top.name}.gds"
    canvas.write(gds)
    return check(gds, nets, supplies)


def cli(*args):
    result = subprocess.run([sys.executable, "-m", "bakeplate.ringcheck", *map(str, args)],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout.splitlines()


def failing(lines, text):
    assert lines[-1] == "RING FAIL"
    assert any(text in line for line in lines), lines


# closed rings

@pytest.mark.parametrize("kind, width, w, l", [("p", 0.41, 1.0, 0.5), ("n", 0.6, 2.0, 1.0)])
def test_ringed_device_passes(build, tmp_path, kind, width, w, l):
    gds, _ = ringed_device(kind, width, w, l, build=build).write(tmp_path)
    ok, lines = check(gds, NETS, SUPPLIES)
    assert ok and lines[-1] == "RING PASS", lines
    model = "nfet" if kind == "p" else "pfet"
    assert lines[0].startswith(f"{model} at ") and f"inside {kind} ring" in lines[0]
    assert lines[0].endswith(" on BULK")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_around_unit_device_passes(build, tmp_path, kind):
    canvas, _ = ringed_unit(build, kind)
    ok, lines = run(canvas, tmp_path)
    assert ok and lines[-1] == "RING PASS", lines


# open rings

@pytest.mark.parametrize("side", range(4), ids=SIDES)
@pytest.mark.parametrize("kind", ["p", "n"])
def test_removed_segment_fails(build, tmp_path, kind, side):
    canvas, ring = ringed_unit(build, kind)
    erase(canvas, ring_sides(ring.hole, ring.width)[side], ["tap", "licon", "li1", "mcon", "met1"])
    margin = rules.IMPLANT_ENCLOSE_TAP
    implant = ring_sides(ring.hole.grown(-margin), ring.width + 2 * margin)[side]
    erase(canvas, implant, [KINDS[kind]])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, f"no closed {kind} ring encloses it")


@pytest.mark.parametrize("bridge", ["li1", "met1"])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_bridged_by_metal_fails(build, tmp_path, kind, bridge):
    canvas, ring = ringed_unit(build, kind)
    other = "met1" if bridge == "li1" else "li1"
    erase(canvas, slit(ring, 0.3), ["tap", KINDS[kind], "licon", "mcon", other])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, f"no closed {kind} ring encloses it")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_gap_of_one_grid_step_fails(build, tmp_path, kind):
    canvas, ring = ringed_unit(build, kind)
    erase(canvas, slit(ring, rules.GRID), ["tap"])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, f"no closed {kind} ring encloses it")


def test_gap_in_nwell_under_n_ring_fails(build, tmp_path):
    canvas, ring = ringed_unit(build, "n")
    cut = slit(ring, 0.3)
    erase(canvas, Box(cut.x0, cut.y0, cut.x1 + rules.NWELL_ENCLOSE_NTAP, cut.y1), ["nwell"])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "no closed n ring encloses it")


# wrong kind

def test_p_ring_around_pfet_fails(build, tmp_path):
    canvas, _ = ringed_unit(build, "n", ring_kind="p")
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "no closed n ring encloses it (the p ring")


def test_n_ring_around_nfet_fails(build, tmp_path):
    # The n ring's well covers the nfet, so it is no longer an nfet at all.
    canvas, _ = ringed_unit(build, "p", ring_kind="n")
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "is not an nfet or pfet")


def test_n_ring_without_well_in_hole_around_nfet_fails(build, tmp_path):
    canvas, ring = ringed_unit(build, "p", ring_kind="n")
    erase(canvas, ring.hole, ["nwell"])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "no closed p ring encloses it (the n ring")


# ring supply

def ring_contacts(ring):
    """The four sides of a ring, where its licon and mcon rows sit."""
    return ring_sides(ring.hole, ring.width)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_on_its_supply_passes(build, tmp_path, kind):
    canvas, _ = ringed_unit(build, kind)
    ok, lines = run(canvas, tmp_path, supplies={kind: "BULK"})
    assert ok, lines
    assert lines[0].endswith(" on BULK") and lines[-1] == "RING PASS"


@pytest.mark.parametrize("layer", ["licon", "li1"])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_uncontacted_ring_fails(build, tmp_path, kind, layer):
    canvas, ring = ringed_unit(build, kind)
    for side in ring_contacts(ring):
        erase(canvas, side, [layer])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, f"the {kind} ring")
    failing(lines, "around it has no contact on its tap")


@pytest.mark.parametrize("size", RINGS, ids=[ring_name(*size) for size in RINGS])
def test_swept_ring_without_contacts_fails(build, tmp_path, size):
    primitive = ringed_device(*size, build=build)
    for side in ring_contacts(primitive.rings[0]):
        erase(primitive.canvas, side, ["licon"])
    ok, lines = run(primitive.canvas, tmp_path)
    assert not ok
    failing(lines, "around it has no contact on its tap")


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_on_li1_alone_fails(build, tmp_path, kind):
    # licon to li1 is there, but no mcon takes the li1 up to the labelled met1
    canvas, ring = ringed_unit(build, kind)
    for side in ring_contacts(ring):
        erase(canvas, side, ["mcon"])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "around it is tied to an unlabelled net, not BULK")


def drain_to_ring(canvas, build, kind):
    """A ring around the unit device placed at 0, with its met1 joined to the drain."""
    cell = canvas.device(unit_device(DEVICE[kind], W, L, build=build))
    diff, source, drain, gate = canvas.terminals(cell)
    content = canvas.extent(cell, CONTENT)
    ring = draw_ring(canvas, kind, content.grown(CLEARANCE))
    canvas.rect("met1", Box(drain.x1, drain.cy - 0.1, ring.hole.x1 + ring.width / 2,
                            drain.cy + 0.1))
    return ring


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_tied_to_drain_fails(build, tmp_path, kind):
    canvas = Canvas(f"drain_ring_{kind}")
    place_unit(canvas, build, DEVICE[kind])
    ring = drain_to_ring(canvas, build, kind)
    pad(canvas, "BULK", ring.outer.moved(ring.outer.width + 1, 0))
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "around it is tied to D, not BULK")


def test_ring_tied_to_drain_and_bulk_fails(build, tmp_path):
    canvas = Canvas("drain_bulk_ring")
    place_unit(canvas, build, DEVICE["p"])
    ring = drain_to_ring(canvas, build, "p")
    canvas.pin("met1", "BULK", ring.bottom)
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "around it is tied to BULK and to D")


def test_ring_on_another_supply_fails(build, tmp_path):
    canvas, _ = ringed_unit(build, "p")
    pad(canvas, "VSS", Box(20, 0, 21, 1))
    ok, lines = run(canvas, tmp_path, supplies={"p": "VSS"})
    assert not ok
    failing(lines, "around it is tied to BULK, not VSS")


def test_supply_without_label_fails(build, tmp_path):
    canvas, _ = ringed_unit(build, "p")
    ok, lines = run(canvas, tmp_path, supplies={"p": "VSS"})
    assert not ok
    failing(lines, "net VSS: no label in the top cell")


def test_no_supply_for_the_kind_fails(build, tmp_path):
    canvas, _ = ringed_unit(build, "n")
    ok, lines = run(canvas, tmp_path, supplies={"p": "BULK"})
    assert not ok
    failing(lines, "but no supply net is named for n rings")


@pytest.mark.parametrize("inner_tied", [True, False], ids=["inner_tied", "outer_tied"])
def test_one_of_two_nested_rings_tied(build, tmp_path, inner_tied):
    canvas = Canvas(f"nested_{'inner' if inner_tied else 'outer'}")
    diff, content = place_unit(canvas, build, DEVICE["p"])
    inner = tied_ring(canvas, "p", content.grown(CLEARANCE))
    outer = tied_ring(canvas, "p", inner.outer.grown(CLEARANCE))
    for side in ring_contacts(outer if inner_tied else inner):
        erase(canvas, side, ["licon"])
    ok, lines = run(canvas, tmp_path)
    assert ok, lines
    used = inner if inner_tied else outer
    assert f"inside p ring ({um(used.outer.x0)}, {um(used.outer.y0)};" in lines[0]
    assert lines[0].endswith(" on BULK")


@pytest.mark.parametrize("inner_contacted", [True, False], ids=["inner_vss", "outer_vss"])
def test_neither_of_two_nested_rings_tied_fails(build, tmp_path, inner_contacted):
    # one ring on the wrong net, the other without contacts; the inner one is reported
    canvas = Canvas(f"nested_{'inner' if inner_contacted else 'outer'}_vss")
    diff, content = place_unit(canvas, build, DEVICE["p"])
    inner = tied_ring(canvas, "p", content.grown(CLEARANCE), "VSS" if inner_contacted else "BULK")
    outer = tied_ring(canvas, "p", inner.outer.grown(CLEARANCE),
                      "BULK" if inner_contacted else "VSS")
    for side in ring_contacts(outer if inner_contacted else inner):
        erase(canvas, side, ["licon"])
    ok, lines = run(canvas, tmp_path)
    assert not ok
    reason = "is tied to VSS, not BULK" if inner_contacted else "has no contact on its tap"
    assert f"the p ring ({um(inner.outer.x0)}, {um(inner.outer.y0)};" in lines[0]
    failing(lines, f"around it {reason}")


@pytest.mark.parametrize("supplies, text", [
    ({}, "no ring supply net named"),
    ({"x": "BULK"}, "the kind must be p or n"),
    ({"p": ""}, "is not a net name"),
    ({"p": "BU LK"}, "is not a net name"),
    ({"p": "D"}, "D is also a listed net"),
])
def test_bad_supply_fails(build, tmp_path, supplies, text):
    canvas, _ = ringed_unit(build, "p")
    ok, lines = run(canvas, tmp_path, supplies=supplies)
    assert not ok
    failing(lines, text)


# device at the hole's edge

@pytest.mark.parametrize("offset, passes", [(-rules.GRID, False), (rules.GRID, True)],
                         ids=["outside", "inside"])
@pytest.mark.parametrize("kind", ["p", "n"])
def test_device_at_hole_edge(build, tmp_path, kind, offset, passes):
    canvas = Canvas(f"edge_{kind}_{'in' if passes else 'out'}")
    diff, content = place_unit(canvas, build, DEVICE[kind])
    hole = content.grown(0.3)
    hole.x1 = diff.x1 + offset
    tied_ring(canvas, kind, hole)
    ok, lines = run(canvas, tmp_path)
    assert ok == passes, lines
    if passes:
        assert lines[-1] == "RING PASS"
    else:
        failing(lines, f"no closed {kind} ring encloses it")


# nets

def test_unlabelled_net_fails(build, tmp_path):
    gds, _ = ringed_device("p", 0.41, 1.0, 0.5, build=build).write(tmp_path)
    ok, lines = check(gds, NETS + ["CASC"], SUPPLIES)
    assert not ok
    failing(lines, "net CASC: no label in the top cell")


def test_net_on_no_device_fails(build, tmp_path):
    canvas, ring = ringed_unit(build, "p")
    pad(canvas, "SPARE", ring.outer.moved(ring.outer.width + 1, 0))
    ok, lines = run(canvas, tmp_path, NETS + ["SPARE"])
    assert not ok
    failing(lines, "net SPARE: touches no device")


def test_no_nets_fails(build, tmp_path):
    gds, _ = ringed_device("p", 0.41, 1.0, 0.5, build=build).write(tmp_path)
    ok, lines = check(gds, [], SUPPLIES)
    assert not ok and lines[-1] == "RING FAIL"


# one device ringed, one bare

@pytest.mark.parametrize("ringed_first", [True, False], ids=["ringed_first", "bare_first"])
def test_only_one_of_two_devices_ringed_fails(build, tmp_path, ringed_first):
    canvas = Canvas("one_bare")
    order = [0.0, 6.0] if ringed_first else [6.0, 0.0]
    for x in order:
        diff, content = place_unit(canvas, build, DEVICE["p"], x)
        if x == 0.0:
            tied_ring(canvas, "p", content.grown(CLEARANCE))
    ok, lines = run(canvas, tmp_path)
    assert not ok
    failing(lines, "no closed p ring encloses it")
    bare = [line for line in lines if line.startswith("nfet at (6, ")]
    ringed = [line for line in lines if line.startswith("nfet at (0, ")]
    assert len(bare) == 1 and "no closed p ring encloses it" in bare[0]
    assert len(ringed) == 1 and "inside p ring" in ringed[0]


# files that cannot be checked

def bad_file(folder, case, build):
    path = folder / f"{case}.gds"
    if case == "text":
        path.write_text("not a layout\n")
    elif case == "truncated":
        gds, _ = ringed_device("p", 0.41, 1.0, 0.5, build=build).write(folder)
        path.write_bytes(gds.read_bytes()[:300])
    return path


@pytest.mark.parametrize("case", ["missing", "text", "truncated"])
def test_unreadable_file_fails(build, tmp_path, case):
    path = bad_file(tmp_path, case, build)
    ok, lines = check(path, NETS, SUPPLIES)
    assert not ok and lines[-1] == "RING FAIL", lines


@pytest.mark.parametrize("case", ["missing", "text", "truncated"])
def test_cli_unreadable_file_fails(build, tmp_path, case):
    path = bad_file(tmp_path, case, build)
    code, lines = cli(path, "--nets", "D,G,S", "--supply", "p=BULK")
    assert code != 0
    assert lines[-1] == "RING FAIL"


def test_cli_without_nets_fails(build, tmp_path):
    gds, _ = ringed_device("p", 0.41, 1.0, 0.5, build=build).write(tmp_path)
    code, lines = cli(gds, "--supply", "p=BULK")
    assert code != 0 and lines[-1] == "RING FAIL"


@pytest.mark.parametrize("supply", ["", "p", "p:BULK", "p=", "x=BULK", "p=BULK,p=VSS",
                                    "p=BULK,", "p=D"])
def test_cli_garbled_supply_fails(build, tmp_path, supply):
    gds, _ = ringed_device("p", 0.41, 1.0, 0.5, build=build).write(tmp_path)
    code, lines = cli(gds, "--nets", "D,G,S", "--supply", supply)
    assert code != 0 and lines[-1] == "RING FAIL", lines


def test_cli_without_supply_fails(build, tmp_path):
    gds, _ = ringed_device("p", 0.41, 1.0, 0.5, build=build).write(tmp_path)
    code, lines = cli(gds, "--nets", "D,G,S")
    assert code != 0 and lines[-1] == "RING FAIL"


def test_cli_ring_on_wrong_supply_fails(build, tmp_path):
    gds, _ = ringed_device("n", 0.6, 2.0, 1.0, build=build).write(tmp_path)
    code, lines = cli(gds, "--nets", "D,G,S", "--supply", "n=VDD")
    assert code == 1 and lines[-1] == "RING FAIL", lines


def test_cli_passes_good_cell(build, tmp_path):
    gds, _ = ringed_device("n", 0.6, 2.0, 1.0, build=build).write(tmp_path)
    code, lines = cli(gds, "--nets", "D,G,S", "--supply", "n=BULK")
    assert code == 0, lines
    assert lines[-1] == "RING PASS"
