import tomllib
from pathlib import Path

import pytest

from bakeplate.gates import KINDS
from bakeplate.sweep import (CASCODE_BIAS, CASCODES, DRIVER_SIZES, GATE_SIZES, MIRRORS, PAIRS,
                             RINGS, SWITCHES, cells, delays, gates)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())

# ngspice's own defaults
DEFAULTS = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14}


def test_configuration_lists_the_sweep():
    assert CONFIG["library"]["cells"] == cells()


@pytest.mark.parametrize("sweep", [MIRRORS, CASCODES], ids=["simple", "cascode"])
def test_sweep_covers_sizes_of_each_polarity(sweep):
    for polarity in ("n", "p"):
        sizes = [size for size in sweep if size[0] == polarity]
        fingers = [size[3] for size in sizes]
        ratios = [size[4] for size in sizes]
        assert len(sizes) >= 3
        assert min(fingers) == 1 and max(fingers) >= 8
        assert 1 in ratios and max(ratios) > 1
        assert any(size[4] == 5 and size[2] >= 0.5 for size in sizes)


def test_sweep_covers_pairs_of_each_polarity():
    for polarity in ("n", "p"):
        sizes = [size for size in PAIRS if size[0] == polarity and not size[-1]]
        fingers = [size[3] for size in sizes]
        assert len(sizes) >= 3
        assert min(fingers) == 1 and max(fingers) >= 4
        assert {size[4] for size in sizes} >= {1, 2}
        assert any(size[3] == 1 and size[4] == 1 for size in sizes)
    assert any(size[-1] for size in PAIRS)


def test_sweep_covers_every_gate_at_two_sizes():
    assert len(GATE_SIZES) >= 2
    assert (0.42, 0.15, 1) in [size[:3] for size in GATE_SIZES]
    assert max(size[2] for size in GATE_SIZES) > 1
    names = cells()
    for kind in KINDS:
        extra = len(DRIVER_SIZES) if kind == "inv" else 0
        assert len([name for name in names if name.startswith(f"{kind}_")]) == len(GATE_SIZES) + extra
    assert len(gates()) == len(KINDS) * len(GATE_SIZES) + len(DRIVER_SIZES)
    assert len(delays()) == len(gates())


def test_simulation_tolerances_are_tighter_than_defaults():
    options = dict(item.split("=") for item in CONFIG["spice"]["options"].split() if "=" in item)
    for name, default in DEFAULTS.items():
        assert float(options[name]) < default, name


def test_sweep_covers_switches_and_rings():
    assert len([size for size in SWITCHES if not size[-1]]) >= 3
    assert any(size[-1] for size in SWITCHES)
    assert any(size[-1] for size in MIRRORS + CASCODES)
    for kind in ("p", "n"):
        widths = {size[1] for size in RINGS if size[0] == kind}
        assert len(widths) >= 3


def test_every_cascode_has_a_bias_inside_the_supply():
    for polarity in ("n", "p"):
        assert 0 < CASCODE_BIAS[polarity] < 1.1


def test_cell_names_are_unique():
    assert len(set(cells())) == len(cells())
