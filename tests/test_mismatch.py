import math

import pytest

from bakeplate.bench import BenchError, read_figures, run_ngspice
from bakeplate.mismatch import (coefficient, combined, device_spread, gm_over_id, models_file,
                                pelgrom_pct, sample_sigmas)
from bakeplate.pair import matched_pair, pair_units

LINE = "+ sw_mm_vth0_sky130_fd_pr__{model} = {value} ;  threshold\n"


def models(tmp_path, text):
    path = tmp_path / "models_global.spice"
    path.write_text(".param\n" + text)
    return path


def samples(folder, rows):
    for index, values in enumerate(rows, start=1):
        run = folder / f"tt_sample_{index}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("".join(f"imbalance_pct = {value}\n" for value in values))
    return folder


# Pelgrom's law

def test_pelgrom_by_hand():
    # 10 /V x 5 mV um x sqrt(1/1 + 1/1) = 7.07 %
    assert pelgrom_pct(5e-3, 10, 1, 1) == pytest.approx(7.0711, abs=1e-4)
    assert pelgrom_pct(5e-3, 10, 2, 2) == pytest.approx(5.0, abs=1e-4)


def test_pelgrom_unequal_sides_in_both_orders():
    assert pelgrom_pct(5e-3, 10, 1, 4) == pelgrom_pct(5e-3, 10, 4, 1) \
        == pytest.approx(100 * 10 * 5e-3 * math.sqrt(1.25))


# the kit's coefficient

def test_kit_coefficients():
    path = models_file()
    assert coefficient("nfet_01v8_lvt", path) == pytest.approx(5.456e-3)
    assert coefficient("pfet_01v8_lvt", path) == pytest.approx(1.089e-2)


def test_coefficient_of_one_model_among_others(tmp_path):
    path = models(tmp_path, LINE.format(model="nfet_01v8", value="3e-3")
                  + LINE.format(model="nfet_01v8_lvt", value="5e-3"))
    assert coefficient("nfet_01v8_lvt", path) == 5e-3
    assert coefficient("nfet_01v8", path) == 3e-3


@pytest.mark.parametrize("text", [
    "",
    LINE.format(model="nfet_01v8_lvt", value="five"),
    LINE.format(model="nfet_01v8_lvt", value="-5e-3"),
    LINE.format(model="nfet_01v8_lvt", value="5e-3") * 2,
])
def test_missing_or_garbled_coefficient_fails(tmp_path, text):
    with pytest.raises(BenchError):
        coefficient("nfet_01v8_lvt", models(tmp_path, text))


def test_missing_models_file_fails(tmp_path):
    with pytest.raises(OSError):
        coefficient("nfet_01v8_lvt", tmp_path / "nokit" / "models_global.spice")


# samples

def test_sigma_of_each_pair_in_order(tmp_path):
    sigmas, count = sample_sigmas(samples(tmp_path, [[1, 2], [3, 2]]), ["a", "b"])
    assert count == 2
    assert sigmas == {"a": pytest.approx(math.sqrt(5)), "b": pytest.approx(2)}
    sigmas, _ = sample_sigmas(samples(tmp_path / "swapped", [[2, 1], [2, 3]]), ["a", "b"])
    assert sigmas == {"a": pytest.approx(2), "b": pytest.approx(math.sqrt(5))}


def test_no_samples_fails(tmp_path):
    with pytest.raises(BenchError):
        sample_sigmas(tmp_path, ["a"])


def test_sample_with_a_figure_short_fails(tmp_path):
    with pytest.raises(BenchError):
        sample_sigmas(samples(tmp_path, [[1, 2], [3]]), ["a", "b"])


def test_garbled_sample_fails(tmp_path):
    with pytest.raises(BenchError):
        sample_sigmas(samples(tmp_path, [[1, 2], [3, "nan"]]), ["a", "b"])


# gm/Id from the gate step, against the device's own figures

def test_gm_over_id_matches_the_device_operating_point(build, tmp_path):
    pair = matched_pair("n", 1.0, 0.5, 1, 1, build=build)
    _, netlist = pair.write(build)
    entry = {"name": pair.name, "polarity": "n", "ratio": 1, "units": pair_units(1, 1)}
    stepped = gm_over_id(entry, netlist, tmp_path / "step")

    # one unit at the pair's bias, read from ngspice's device table
    library = combined() / "sky130.lib.spice"
    deck = "\n".join([
        "* one unit at 10 uA", f".lib {library} tt", ".temp 27",
        "Vg g 0 0.8", "Vd d 0 0.6", "Is s 0 10u",
        "X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt W=1.0 L=0.5 nf=1",
        ".control", "op",
        "let ratio = @m.x1.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.x1.msky130_fd_pr__nfet_01v8_lvt[id]",
        "print ratio", ".endc", ".end", ""])
    [device] = read_figures(run_ngspice(deck, tmp_path / "device"), "ratio")
    assert 5 < device < 30
    assert stepped == pytest.approx(device, rel=0.02)


def test_gate_step_on_a_pair_that_ignores_its_gates_fails(tmp_path):
    netlist = tmp_path / "flat.spice"
    netlist.write_text(".subckt flat D1 D2 G1 G2 S BULK\nR1 D1 S 10k\nR2 D2 S 10k\n.ends flat\n")
    entry = {"name": "flat", "polarity": "n", "ratio": 1, "units": 4}
    with pytest.raises(BenchError):
        gm_over_id(entry, netlist, tmp_path / "run")


# lone units

def test_nfet_threshold_spread_near_the_coefficient(tmp_path):
    expected = coefficient("nfet_01v8_lvt", models_file()) / math.sqrt(1.0 * 0.5)
    spread = device_spread("n", 1.0, 0.5, 100, tmp_path)
    assert 0.75 * expected < spread < 1.25 * expected
