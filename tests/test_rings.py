import klayout.db as db
import pytest
from helpers import check_netlist_matches_layout, layout_of

from bakeplate import rules
from bakeplate.draw import Box, Canvas
from bakeplate.primitive import Primitive
from bakeplate.ringcheck import check, read_supplies
from bakeplate.rings import CLEARANCE, LEAST_WIDTH, draw_ring, ringed_device
from bakeplate.sweep import CASCODES, MIRRORS, PAIRS, RINGS, SWITCHES
from bakeplate.sweep import build as build_sweep


def region(layout, name):
    number, datatype = rules.LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.mark.parametrize("kind, width, w, l", RINGS)
def test_netlist_matches_layout(build, kind, width, w, l):
    check_netlist_matches_layout(ringed_device(kind, width, w, l, build=build), build)


@pytest.mark.parametrize("kind, width, w, l", RINGS)
def test_ring_is_one_closed_loop_of_tap(build, kind, width, w, l):
    layout, _ = layout_of(ringed_device(kind, width, w, l, build=build), build)
    implant = region(layout, "psdm" if kind == "p" else "nsdm")
    tap = region(layout, "tap") & implant
    if kind == "n":
        tap &= region(layout, "nwell")
    loops = list(tap.each())
    assert len(loops) == 1 and loops[0].holes() == 1
    hole = db.Region(db.Polygon(list(loops[0].each_point_hole(0))))
    diff = region(layout, "diff")
    assert (diff - hole).is_empty()
    clearance = int(round(CLEARANCE / 0.001))
    assert (diff.sized(clearance - 1) - hole).is_empty()


@pytest.mark.parametrize("width", [LEAST_WIDTH - rules.GRID, 0.413])
def test_bad_ring_width_is_refused(width):
    with pytest.raises(ValueError, match="ring width"):
        draw_ring(Canvas("bad"), "p", Box(0, 0, 2, 2), width)


def test_bad_ring_kind_is_refused():
    with pytest.raises(ValueError, match="ring kind"):
        draw_ring(Canvas("bad"), "x", Box(0, 0, 2, 2))


def test_least_width_ring_is_drawn():
    ring = draw_ring(Canvas("least"), "n", Box(0, 0, 2, 2), LEAST_WIDTH)
    assert ring.outer.width == pytest.approx(2 + 2 * LEAST_WIDTH)


# ring supplies in the record

def record(rings, ports, sensitive=("A",)):
    return Primitive(name="record", canvas=None, spice="", ports=list(ports), devices=1,
                     sensitive=list(sensitive), rings=rings)


def rings_of(*kinds, nets=None):
    canvas = Canvas("rings")
    nets = nets or [None] * len(kinds)
    return [draw_ring(canvas, kind, Box(10 * number, 0, 10 * number + 2, 2), net=net)
            for number, (kind, net) in enumerate(zip(kinds, nets))]


@pytest.mark.parametrize("kind, width, w, l", RINGS)
def test_ringed_device_names_bulk(build, kind, width, w, l):
    primitive = ringed_device(kind, width, w, l, build=build)
    assert [ring.net for ring in primitive.rings] == ["BULK"]
    assert primitive.supplies() == {kind: "BULK"}


def test_ring_defaults_to_bulk_port():
    assert record(rings_of("p", "n"), ["A", "BULK", "VSS"]).supplies() == {"p": "BULK",
                                                                           "n": "BULK"}


def test_ring_defaults_to_own_supply_without_bulk():
    assert record(rings_of("p", "n"), ["A", "VDD", "VSS"]).supplies() == {"p": "VSS",
                                                                          "n": "VDD"}


def test_named_ring_net_is_kept():
    primitive = record(rings_of("p", nets=["VSS"]), ["A", "BULK", "VSS"])
    assert primitive.supplies() == {"p": "VSS"}


@pytest.mark.parametrize("ports, nets, text", [
    (["A", "VDD"], [None], "ring supply VSS is not a port"),
    (["A", "BULK"], ["VSS"], "ring supply VSS is not a port"),
    (["A", "BULK"], ["A"], "ring supply A is a sensitive net"),
])
def test_bad_ring_net_is_refused(ports, nets, text):
    with pytest.raises(ValueError, match=text):
        record(rings_of("p", nets=nets), ports)


@pytest.mark.parametrize("nets", [["VSS", "BULK"], ["BULK", "VSS"]])
def test_one_kind_on_two_nets_is_refused(nets):
    with pytest.raises(ValueError, match="p rings on both"):
        record(rings_of("p", "p", nets=nets), ["A", "BULK", "VSS"])


def test_sweep_lists_each_ring_supply(build):
    build_sweep(build)
    lines = (build / "rings.txt").read_text().splitlines()
    ringed = [size for sweep in (MIRRORS, CASCODES, SWITCHES, PAIRS) for size in sweep
              if size[-1]]
    assert len(lines) == len(ringed) + len(RINGS)
    for line in lines:
        gds, nets, supply = line.split(" ")
        ok, report = check(gds, nets.split(","), read_supplies(supply))
        assert ok and report[-1] == "RING PASS", (line, report)
    assert any(line.endswith(" n=VDD,p=VSS") for line in lines)
