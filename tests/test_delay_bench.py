import math
from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.decks import delay_deck, delay_entry

IDEAL = (Path(__file__).parent / "cases" / "ideal_gates.spice").read_text()

# 20 kohm and 10 kohm into 10 fF, to the half-supply crossing
SLOW = 20e3 * 10e-15 * math.log(2) * 1e12
FAST = 10e3 * 10e-15 * math.log(2) * 1e12

INV = ("rc_inv", ["A"], "A", True, [])
EVEN = ("rc_inv_even", ["A"], "A", True, [])
BUFFER = ("rc_buffer", ["I0", "I1", "S"], "I0", False, ["0", "0"])


def ideal_deck(gates, vdd=1.2):
    """The delay bench on ideal cells, each given as (cell, inputs, driven, inverting, ties)."""
    entries, cells = [], []
    for index, (cell, inputs, driven, inverting, ties) in enumerate(gates):
        name = f"case{index}"
        ports = " ".join(inputs + ["Y", "VDD", "VSS"])
        cells.append(f".subckt {name} {ports}\nX1 {ports} {cell}\n.ends {name}")
        entries.append(delay_entry(name, inputs, driven, inverting, ties))
    title, body = delay_deck(entries).split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", IDEAL, *cells, body])


def run(deck, folder):
    output = run_ngspice(deck, folder)
    return read_figures(output, "delay_rise_ps"), read_figures(output, "delay_fall_ps")


def delays(folder, gates):
    return run(ideal_deck(gates), folder)


def test_rising_and_falling_outputs_of_an_inverter(tmp_path):
    rise, fall = delays(tmp_path, [INV])
    assert rise == pytest.approx([SLOW], abs=2)
    assert fall == pytest.approx([FAST], abs=2)


def test_rising_and_falling_outputs_of_a_buffer(tmp_path):
    rise, fall = delays(tmp_path, [BUFFER])
    assert rise == pytest.approx([SLOW], abs=2)
    assert fall == pytest.approx([FAST], abs=2)


def test_order_follows_the_sweep(tmp_path):
    rise, fall = delays(tmp_path / "first", [INV, EVEN])
    assert rise == pytest.approx([SLOW, FAST], abs=2) and fall == pytest.approx([FAST, FAST], abs=2)
    rise, fall = delays(tmp_path / "second", [EVEN, INV])
    assert rise == pytest.approx([FAST, SLOW], abs=2) and fall == pytest.approx([FAST, FAST], abs=2)


def test_inverter_taken_for_a_buffer_reads_far_off(tmp_path):
    # each output edge is taken from the other input edge, 5 ns away
    rise, fall = delays(tmp_path, [("rc_inv", ["A"], "A", False, [])])
    assert rise[0] > 4000 and fall[0] < -4000


def test_bad_entries():
    with pytest.raises(ValueError):
        delay_entry("g", ["A", "B"], "C", True, ["vdd"])
    with pytest.raises(ValueError):
        delay_entry("g", ["A", "B"], "B", True, [])


def test_driven_input_takes_its_place():
    nand = delay_entry("g", ["A", "B", "C"], "C", True, ["vdd", "vdd"])
    assert nand["nets"] == ["vdd", "vdd", "IN"]
    assert delay_entry("g", ["I0", "I1", "S"], "I0", False, ["0", "0"])["nets"] == ["IN", "0", "0"]


def test_missing_cell_fails(tmp_path):
    deck = ideal_deck([INV]).replace("X1 A Y VDD VSS rc_inv\n", "X1 A Y VDD VSS no_such_gate\n")
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path)


def test_output_that_never_crosses_fails(tmp_path):
    # with its output tied to VSS the measure finds no edge and ngspice reports it
    deck = ideal_deck([INV]).replace("X1 A Y VDD VSS rc_inv\n", "X1 A Y VDD VSS rc_inv\nRtie Y VSS 1\n")
    with pytest.raises(BenchError):
        run(deck, tmp_path)

