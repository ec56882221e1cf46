import pytest
from helpers import check_netlist_matches_layout

from bakeplate.cascode import cascode_mirror
from bakeplate.devices import DeviceError
from bakeplate.sweep import CASCODES


def devices_of(spice):
    return {row[0]: row[1:5] for row in (line.split() for line in spice.splitlines())
            if row and row[0].startswith("X")}


@pytest.mark.parametrize("size", CASCODES + [("p", 0.42, 0.35, 2, 3, 1.0, 0.35, 2, True)])
def test_netlist_matches_layout(build, size):
    polarity, w, l, fingers, ratio, cascode_w, cascode_l, units, ring = size
    primitive = cascode_mirror(polarity, w, l, fingers, ratio, cascode_w, cascode_l, units,
                               ring=ring, build=build)
    devices = check_netlist_matches_layout(primitive, build)
    assert len(devices) == 2 * (fingers * units * (ratio + 1) + 2)
    assert len(primitive.rings) == (1 if ring else 0)


def test_wide_swing_connections(build):
    devices = devices_of(cascode_mirror("n", 2.0, 1.0, 1, 5, 2.0, 0.5, build=build).spice)
    mirrors = {name[2:]: nets for name, nets in devices.items() if name.startswith("XM")}
    cascodes = {name[2:]: nets for name, nets in devices.items() if name.startswith("XC")}
    assert mirrors.keys() == cascodes.keys()
    for column, (middle, gate, source, _) in mirrors.items():
        drain, cascode_gate, cascode_source, _ = cascodes[column]
        assert cascode_source == middle and source == "RAIL"
        if column.startswith("D"):
            assert (middle, gate, drain, cascode_gate) == ("RAIL",) * 4
        else:
            assert gate == "IN" and cascode_gate == "CASC" and middle == f"X{column[1:]}"
            assert drain == ("IN" if column.startswith("I") else "OUT")
    assert [column[0] for column in sorted(mirrors, key=lambda name: int(name[1:]))] == list("DOOOIOOD")


def test_cascode_sizes_are_its_own(build):
    devices = cascode_mirror("p", 2.0, 1.0, 1, 1, 1.0, 0.5, build=build).spice.splitlines()
    assert all("L=1.0 W=2.0" in line for line in devices if line.startswith("XM"))
    assert all("L=0.5 W=1.0" in line for line in devices if line.startswith("XC"))


@pytest.mark.parametrize("polarity, fingers, ratio, units", [
    ("x", 1, 1, 1), ("n", 1, 0, 1), ("n", 1, 1.5, 1), ("n", 0, 1, 1), ("p", 2.5, 1, 1),
    ("n", 1, 1, 0), ("n", 1, 1, 1.5),
])
def test_bad_mirror_parameters(build, polarity, fingers, ratio, units):
    with pytest.raises(ValueError):
        cascode_mirror(polarity, 1.0, 0.5, fingers, ratio, units=units, build=build)


def test_units_of_a_finger_sit_side_by_side(build):
    devices = devices_of(cascode_mirror("n", 1.0, 0.5, 1, 1, units=2, build=build).spice)
    roles = [name[2] for name in sorted((name for name in devices if name.startswith("XM")),
                                         key=lambda name: int(name[3:]))]
    assert "".join(roles) == "DOIOID"


def test_pfet_cascode_under_the_least_length_is_refused(build):
    with pytest.raises(DeviceError, match="under the model's least"):
        cascode_mirror("p", 1.0, 0.5, 1, 1, 1.0, 0.3, build=build)
