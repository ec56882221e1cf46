import re
import tomllib
from pathlib import Path

import pytest

from bakeplate.bench import FIGURE, BenchError, read_figures, run_ngspice
from bakeplate.mismatch import combined

ROOT = Path(__file__).parent.parent
DECK = ROOT / "benches" / "deadzone.sp"
CASES = Path(__file__).parent / "cases"
STAND_IN = "\n".join((CASES / name).read_text()
                     for name in ("ideal_pfd_cp.spice", "ideal_switch_pump.spice"))
NETLIST = ROOT / "build" / "spice" / "pfd_cp.spice"

# the sign-off's [spice] options
OPTIONS = ".options " + tomllib.loads(
    (Path(__file__).parent.parent / "signoff" / "pfd_cp.toml").read_text())["spice"]["options"]

PRINTED = ["icp_ua", "q0_fc", "q0_fc"] + ["net_ratio"] * 4 + ["gain_ratio"] * 4

# Expected sign of Q in the printed order: (+30 ps, SIGN low), (-30 ps, SIGN low),
# (+30 ps, SIGN high), (-30 ps, SIGN high).
SIGNS = [1, -1, -1, 1]

# charge of 50 uA for 30 ps, in fC
UNIT = 1.5


def deck(detector="ideal_detector overlap=1n", swap_inputs=False, stop=None, **steering):
    """The deadzone deck on ideal_detector or the schematic's pfd, with ideal_steering.

    Keywords are ideal_steering parameters. swap_inputs feeds REF to DIV and DIV to REF,
    and stop ends the transient early.
    """
    title, body = DECK.read_text().split("\n", 1)
    parameters = " ".join(f"{name}={value}" for name, value in steering.items())
    cell = (".subckt stand_in REF DIV SIGN IREF CPOUT VDD VSS\n"
            f"Xdetector REF DIV up dn VDD VSS {detector}\n"
            f"Xsteering up dn SIGN CPOUT VDD VSS ideal_steering {parameters}\n"
            "Rref IREF VSS 10k\n.ends stand_in")
    # the schematic's netlist holds its own pfd_cp
    instance = "\nXdut ref div sign iref cpout vdd 0 pfd_cp\n"
    assert instance in body
    inputs = "div ref" if swap_inputs else "ref div"
    body = body.replace(instance, f"\nXdut {inputs} sign iref cpout vdd 0 stand_in\n")
    if stop:
        assert "\ntran 1n 25.95u 0 10n\n" in body
        body = body.replace("\ntran 1n 25.95u 0 10n\n", f"\ntran 1n {stop} 0 10n\n")
    return "\n".join([title, ".param vdd=1.2", OPTIONS, STAND_IN, cell, body])


def figures(output):
    return {name: read_figures(output, name)
            for name in ("icp_ua", "q0_fc", "net_ratio", "gain_ratio")}


def run(folder, **kwargs):
    return figures(run_ngspice(deck(**kwargs), folder))


@pytest.fixture(scope="module")
def ideal_output(tmp_path_factory):
    return run_ngspice(deck(), tmp_path_factory.mktemp("ideal"))


# stand-in
def test_ideal_pump_reads_one(ideal_output):
    printed = [FIGURE.match(line) for line in ideal_output.splitlines()]
    assert [match.group(1) for match in printed if match] == PRINTED
    read = figures(ideal_output)
    assert read["icp_ua"] == pytest.approx([50], abs=0.01)
    assert read["q0_fc"] == pytest.approx([0, 0], abs=0.01)
    assert read["net_ratio"] == pytest.approx([1] * 4, abs=0.01)
    assert read["gain_ratio"] == pytest.approx([1] * 4, abs=0.01)


def test_idle_current_counts_over_the_whole_period(tmp_path):
    # 1 nA for 4 us is 4 fC. A window of 200 ns would count 0.2 fC and read 1 +- 0.13.
    read = run(tmp_path, idle="1n")
    assert read["icp_ua"] == pytest.approx([50], abs=0.01)
    assert read["q0_fc"] == pytest.approx([4, 4], abs=0.01)
    assert read["net_ratio"] == pytest.approx([1 + 4 / (sign * UNIT) for sign in SIGNS], abs=0.01)
    assert read["gain_ratio"] == pytest.approx([1] * 4, abs=0.01)


def test_shared_dummy_node_gives_back_half(tmp_path):
    # C_D / (C_D + C_S), the dummy node held through 100k, 100k x 100 fF against 30 ps
    read = run(tmp_path, cs="50f", cd="50f", hold="100k")
    assert read["net_ratio"] == pytest.approx([0.5] * 4, abs=0.02)
    assert read["gain_ratio"] == pytest.approx([0.5] * 4, abs=0.02)


def test_dead_pump_reads_zero(tmp_path):
    read = run(tmp_path, iup=0, idn=0)
    assert read["icp_ua"] == pytest.approx([0], abs=0.01)
    assert read["net_ratio"] == pytest.approx([0] * 4, abs=0.01)
    assert read["gain_ratio"] == pytest.approx([0] * 4, abs=0.01)


