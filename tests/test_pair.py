import klayout.db as db
import pytest
from helpers import check_netlist_matches_layout, layout_of

from bakeplate.pair import matched_pair, pair_units, row_orders
from bakeplate.ringcheck import extract, top_labels
from bakeplate.rules import LAYERS
from bakeplate.sweep import PAIRS

METALS = ["li1", "met1", "met2", "met3"]
CUTS = ["licon", "mcon", "via1", "via2"]


def traced(layout):
    """Flatten the layout in place and extract it; returns the netlist, its layers and the
    net of each port label."""
    top = layout.top_cell()
    labels = top_labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)
    l2n, layers = extract(layout, top)
    nets = {name: l2n.probe_net(layers[metal], point).cluster_id
            for name, [(metal, point), *_] in labels.items()}
    return l2n, layers, nets


def devices(l2n, nets):
    """(centre, port nets) of every extracted device."""
    names = {cluster: name for name, cluster in nets.items()}
    circuit = l2n.netlist().top_circuit()
    found = []
    for device in circuit.each_device():
        terminals = {names.get(device.net_for_terminal(terminal.name).cluster_id)
                     for terminal in device.device_class().terminal_definitions()}
        found.append((device.trans.disp, terminals))
    return found


def net_of(l2n, nets, name):
    return l2n.netlist().top_circuit().net_by_cluster_id(nets[name])


def wiring(l2n, layers, net):
    """Merged area of each metal and the count of each cut on one net."""
    areas = {name: l2n.shapes_of_net(net, layers[name], True).merged().area() for name in METALS}
    counts = {name: l2n.shapes_of_net(net, layers[name], True).merged().count() for name in CUTS}
    return areas, counts


def unit_paths(l2n, layers, net):
    """met1 areas of the net's pieces that reach a unit's contacts, of the other pieces, and
    the number of via1 on each unit piece."""
    metal = l2n.shapes_of_net(net, layers["met1"], True).merged()
    contacts = l2n.shapes_of_net(net, layers["mcon"], True)
    vias = l2n.shapes_of_net(net, layers["via1"], True)
    units = metal.interacting(contacts)
    pieces = [db.Region(polygon) for polygon in units.each()]
    return ([piece.area() for piece in pieces],
            sorted(polygon.area() for polygon in metal.not_interacting(contacts).each()),
            [vias.interacting(piece).count() for piece in pieces])


@pytest.mark.parametrize("polarity, w, l, fingers, ratio, ring", PAIRS)
def test_netlist_matches_layout(build, polarity, w, l, fingers, ratio, ring):
    primitive = matched_pair(polarity, w, l, fingers, ratio, ring=ring, build=build)
    lines = check_netlist_matches_layout(primitive, build)
    assert len(lines) == pair_units(fingers, ratio) + 4
    assert len(primitive.rings) == (1 if ring else 0)
    rows = [line.split()[1:5] for line in lines]
    assert rows.count(["D1", "G1", "S", "BULK"]) == 2 * ratio * fingers
    assert rows.count(["D2", "G2", "S", "BULK"]) == 2 * fingers
    assert rows.count(["BULK"] * 4) == 4
    assert all("nf=1" in line and "m=1" in line for line in lines)


@pytest.mark.parametrize("polarity, w, l, fingers, ratio, ring", PAIRS)
def test_common_centroid(build, polarity, w, l, fingers, ratio, ring):
    layout, _ = layout_of(matched_pair(polarity, w, l, fingers, ratio, ring=ring, build=build),
                          build)
    l2n, _, nets = traced(layout)
    found = devices(l2n, nets)
    sides = {name: [centre for centre, terminals in found if name in terminals]
             for name in ("D1", "D2")}
    assert len(sides["D1"]) == 2 * ratio * fingers and len(sides["D2"]) == 2 * fingers
    for axis in ("x", "y"):
        one, two = ([getattr(centre, axis) for centre in sides[name]] for name in ("D1", "D2"))
        assert sum(one) / len(one) == pytest.approx(sum(two) / len(two), abs=1e-3)

    rows = {}
    for centre, terminals in found:
        rows.setdefault(round(centre.y, 3), []).append((centre.x, terminals == {"BULK"}))
    assert len(rows) == 2
    for row in rows.values():
        dummies = [dummy for _, dummy in sorted(row)]
        assert dummies == [True] + [False] * (len(row) - 2) + [True]


