from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.decks import combinations, gate_deck, gate_entry, sequence, wave

IDEAL = (Path(__file__).parent / "cases" / "ideal_gates.spice").read_text()

NAND = lambda levels: 0 if all(levels) else 1  # noqa: E731
INVERT = lambda levels: 1 - levels[0]  # noqa: E731
SELECT = lambda levels: levels[1] if levels[2] else levels[0]  # noqa: E731

# the ideal cell, its inputs, the logic it should have, its loads' tied inputs
INV = ("ideal_inv", 1, INVERT, [])
NAND2 = ("ideal_nand2", 2, NAND, ["vdd"])
NAND3 = ("ideal_nand3", 3, NAND, ["vdd", "vdd"])
NAND4 = ("ideal_nand4", 4, NAND, ["vdd", "vdd", "vdd"])
MUX2 = ("ideal_mux2", 3, SELECT, ["0", "0"])
NOR_AS_NAND2 = ("ideal_nor2", 2, NAND, ["vdd"])
SWITCH_NAND2 = ("switch_nand2", 2, NAND, ["vdd"])
NO_PULLUP_NAND2 = ("switch_nand2_no_pullup_b", 2, NAND, ["vdd"])


def ideal_deck(gates, vdd=1.2):
    """The gates bench on ideal cells, each given as (cell, inputs, logic, ties, values)."""
    entries, cells = [], []
    for index, (cell, inputs, logic, ties, values) in enumerate(gates):
        name = f"case{index}"
        ports = " ".join([f"I{position}" for position in range(inputs)] + ["Y", "VDD", "VSS"])
        cells.append(f".subckt {name} {ports}\nX1 {ports} {cell} {values}\n.ends {name}")
        entries.append(gate_entry(name, inputs, logic, ties))
    title, body = gate_deck(entries).split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", IDEAL, *cells, body])


def wrong(folder, gates, vdd=1.2):
    return read_figures(run_ngspice(ideal_deck(gates, vdd), folder), "wrong_outputs")


def test_correct_gates_read_zero(tmp_path):
    gates = [(*gate, "") for gate in (INV, NAND2, NAND3, NAND4, MUX2)]
    assert wrong(tmp_path / "tt", gates) == [0, 0, 0, 0, 0]
    assert wrong(tmp_path / "low", gates, vdd=1.1) == [0, 0, 0, 0, 0]


def test_nand_wired_as_nor_reads_the_rows_that_differ(tmp_path):
    # NAND and NOR differ where exactly one input is high
    assert wrong(tmp_path, [(*NOR_AS_NAND2, "")]) == [2]


def test_weak_high_level(tmp_path):
    # every NAND2 row but one is high, and 85 % of the supply is past the 10 % margin
    figures = wrong(tmp_path, [(*NAND2, "high=0.85"), (*NAND2, "high=0.91"),
                               (*INV, "high=0.85"), (*INV, "high=0.91")], vdd=1.3)
    assert figures == [3, 0, 1, 0]


def test_output_left_floating_reads_wrong(tmp_path):
    # with A high and B low nothing drives Y, and it keeps the low level it was entered from
    assert wrong(tmp_path, [(*SWITCH_NAND2, ""), (*NO_PULLUP_NAND2, "")], vdd=1.1) == [0, 1]


def test_worst_gate_in_either_order(tmp_path):
    first = wrong(tmp_path / "first", [(*NOR_AS_NAND2, ""), (*NAND4, "high=0.8")])
    second = wrong(tmp_path / "second", [(*NAND4, "high=0.8"), (*NOR_AS_NAND2, "")])
    assert first == [2, 15] and second == [15, 2]


def test_truth_table_order():
    assert combinations(2) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    entry = gate_entry("g", 2, NAND, ["vdd"])
    assert entry["expected"] == [1, 1, 1, 0]
    assert entry["samples"] == [1, 3, 5, 7] and entry["steps"] == 8
    assert entry["waves"][0] == wave([1, 0, 1, 0, 1, 1, 0, 1])
    assert entry["waves"][1] == wave([1, 0, 1, 1, 1, 0, 0, 1])


def test_every_combination_is_entered_from_the_opposite_output():
    for inputs, logic in ((1, INVERT), (2, NAND), (4, NAND), (3, SELECT)):
        table = combinations(inputs)
        expected = [logic(levels) for levels in table]
        steps, samples = sequence(table, expected)
        assert [steps[step] for step in samples] == table
        for step, level in zip(samples, expected):
            assert step > 0 and logic(steps[step - 1]) != level


def test_a_constant_output_needs_no_step_before():
    steps, samples = sequence(combinations(2), [1, 1, 1, 1])
    assert steps == combinations(2) and samples == [0, 1, 2, 3]


def test_wave_steps_only_where_the_level_changes():
    assert wave([0, 0, 1, 1]) == "0n 0 10n 0 10.1n {vdd}"
    assert wave([1, 0]) == "0n {vdd} 5n {vdd} 5.1n 0"


def test_bad_entries():
    with pytest.raises(ValueError):
        gate_entry("g", 2, NAND, [])
    with pytest.raises(ValueError):
        gate_entry("g", 1, lambda levels: 2, [])


def test_missing_cell_fails(tmp_path):
    deck = ideal_deck([(*INV, "")]).replace("ideal_inv \n", "no_such_gate \n")
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path)

