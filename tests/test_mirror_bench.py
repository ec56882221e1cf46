import re
from pathlib import Path

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.decks import mirror_deck

CASES = Path(__file__).parent / "cases"
IDEAL = "\n".join((CASES / name).read_text()
                  for name in ("ideal_mirrors.spice", "ideal_cascodes.spice"))

# the ideal input is 10 kohm, so its drain sits 0.1 V from the rail per 10 uA
INPUT_RESISTANCE = 10e3


def simple(cell, polarity, fingers, ratio, gain):
    return {"cell": cell, "polarity": polarity, "fingers": fingers, "ratio": ratio,
            "values": f"gain={gain}"}


def cascode(cell, polarity, fingers, ratio, gain, conductance, bias=0.5):
    return {"cell": cell, "polarity": polarity, "fingers": fingers, "ratio": ratio,
            "values": f"gain={gain} conductance={conductance}", "bias": bias}


def ideal_deck(mirrors, vdd=1.2):
    """The mirror bench on ideal cells, each wrapped in a subcircuit of its own."""
    entries, cells = [], []
    for index, mirror in enumerate(mirrors):
        name = f"case{index}"
        entry = {"name": name, "polarity": mirror["polarity"], "fingers": mirror["fingers"],
                 "ratio": mirror["ratio"]}
        ports = "IN OUT RAIL BULK"
        if "bias" in mirror:
            entry.update(cascode=True, bias=mirror["bias"])
            ports = "IN OUT CASC RAIL BULK"
        cells.append(f".subckt {name} {ports}\n"
                     f"X1 {ports} {mirror['cell']} {mirror['values']}\n.ends {name}")
        entries.append(entry)
    title, body = mirror_deck(entries).split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", IDEAL, *cells, body])


def ratio_errors(folder, mirrors):
    """Run the mirror bench on ideal mirrors, each given as (subcircuit, polarity, fingers, ratio, gain)."""
    deck = ideal_deck([simple(*mirror) for mirror in mirrors])
    return read_figures(run_ngspice(deck, folder), "ratio_error_pct")


def cascode_changes(folder, mirrors, vdd=1.2):
    return read_figures(run_ngspice(ideal_deck(mirrors, vdd), folder), "cascode_change_pct")


def hand_change(gain, current, conductance):
    """Output I = gain x Iin + G x Vds, so the change from 0.8 V down to 0.4 V is G x 0.4 over I(0.8)."""
    return conductance * 0.4 / (gain * current + conductance * 0.8) * 100


def hand_ratio_error(ratio, gain, current, conductance):
    """The output is held at the input drain, Iin x 10 kohm from the rail."""
    output = gain * current + conductance * current * INPUT_RESISTANCE
    return abs(output / (ratio * current) - 1) * 100


def swap_drain_holds(deck):
    """The deck with every cascode's 0.4 V and 0.8 V drain holds exchanged."""
    swapped, count = re.subn(r"^(V(?:low|high)\d+ .* )(0\.4|0\.8)$",
                             lambda hold: hold.group(1) + {"0.4": "0.8", "0.8": "0.4"}[hold.group(2)],
                             deck, flags=re.MULTILINE)
    assert count and count % 2 == 0
    return swapped


# simple mirrors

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


def test_mirror_that_cannot_take_its_input_reads_far_off(tmp_path):
    # Without the clamp the input would sit at 2 V and the output copy it exactly.
    errors = ratio_errors(tmp_path, [("ideal_n_starved", "n", 1, 1, 1), ("ideal_p_starved", "p", 1, 1, 1)])
    assert all(error > 30 for error in errors)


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


def test_simple_mirrors_print_no_cascode_figure(tmp_path):
    log = run_ngspice(ideal_deck([simple("ideal_n", "n", 1, 5, 5)]), tmp_path)
    with pytest.raises(BenchError, match="printed no cascode_change_pct"):
        read_figures(log, "cascode_change_pct")


# cascode mirrors

@pytest.mark.parametrize("vdd", [1.1, 1.3])
def test_set_conductance_reads_the_hand_value(tmp_path, vdd):
    changes = cascode_changes(tmp_path, [
        cascode("ideal_cascode_n", "n", 1, 5, 5, 1e-6),
        cascode("ideal_cascode_p", "p", 1, 5, 5, 1e-6),
        cascode("ideal_cascode_n", "n", 8, 1, 1, 4e-6),
        cascode("ideal_cascode_p", "p", 2, 3, 3, 2e-6),
    ], vdd)
    assert changes == pytest.approx([hand_change(5, 10e-6, 1e-6), hand_change(5, 10e-6, 1e-6),
                                     hand_change(1, 80e-6, 4e-6), hand_change(3, 20e-6, 2e-6)],
                                    abs=0.05)


def test_ideal_figure_does_not_follow_the_supply(tmp_path):
    mirrors = [cascode("ideal_cascode_n", "n", 1, 1, 1, 5e-6),
               cascode("ideal_cascode_p", "p", 1, 1, 1, 5e-6)]
    low = cascode_changes(tmp_path / "low", mirrors, vdd=1.1)
    high = cascode_changes(tmp_path / "high", mirrors, vdd=1.3)
    assert low == pytest.approx(high, abs=1e-3)
    assert low == pytest.approx([hand_change(1, 10e-6, 5e-6)] * 2, abs=0.05)