@pytest.mark.parametrize("polarity, w, l, fingers, ratio, ring", PAIRS)
def test_wiring_is_symmetric(build, polarity, w, l, fingers, ratio, ring):
    """At 1:1 both drain nets and both gate nets hold equal metal and cuts. At any ratio each
    unit's own met1 piece (column or gate pad with its riser) is the same size with one via1,
    and the pieces that join the buses, the buses themselves and the cuts left over are equal
    on both sides."""
    layout, _ = layout_of(matched_pair(polarity, w, l, fingers, ratio, ring=ring, build=build),
                          build)
    l2n, layers, nets = traced(layout)
    for one, two in (("D1", "D2"), ("G1", "G2")):
        first, second = (net_of(l2n, nets, name) for name in (one, two))
        if ratio == 1:
            assert wiring(l2n, layers, first) == wiring(l2n, layers, second)
        units, joins, vias = unit_paths(l2n, layers, first)
        other_units, other_joins, other_vias = unit_paths(l2n, layers, second)
        assert len(units) == ratio * len(other_units) == 2 * ratio * fingers
        assert len(set(units + other_units)) == 1 and set(vias + other_vias) == {1}
        assert joins == other_joins
        areas, counts = wiring(l2n, layers, first)
        other_areas, other_counts = wiring(l2n, layers, second)
        assert areas["met2"] == other_areas["met2"]
        assert counts["via1"] - len(units) == other_counts["via1"] - len(other_units)


def test_shortened_riser_reads_unequal(build):
    layout, _ = layout_of(matched_pair("n", 1.0, 0.5, 1, 1, build=build), build)
    l2n, layers, nets = traced(layout)
    drain = net_of(l2n, nets, "D1")
    assert wiring(l2n, layers, drain) == wiring(l2n, layers, net_of(l2n, nets, "D2"))

    # the lowest D1 via that is not the strap's, and the tallest met1 box through it
    via = min(l2n.shapes_of_net(drain, layers["via1"], True).each(),
              key=lambda polygon: (polygon.bbox().bottom, -polygon.bbox().left))
    shapes = layout.top_cell().shapes(layout.layer(*LAYERS["met1"]))
    through = [shape for shape in shapes.each() if shape.bbox().contains(via.bbox().center())]
    riser = max(through, key=lambda shape: shape.bbox().height())
    box = riser.bbox()
    riser.box = db.Box(box.left, box.bottom, box.right, box.top - 100)

    l2n, layers, nets = traced(layout)
    one, two = (wiring(l2n, layers, net_of(l2n, nets, name)) for name in ("D1", "D2"))
    assert one[1] == two[1] and one[0]["met1"] < two[0]["met1"]


@pytest.mark.parametrize("fingers, ratio, bottom, top", [
    (1, 1, "DABD", "DBAD"),
    (2, 1, "DABBAD", "DBAABD"),
    (4, 1, "DABBAABBAD", "DBAABBAABD"),
    (2, 2, "DABAABAD", "DABAABAD"),
    (1, 3, "DAABAD", "DABAAD"),
])
def test_row_orders(fingers, ratio, bottom, top):
    assert ["".join(row) for row in row_orders(fingers, ratio)] == [bottom, top]
    assert pair_units(fingers, ratio) == (bottom + top).count("A") + (bottom + top).count("B")


@pytest.mark.parametrize("polarity, w, l, fingers, ratio", [
    ("x", 1.0, 0.5, 1, 1), ("n", 1.0, 0.5, 0, 1), ("n", 1.0, 0.5, 1.5, 1),
    ("n", 1.0, 0.5, 1, 0), ("p", 1.0, 0.5, 1, 2.5), ("p", 1.0, 0.3, 1, 1),
    ("n", 0.3, 0.5, 1, 1),
])
def test_bad_pair_parameters(tmp_path, polarity, w, l, fingers, ratio):
    with pytest.raises(ValueError):
        matched_pair(polarity, w, l, fingers, ratio, build=tmp_path)
    assert not any(tmp_path.rglob("*.gds"))
