import re
import tomllib
from pathlib import Path

import pytest

from bakeplate.bench import FIGURE, BenchError, read_figures, run_ngspice

DECK = Path(__file__).parent.parent / "benches" / "lock.sp"
CASES = Path(__file__).parent / "cases"
STAND_IN = "\n".join((CASES / name).read_text()
                     for name in ("ideal_pfd_cp.spice", "ideal_switch_pump.spice"))

# the sign-off's [spice] options
OPTIONS = ".options " + tomllib.loads(
    (Path(__file__).parent.parent / "signoff" / "pfd_cp.toml").read_text())["spice"]["options"]


def deck(overlap="1n", stop=None, **steering):
    """The lock deck on ideal_detector and ideal_steering, with ideal_steering parameters as
    keywords. stop ends the transient early."""
    title, body = DECK.read_text().split("\n", 1)
    parameters = " ".join(f"{name}={value}" for name, value in steering.items())
    cell = (".subckt pfd_cp REF DIV SIGN IREF CPOUT VDD VSS\n"
            f"Xdetector REF DIV up dn VDD VSS ideal_detector overlap={overlap}\n"
            f"Xsteering up dn SIGN CPOUT VDD VSS ideal_steering {parameters}\n"
            "Rref IREF VSS 10k\n.ends pfd_cp")
    if stop:
        assert "\ntran 1n 8.95u 0 10n\n" in body
        body = body.replace("\ntran 1n 8.95u 0 10n\n", f"\ntran 1n {stop} 0 10n\n")
    return "\n".join([title, ".param vdd=1.2", OPTIONS, STAND_IN, cell, body])


def steps(folder, **kwargs):
    return read_figures(run_ngspice(deck(**kwargs), folder), "step_mv")


@pytest.fixture(scope="module")
def idle_output(tmp_path_factory):
    return run_ngspice(deck(idle="1n"), tmp_path_factory.mktemp("idle"))


# 1 nA for 4 us is 4 fC, 0.2 mV on 20 pF
def test_idle_current_steps_0mv2(idle_output):
    printed = [FIGURE.match(line) for line in idle_output.splitlines()]
    assert [match.group(1) for match in printed if match] == ["step_mv"] * 3
    assert read_figures(idle_output, "step_mv") == pytest.approx([0.2] * 3, abs=0.002)


def test_offset_charge_near_20uv(tmp_path):
    # (Iup - Idn) x overlap = 0.4 uA x 1 ns = 0.4 fC
    assert steps(tmp_path, iup="50.2u", idn="49.8u") == pytest.approx([0.02] * 3, abs=0.001)


def test_just_past_1mv(tmp_path):
    # 5.25 nA for 4 us is 21 fC
    read = steps(tmp_path, idle="5.25n")
    assert read == pytest.approx([1.05] * 3, abs=0.005)
    assert min(read) > 1


def test_step_down_reads_positive_in_the_low_copy(tmp_path):
    # only Xlow, started at 0.35 V, lies below 0.5 V
    assert steps(tmp_path, idle="-1n", idle_high=0.5) == pytest.approx([0.2, 0, 0], abs=0.002)


def test_step_up_in_the_high_copy(tmp_path):
    # only Xhigh, started at 0.85 V, lies above 0.7 V
    assert steps(tmp_path, idle="1n", idle_low=0.7) == pytest.approx([0, 0, 0.2], abs=0.002)


def test_second_cycle_is_read(tmp_path):
    # 1 nA more from the start of the second cycle doubles its step, not the first's
    read = steps(tmp_path, idle="1n", extra="1n", extra_from="4.95u")
    assert read == pytest.approx([0.4] * 3, abs=0.002)


def test_run_that_stops_early_fails(tmp_path):
    with pytest.raises(BenchError):
        steps(tmp_path, stop="6u")


@pytest.mark.parametrize("pattern, replacement, count", [
    (r"^step_mv = \S+$", "step_mv = 2.0e-0l", 1),
    (r"^step_mv = \S+$", "step_mv = inf", 1),
    (r"^step_mv = \S+$", "", 0),
], ids=["letters", "inf", "none_printed"])
def test_garbled_or_missing_step_fails(idle_output, pattern, replacement, count):
    output = re.sub(pattern, replacement, idle_output, count=count, flags=re.MULTILINE)
    assert output != idle_output
    with pytest.raises(BenchError):
        read_figures(output, "step_mv")


def test_deck_is_plain():
    text = DECK.read_text()
    assert text.startswith("* ")
    assert not re.search(r"^\s*\.(lib|include|inc|subckt|model|options)\b", text,
                         re.MULTILINE | re.IGNORECASE)
    assert re.findall(r"^X\S+ (.*)$", text, re.MULTILINE) == [
        f"ref div sign iref{index} {node} vdd 0 pfd_cp"
        for index, node in enumerate(("cplow", "cpmid", "cphigh"), start=1)]
    assert re.findall(r"^C\S+ (\S+) 0 20p$", text, re.MULTILINE) == ["cplow", "cpmid", "cphigh"]
    assert "Vdd vdd 0 {vdd}" in text