def test_doubled_conductance_reads_far_off(tmp_path):
    hand = hand_change(5, 10e-6, 1e-6)
    changes = cascode_changes(tmp_path, [cascode("ideal_cascode_n", "n", 1, 5, 5, 2e-6),
                                         cascode("ideal_cascode_p", "p", 1, 5, 5, 2e-6)])
    for change in changes:
        assert abs(change - hand) > 0.05
        assert 1.9 < change / hand < 2.0


def test_swapped_drain_sweep_reads_far_off(tmp_path):
    mirrors = [cascode("ideal_cascode_n", "n", 1, 1, 1, 20e-6),
               cascode("ideal_cascode_p", "p", 1, 1, 1, 20e-6)]
    hand = hand_change(1, 10e-6, 20e-6)
    deck = swap_drain_holds(ideal_deck(mirrors))
    changes = read_figures(run_ngspice(deck, tmp_path), "cascode_change_pct")
    assert all(change - hand > 10 for change in changes)


def test_nfet_cell_entered_as_pfet_reads_far_off(tmp_path):
    """Swept from the wrong rail, the cell mirrors nothing and only its conductance is left."""
    deck = ideal_deck([cascode("ideal_cascode_n", "p", 1, 5, 5, 1e-6)])
    log = run_ngspice(deck, tmp_path)
    assert read_figures(log, "cascode_change_pct")[0] - hand_change(5, 10e-6, 1e-6) > 40
    assert read_figures(log, "ratio_error_pct")[0] > 90


def test_cascode_just_past_and_inside_the_limit(tmp_path):
    past, inside = hand_change(5, 10e-6, 1.3e-6), hand_change(5, 10e-6, 1.25e-6)
    assert 1.01 < past < 1.03 and 0.97 < inside < 0.99
    changes = cascode_changes(tmp_path, [cascode("ideal_cascode_n", "n", 1, 5, 5, 1.3e-6),
                                         cascode("ideal_cascode_p", "p", 1, 5, 5, 1.25e-6)])
    assert changes == pytest.approx([past, inside], abs=0.005)
    assert changes[0] > 1 > changes[1]


def test_cascode_order_follows_the_sweep(tmp_path):
    """Simple entries in between, so the cascode figures count cascode entries only."""
    low, high = hand_change(5, 10e-6, 0.5e-6), hand_change(5, 10e-6, 3e-6)
    for order, (first, second) in enumerate([(0.5e-6, 3e-6), (3e-6, 0.5e-6)]):
        mirrors = [simple("ideal_n", "n", 1, 5, 5 * 1.01),
                   cascode("ideal_cascode_n", "n", 1, 5, 5, first),
                   simple("ideal_p", "p", 1, 5, 5 * 1.03),
                   cascode("ideal_cascode_p", "p", 1, 5, 5, second)]
        log = run_ngspice(ideal_deck(mirrors), tmp_path / str(order))
        expected = [low, high] if order == 0 else [high, low]
        assert read_figures(log, "cascode_change_pct") == pytest.approx(expected, abs=0.05)
        assert len(read_figures(log, "ratio_error_pct")) == 4


def test_ratio_error_of_a_cascode_reads_the_hand_value(tmp_path):
    mirrors = [cascode("ideal_cascode_n", "n", 1, 5, 5 * 1.01, 0),
               cascode("ideal_cascode_p", "p", 1, 5, 5 * 0.99, 0),
               cascode("ideal_cascode_n", "n", 1, 5, 5, 1e-6),
               cascode("ideal_cascode_p", "p", 2, 3, 3 * 1.01, 1e-6)]
    errors = read_figures(run_ngspice(ideal_deck(mirrors), tmp_path), "ratio_error_pct")
    assert errors == pytest.approx([hand_ratio_error(5, 5 * 1.01, 10e-6, 0),
                                    hand_ratio_error(5, 5 * 0.99, 10e-6, 0),
                                    hand_ratio_error(5, 5, 10e-6, 1e-6),
                                    hand_ratio_error(3, 3 * 1.01, 20e-6, 1e-6)], abs=0.05)


@pytest.mark.parametrize("vdd", [1.1, 1.3])
def test_cascode_gate_sits_at_its_bias_from_the_rail(tmp_path, vdd):
    mirrors = [{"cell": "ideal_gate_probe_n", "polarity": "n", "fingers": 1, "ratio": 1,
                "values": "gain=1 bias=0.45", "bias": 0.45},
               {"cell": "ideal_gate_probe_p", "polarity": "p", "fingers": 1, "ratio": 1,
                "values": "gain=1 bias=0.45", "bias": 0.45}]
    errors = read_figures(run_ngspice(ideal_deck(mirrors, vdd), tmp_path), "ratio_error_pct")
    assert errors == pytest.approx([0, 0], abs=1e-3)


# failures

def test_cascode_figure_missing_beside_the_ratio_fails():
    with pytest.raises(BenchError):
        read_figures("ratio_error_pct = 1.0\nratio_error_pct = 0.5\n", "cascode_change_pct")


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        run_ngspice("broken deck\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n", tmp_path)


@pytest.mark.parametrize("cell", ["nosuchcell", "ideal_n"])
def test_cascode_entry_without_a_cascode_cell_fails(tmp_path, cell):
    """A missing cell, and a simple mirror's four ports where the bench wires five."""
    deck = ideal_deck([cascode("ideal_cascode_n", "n", 1, 5, 5, 1e-6)])
    deck = deck.replace("X1 IN OUT CASC RAIL BULK ideal_cascode_n gain=5 conductance=1e-06",
                        f"X1 IN OUT CASC RAIL BULK {cell}")
    assert cell in deck
    with pytest.raises(BenchError, match="ngspice failed"):
        run_ngspice(deck, tmp_path)
