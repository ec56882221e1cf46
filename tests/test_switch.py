import pytest
from helpers import check_netlist_matches_layout

from bakeplate.switch import switch_pair
from bakeplate.sweep import SWITCHES


@pytest.mark.parametrize("w, l, fingers, ratio, ring", SWITCHES)
def test_netlist_matches_layout(build, w, l, fingers, ratio, ring):
    primitive = switch_pair(w, l, fingers, ratio, ring, build=build)
    devices = check_netlist_matches_layout(primitive, build)
    assert len(devices) == 2 * fingers
    assert len(primitive.rings) == (2 if ring else 0)


def test_netlist_has_the_parallel_connections(build):
    spice = switch_pair(1.0, 0.5, 2, 3, build=build).spice
    rows = [line.split() for line in spice.splitlines() if line.startswith("X")]
    nfets = [row for row in rows if row[1:5] == ["A", "EN", "B", "VSS"]]
    pfets = [row for row in rows if row[1:5] == ["A", "ENB", "B", "VDD"]]
    assert len(nfets) == len(pfets) == 2 and len(rows) == 4
    assert all(row[5].endswith("nfet_01v8_lvt") and "W=1.0" in row for row in nfets)
    assert all(row[5].endswith("pfet_01v8_lvt") and "W=3.0" in row for row in pfets)
    assert all("L=0.5" in row and "m=1" in row for row in rows)


@pytest.mark.parametrize("l, fingers, ratio", [
    (0.5, 0, 2), (0.5, 1.5, 2), (0.5, 1, 0), (0.3, 1, 2),
])
def test_bad_switch_parameters(tmp_path, l, fingers, ratio):
    with pytest.raises(ValueError):
        switch_pair(1.0, l, fingers, ratio, build=tmp_path)
    assert not any(tmp_path.rglob("*.gds"))
