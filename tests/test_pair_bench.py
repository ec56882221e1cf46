from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.decks import pair_deck

IDEAL = (Path(__file__).parent / "cases" / "ideal_pairs.spice").read_text()


def ideal_deck(pairs, vdd=1.2):
    """The pair bench on ideal pairs, each given as (polarity, ratio, r1, r2, swapped)."""
    entries, cells = [], []
    for index, (polarity, ratio, r1, r2, swapped) in enumerate(pairs):
        name = f"case{index}"
        ports = "D2 D1 G2 G1" if swapped else "D1 D2 G1 G2"
        cells.append(f".subckt {name} D1 D2 G1 G2 S BULK\n"
                     f"X1 {ports} S BULK ideal_pair r1={r1} r2={r2}\n.ends {name}")
        entries.append({"name": name, "polarity": polarity, "ratio": ratio, "units": 2 * (1 + ratio)})
    title, body = pair_deck(entries).split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", IDEAL, *cells, body])


def imbalances(folder, pairs, vdd=1.2):
    return read_figures(run_ngspice(ideal_deck(pairs, vdd), folder), "imbalance_pct")


def test_set_imbalance_reads_back(tmp_path):
    # I1 / I2 = r2 / r1 = 1.0005
    figures = imbalances(tmp_path, [("n", 1, "10k", "10.005k", False),
                                    ("p", 1, "10k", "10.005k", False),
                                    ("n", 2, "5k", "10.005k", False)])
    assert figures == pytest.approx([0.05, 0.05, 0.05], abs=0.005)


def test_balanced_pair_reads_zero(tmp_path):
    figures = imbalances(tmp_path, [("n", 1, "10k", "10k", False), ("p", 2, "5k", "10k", False)],
                         vdd=1.1)
    assert figures == pytest.approx([0, 0], abs=1e-4)


def test_just_past_the_limit(tmp_path):
    figures = imbalances(tmp_path, [("n", 1, "10k", "10.0105k", False), ("p", 1, "10.0105k", "10k", False)])
    assert all(0.1 < figure < 0.11 for figure in figures)


def test_equal_currents_in_a_ratio_2_pair_read_50(tmp_path):
    figures = imbalances(tmp_path, [("n", 2, "10k", "10k", False), ("p", 2, "10k", "10k", False)])
    assert figures == pytest.approx([50, 50], abs=1e-3)


def test_swapped_sides(tmp_path):
    pairs = [("n", 1, "10k", "10.005k"), ("p", 1, "10k", "10.005k"), ("n", 2, "5k", "10k")]
    straight = imbalances(tmp_path / "straight", [(*pair, False) for pair in pairs])
    swapped = imbalances(tmp_path / "swapped", [(*pair, True) for pair in pairs])
    assert straight[:2] == pytest.approx(swapped[:2], abs=0.001)
    assert straight[2] == pytest.approx(0, abs=1e-4)
    assert swapped[2] == pytest.approx(75, abs=1e-3)


def test_order_follows_the_sweep(tmp_path):
    figures = imbalances(tmp_path, [("n", 1, "10k", "10.03k", False), ("p", 1, "10k", "10.01k", False)])
    assert figures == pytest.approx([0.3, 0.1], abs=0.005)
    figures = imbalances(tmp_path, [("n", 1, "10k", "10.01k", False), ("p", 1, "10k", "10.03k", False)])
    assert figures == pytest.approx([0.1, 0.3], abs=0.005)


def test_one_figure_a_pair(tmp_path):
    figures = imbalances(tmp_path, [("n", 1, "10k", "10k", False)] * 3)
    assert len(figures) == 3


def test_missing_cell_fails(tmp_path):
    deck = ideal_deck([("n", 1, "10k", "10k", False)]).replace("ideal_pair r1", "no_such_pair r1")
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path)