def test_weak_pump_is_divided_by_45ua(tmp_path):
    # 44 / 45. Divided by its own current it would read 1.00, as the 50 uA pump does.
    read = run(tmp_path, iup="44u", idn="44u")
    assert read["icp_ua"] == pytest.approx([44], abs=0.01)
    assert read["net_ratio"] == pytest.approx([44 / 45] * 4, abs=0.003)
    assert read["gain_ratio"] == pytest.approx([44 / 45] * 4, abs=0.003)


def test_stuck_pump_reads_above_the_limit(tmp_path):
    # UP on reads 50 uA and DN on 0, so I is 45 uA, and Q is 50 uA for 4 us
    read = run(tmp_path, stuck=1)
    assert read["icp_ua"] == pytest.approx([25], abs=0.01)
    stuck = 50e-6 * 4e-6 / (45e-6 * 30e-12)
    assert read["net_ratio"] == pytest.approx([sign * stuck for sign in SIGNS], rel=1e-3)
    assert max(read["net_ratio"]) > 1.5


def test_sign_high_reverses_the_expected_sign(tmp_path):
    # A multiplexer that ignores SIGN reads negative in both SIGN high cases. The held UP
    # then turns the UP switch on in both SIGN states, so Icp reads 0 and I is 45 uA.
    read = run(tmp_path, swap=0)
    assert read["icp_ua"] == pytest.approx([0], abs=0.01)
    assert read["net_ratio"] == pytest.approx([50 / 45, 50 / 45, -50 / 45, -50 / 45], abs=0.01)
    assert read["gain_ratio"] == pytest.approx([50 / 45, 50 / 45, -50 / 45, -50 / 45], abs=0.01)


def test_swapped_edges_read_negative(tmp_path):
    # The held states swap too, so Icp reads -50 uA and I is 45 uA.
    read = run(tmp_path, swap_inputs=True)
    assert read["icp_ua"] == pytest.approx([-50], abs=0.01)
    assert read["net_ratio"] == pytest.approx([-50 / 45] * 4, abs=0.01)
    assert read["gain_ratio"] == pytest.approx([-50 / 45] * 4, abs=0.01)


def test_offset_charge_by_hand(tmp_path):
    # Q0 = (Iup - Idn) x overlap = 2 uA x 1 ns, and the 30 ps of each case carry Iup or Idn
    read = run(tmp_path, iup="51u", idn="49u")
    assert read["icp_ua"] == pytest.approx([50], abs=0.01)
    assert read["q0_fc"] == pytest.approx([2, 2], abs=0.02)
    extra = [1.53, -1.47, -1.47, 1.53]
    assert read["net_ratio"] == pytest.approx(
        [(2 + charge) / (sign * UNIT) for charge, sign in zip(extra, SIGNS)], abs=0.01)
    assert read["gain_ratio"] == pytest.approx([1.02, 0.98, 0.98, 1.02], abs=0.005)


# failures
def test_run_that_stops_early_fails(tmp_path):
    # The last two periods lie past 20 us, so their charge cannot be read.
    with pytest.raises(BenchError):
        run(tmp_path, stop="20u")


@pytest.mark.parametrize("pattern, replacement, count", [
    (r"^net_ratio = \S+$", "net_ratio = 1.0e+0x", 1),
    (r"^gain_ratio = \S+$", "gain_ratio = nan", 1),
    (r"^icp_ua = \S+$", "icp_ua =", 1),
    (r"^q0_fc = \S+$", "", 0),
], ids=["letters", "nan", "no_value", "none_printed"])
def test_garbled_or_missing_figure_fails(ideal_output, pattern, replacement, count):
    output = re.sub(pattern, replacement, ideal_output, count=count, flags=re.MULTILINE)
    assert output != ideal_output
    with pytest.raises(BenchError):
        figures(output)


def test_deck_is_plain():
    text = DECK.read_text()
    assert text.startswith("* ")
    assert not re.search(r"^\s*\.(lib|include|inc|subckt|model|options)\b", text,
                         re.MULTILINE | re.IGNORECASE)
    assert re.findall(r"^X.*$", text, re.MULTILINE) == ["Xdut ref div sign iref cpout vdd 0 pfd_cp"]
    assert "Iref vdd iref 10u" in text
    assert "Vdd vdd 0 {vdd}" in text


# schematic detector
def test_schematic_detector_resolves_30ps(tmp_path):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is not built (make schematic)")
    text = deck(detector="pfd").replace(f"\n{OPTIONS}\n", f"\n{OPTIONS}\n"
                                         f".lib {combined() / 'sky130.lib.spice'} tt\n"
                                         f".include {NETLIST}\n", 1)
    read = figures(run_ngspice(text, tmp_path))
    assert read["icp_ua"] == pytest.approx([50], abs=0.01)
    # This detector's UP is about 2 ps wider than its DN at zero error, 0.1 fC at 50 uA.
    # SIGN high gives that width to the sink, so the zero-error charge turns over.
    assert read["q0_fc"] == pytest.approx([0, 0], abs=0.2)
    assert read["q0_fc"][0] + read["q0_fc"][1] == pytest.approx(0, abs=0.02)
    assert read["net_ratio"] == pytest.approx([1] * 4, abs=0.2)
    assert read["gain_ratio"] == pytest.approx([1] * 4, abs=0.1)
