import klayout.db as db
import pytest
from helpers import check_netlist_matches_layout, layout_of

from bakeplate import rules
from bakeplate.draw import Box, Canvas
from bakeplate.rings import CLEARANCE, LEAST_WIDTH, draw_ring, ringed_device
from bakeplate.sweep import RINGS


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
