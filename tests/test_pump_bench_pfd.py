import tomllib
from pathlib import Path

import pytest

from bakeplate.bench import read_figures, run_ngspice
from bakeplate.mismatch import combined

ROOT = Path(__file__).parent.parent
NETLIST = ROOT / "build" / "spice" / "pfd_cp.spice"
OPTIONS = ".options " + tomllib.loads(
    (Path(__file__).parent.parent / "signoff" / "pfd_cp.toml").read_text())["spice"]["options"]

# gate outputs of the schematic's detector as fractions of the supply, REF and DIV low
UP_HELD = {"ref_edge": 1, "ref_hold": 1, "ref_holdb": 0, "upb": 0, "up": 1,
           "div_edge": 0, "div_hold": 1, "div_holdb": 0, "dnb": 1, "dn": 0}
DN_HELD = {"ref_edge": 0, "ref_hold": 1, "ref_holdb": 0, "upb": 1, "up": 0,
           "div_edge": 1, "div_hold": 1, "div_holdb": 0, "dnb": 0, "dn": 1}


def deck(start, vdd=1.2):
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is not built (make schematic)")
    title, body = (ROOT / "benches" / "pump.sp").read_text().split("\n", 1)
    body = body.replace(" pfd_cp\n", " pfd_cp_digital\n")
    assert "pfd_cp_digital" in body
    initial = " ".join(f"v(xdut.xpfd.{node})={level * vdd:g}" for node, level in start.items())
    return "\n".join([title, f".lib {combined() / 'sky130.lib.spice'} tt", f".param vdd={vdd}", OPTIONS,
                      f".include {NETLIST}", (ROOT / "tests" / "cases" / "ideal_pump.spice").read_text(),
                      f".ic {initial}", body])


@pytest.mark.parametrize("start", [UP_HELD, DN_HELD], ids=["up_held", "dn_held"])
def test_pump_bench_on_the_schematic_detector(tmp_path, start):
    output = run_ngspice(deck(start), tmp_path)
    assert read_figures(output, "icp_ua") == pytest.approx([50, 48], abs=0.01)
    assert read_figures(output, "mismatch_pct") == pytest.approx([4.0816], abs=0.01)


def test_start_states_are_what_they_say(tmp_path):
    """Without any edge, each start state holds its output for the first 100 ns."""
    for name, start, held in [("up", UP_HELD, "up"), ("dn", DN_HELD, "dn")]:
        text = deck(start).replace("tran 1n 2400n", "tran 1n 100n\n"
                                   "meas tran up_level avg v(xdut.up) from=1n to=9n\n"
                                   "meas tran dn_level avg v(xdut.dn) from=1n to=9n\nquit")
        output = run_ngspice(text, tmp_path / name)
        levels = {key: float(line.split("=")[1].split()[0]) for line in output.splitlines()
                  for key in ("up_level", "dn_level") if line.strip().startswith(key)}
        other = "dn" if held == "up" else "up"
        assert levels[f"{held}_level"] > 1.1 and levels[f"{other}_level"] < 0.1
