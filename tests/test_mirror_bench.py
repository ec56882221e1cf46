from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.sweep import mirror_deck

IDEAL = (Path(__file__).parent / "cases" / "ideal_mirrors.spice").read_text()


def ratio_errors(folder, mirrors):
    """Run the mirror bench on ideal mirrors, each given as (subcircuit, polarity, fingers, ratio, gain)."""
    entries, cells = [], []
    for index, (cell, polarity, fingers, ratio, gain) in enumerate(mirrors):
        name = f"case{index}"
        cells.append(f".subckt {name} IN OUT RAIL BULK\n"
                     f"X1 IN OUT RAIL BULK {cell} gain={gain}\n.ends {name}")
        entries.append({"name": name, "polarity": polarity, "fingers": fingers, "ratio": ratio})
    deck = mirror_deck(entries)
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.2", IDEAL, *cells, body])
    return read_figures(run_ngspice(deck, folder), "ratio_error_pct")


def test_one_percent_reads_one(tmp_path):
    errors = ratio_errors(tmp_path, [
        ("ideal_n", "n", 1, 5, 5 * 1.01),
        ("ideal_p", "p", 1, 5, 5 * 1.01),
        ("ideal_n", "n", 8, 1, 1 * 0.99),
        ("ideal_p", "p", 2, 3, 3 * 0.99),
    ])
    assert errors == pytest.approx([1.0, 1.0, 1.0, 1.0], abs=0.05)


def test_exact_mirror_reads_zero(tmp_path):
    errors = ratio_errors(tmp_path, [("ideal_n", "n", 1, 5, 5), ("ideal_p", "p", 1, 1, 1)])
    assert errors == pytest.approx([0, 0], abs=1e-3)


def test_just_past_the_limit(tmp_path):
    errors = ratio_errors(tmp_path, [("ideal_n", "n", 1, 5, 5 * 1.021), ("ideal_p", "p", 1, 5, 5 * 0.979)])
    assert all(2.0 < error < 2.2 for error in errors)


def test_swapped_input_and_output_reads_far_off(tmp_path):
    errors = ratio_errors(tmp_path, [("ideal_n_swapped", "n", 1, 5, 5 * 1.01)])
    assert errors[0] > 50


def test_doubled_ratio_reads_far_off(tmp_path):
    errors = ratio_errors(tmp_path, [("ideal_n", "n", 1, 5, 2 * 5 * 1.01), ("ideal_p", "p", 1, 5, 2 * 5 * 1.01)])
    assert all(error > 90 for error in errors)


def test_order_follows_the_sweep(tmp_path):
    errors = ratio_errors(tmp_path, [("ideal_n", "n", 1, 5, 5 * 1.03), ("ideal_p", "p", 1, 5, 5 * 1.01)])
    assert errors == pytest.approx([3.0, 1.0], abs=0.05)
    errors = ratio_errors(tmp_path, [("ideal_n", "n", 1, 5, 5 * 1.01), ("ideal_p", "p", 1, 5, 5 * 1.03)])
    assert errors == pytest.approx([1.0, 3.0], abs=0.05)


@pytest.mark.parametrize("text", [
    "",
    "some other = 1.0\n",
    "ratio_error_pct = abc\n",
    "ratio_error_pct = nan\n",
    "ratio_error_pct = 1.0 %\n",
    "ratio_error_pct: 1.0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(BenchError):
        read_figures(text, "ratio_error_pct")


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        run_ngspice("broken deck\nX1 a b nosuchcell\n.end\n", tmp_path)
