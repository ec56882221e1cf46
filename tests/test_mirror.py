import pytest
from helpers import check_netlist_matches_layout

from bakeplate import rules
from bakeplate.mirror import finger_order, simple_mirror
from bakeplate.sweep import MIRRORS


@pytest.mark.parametrize("polarity, w, l, fingers, ratio, ring",
                         MIRRORS + [("p", 0.42, 0.35, 2, 1, False), ("p", 1.0, 0.5, 1, 2, True)])
def test_netlist_matches_layout(build, polarity, w, l, fingers, ratio, ring):
    primitive = simple_mirror(polarity, w, l, fingers, ratio, ring=ring, build=build)
    devices = check_netlist_matches_layout(primitive, build)
    assert len(devices) == fingers * (ratio + 1) + 2


def test_netlist_has_the_mirror_connections(build):
    spice = simple_mirror("n", 1.0, 0.5, 1, 5, build=build).spice
    rows = [line.split() for line in spice.splitlines() if line.startswith("X")]
    outputs = [row for row in rows if row[1:4] == ["OUT", "IN", "RAIL"]]
    inputs = [row for row in rows if row[1:4] == ["IN", "IN", "RAIL"]]
    dummies = [row for row in rows if row[1:4] == ["RAIL", "RAIL", "RAIL"]]
    assert (len(inputs), len(outputs), len(dummies)) == (1, 5, 2)
    assert all("L=0.5" in row and "W=1.0" in row for row in rows)


@pytest.mark.parametrize("fingers, ratio, expected", [
    (1, 1, "DOID"),
    (1, 5, "DOOOIOOD"),
    (2, 1, "DOIOID"),
    (4, 1, "DOIOIOIOID"),
])
def test_finger_order(fingers, ratio, expected):
    assert "".join(finger_order(fingers, ratio)) == expected


def test_inputs_are_spread_over_the_row():
    row = finger_order(8, 1)[1:-1]
    assert row.count("I") == 8 and row.count("O") == 8
    assert "II" not in "".join(row) and "OO" not in "".join(row)


@pytest.mark.parametrize("polarity, fingers, ratio", [
    ("x", 1, 1), ("n", 1, 0), ("n", 1, 1.5), ("n", 0, 1), ("p", 2.5, 1),
])
def test_bad_mirror_parameters(build, polarity, fingers, ratio):
    with pytest.raises(ValueError):
        simple_mirror(polarity, 1.0, 0.5, fingers, ratio, build=build)


@pytest.mark.parametrize("value, up, expected", [
    (0.27, True, 0.27),
    (0.271, True, 0.275),
    (0.271, False, 0.27),
    (-0.271, True, -0.27),
    (-0.271, False, -0.275),
])
def test_snap_to_grid(value, up, expected):
    assert rules.snap(value, up) == pytest.approx(expected)
