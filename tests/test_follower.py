import json
import math
from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from designs.pfd_cp import follower

ROOT = Path(__file__).parent.parent
BUILD = ROOT / "build"
NETLIST = BUILD / "spice" / "pfd_cp.spice"


def figures(**changes):
    """An operating point whose hand figures are easy: every device 10 uS of gds, 100 uS of gm."""
    values = {f"{key}.{parameter}": value for key in follower.SIDE
              for parameter, value in (("gm", 100e-6), ("gds", 10e-6), ("gmbs", 0.0))}
    values.update(changes)
    return values


def test_output_resistance_by_hand():
    # ro 100 kohm everywhere: each cascode stack 100k + 11 x 50k = 650k, both in parallel 325k,
    # Gm 200 uS, load 50k: loop gain 200u x 325k x 100u x 50k = 325, 50k / 326 = 153.4 ohm
    assert follower.output_resistance(figures()) == pytest.approx(50e3 / 326, rel=1e-9)


@pytest.mark.parametrize("key", ["out_p.gm", "pair_n.gm"])
def test_more_gain_lowers_the_output_resistance(key):
    assert follower.output_resistance(figures(**{key: 200e-6})) < follower.output_resistance(figures())


def test_random_offset_by_hand():
    devices = {key: {"w": 4.0, "l": 1.0} for key in ("pair_n", "pair_p", "fold", "sink")}
    sigma = follower.random_offset(figures(), devices)
    # each device sigma(Vth) = A / 2, four pairs of equal gm over the Gm of two
    from bakeplate.devices import MODEL
    from bakeplate.mismatch import coefficient, models_file
    a_n = coefficient(MODEL["n"], models_file()) / 2
    a_p = coefficient(MODEL["p"], models_file()) / 2
    hand = math.sqrt(2 * 2 * a_n ** 2 + 2 * 2 * a_p ** 2) / 2
    assert sigma == pytest.approx(hand, rel=1e-9)


def test_missing_operating_point_fails():
    with pytest.raises(BenchError, match="no error_mv|no @m.xfol"):
        follower.read_op("error_mv = 0.1\n")
    with pytest.raises(BenchError):
        follower.read_op("")


def test_garbled_operating_point_fails():
    text = "error_mv = 0.1\n" + "\n".join(
        f"{follower.vector(name, polarity, parameter)} = banana"
        for name, polarity in follower.SIDE.values() for parameter in follower.PARAMETERS)
    with pytest.raises((BenchError, ValueError)):
        follower.read_op(text)


def test_no_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no netlist"):
        follower.characterise(tmp_path)


@pytest.fixture(scope="module")
def built():
    if not NETLIST.exists() or not (BUILD / "pfd_cp" / "sizes.json").exists():
        pytest.fail(f"{NETLIST} is not built (make schematic)")
    return json.loads((BUILD / "pfd_cp" / "sizes.json").read_text())


def test_hand_output_resistance_against_ac(tmp_path, built):
    """The drawn follower at tt, 1.2 V and 0.6 V: the hand figure from its operating point and
    the .ac figure agree within a quarter, which a factor of 2 cannot."""
    op = follower.read_op(run_ngspice(follower.deck(NETLIST, "tt", 27, 1.2, "op"), tmp_path / "op"))
    ac = read_figures(run_ngspice(follower.deck(NETLIST, "tt", 27, 1.2, "ac"), tmp_path / "ac"), "rout")[0]
    assert follower.output_resistance(op) == pytest.approx(ac, rel=0.25)


def test_tracking_error_sign_by_a_second_run(tmp_path, built):
    """The op's error against a transient that settles the follower from 0.5 V to 0.6 V."""
    op = follower.read_op(run_ngspice(follower.deck(NETLIST, "tt", 27, 1.2, "op"), tmp_path / "op"))
    deck = follower.deck(NETLIST, "tt", 27, 1.2, "op")
    deck = deck.replace("Vin IN 0 0.6", "Vin IN 0 PWL(0 0.5 1u 0.5 1.1u 0.6)")
    start = deck.index(".control")
    deck = deck[:start] + "\n".join([".control", "tran 1n 20u", "meas tran settled find v(out) at=19u",
                                     "let error_mv = (settled - 0.6) * 1000", "print error_mv",
                                     ".endc", ".end"])
    settled = read_figures(run_ngspice(deck, tmp_path / "tran"), "error_mv")[0]
    assert settled == pytest.approx(op["error_mv"], abs=0.05)
