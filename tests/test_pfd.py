import os
import re
import subprocess
from pathlib import Path

import pytest

from bakeplate.bench import read_figures, run_ngspice
from bakeplate.gates import KINDS, gate
from bakeplate.mismatch import combined

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "xschem" / "netlist.sh"
SIZES = Path(__file__).parent / "cases" / "sizes.tcl"
VDD = 1.2

PORTS = {
    "pfd": "REF DIV UP DN VDD VSS",
    "signmux": "UPI DNI SIGN UP UPB DN DNB VDD VSS",
}

# instances of each gate kind in a sheet, and the size attribute they take
GATES = {
    "pfd": {("nand2", "logic"): 6, ("nand3", "logic"): 2, ("nand4", "logic"): 1,
            ("inv", "logic"): 8},
    "signmux": {("mux2", "logic"): 2, ("inv", "driver"): 4},
}

SIZE_LINE = re.compile(r"^set\s+sizes\((\w+)\)\s+(\S+)\s*$", re.MULTILINE)
SIZE_NAME = re.compile(r"w(\d+p\d+)_l(\d+p\d+)_f(\d+)_r(\d+(?:p\d+)?)")


def read_sizes(path):
    return dict(SIZE_LINE.findall(Path(path).read_text()))


def gate_size(name):
    """The gate() arguments of a size name such as w1p00_l0p15_f2_r2."""
    width, length, fingers, ratio = SIZE_NAME.fullmatch(name).groups()
    number = lambda text: float(text.replace("p", "."))  # noqa: E731
    return number(width), number(length), int(fingers), number(ratio)


def cards(text):
    """The .subckt names and the (instance, subcircuit) of each X card, all in lower case."""
    joined = re.sub(r"\n\+", " ", text)
    defined, instances = set(), []
    for line in joined.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            defined.add(words[1].lower())
        elif words[0][0] in "xX":
            subcircuit = [word for word in words[1:] if "=" not in word][-1]
            instances.append((words[0].lower(), subcircuit.lower()))
    return defined, instances


def sheet_part(text):
    """The netlist xschem wrote, without the gate primitives appended after it."""
    return text.split("\n.ends\n", 1)[0]


def netlist(sheet, sizes, out, build):
    return subprocess.run([str(NETLIST), str(ROOT / "xschem" / f"{sheet}.sch"), str(sizes), str(out)],
                          env=dict(os.environ, BUILD=str(build)), capture_output=True, text=True,
                          timeout=120)


@pytest.fixture(scope="session")
def gate_build(build):
    """The library's gates at both sizes of the sizes file, written where netlist.sh looks."""
    sizes = read_sizes(SIZES)
    for size in (sizes["logic"], sizes["driver"]):
        for kind in KINDS:
            gate(kind, *gate_size(size), build=build).write(build)
    return build


@pytest.fixture(scope="session")
def netlists(gate_build, tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for sheet in PORTS:
        paths[sheet] = folder / f"{sheet}.spice"
        run = netlist(sheet, SIZES, paths[sheet], gate_build)
        assert run.returncode == 0, run.stderr
    return paths


# netlisting

@pytest.mark.parametrize("sheet", sorted(PORTS))
def test_every_subcircuit_is_defined(netlists, sheet):
    text = netlists[sheet].read_text()
    assert f"\n.subckt {sheet} {PORTS[sheet]}\n" in f"\n{text}"
    defined, instances = cards(text)
    used = {subcircuit for _, subcircuit in instances if not subcircuit.startswith("sky130_fd_pr__")}
    assert used <= defined


@pytest.mark.parametrize("sheet", sorted(PORTS))
def test_gates_take_the_sizes_of_the_sizes_file(netlists, sheet):
    sizes = read_sizes(SIZES)
    _, instances = cards(sheet_part(netlists[sheet].read_text()))
    counted = {}
    for _, subcircuit in instances:
        kind, size = subcircuit.split("_", 1)
        role = next(name for name, value in sizes.items() if value == size)
        counted[(kind, role)] = counted.get((kind, role), 0) + 1
    assert counted == GATES[sheet]


def test_logic_size_follows_the_file(gate_build, tmp_path):
    sizes = read_sizes(SIZES)
    changed = tmp_path / "sizes.tcl"
    changed.write_text(SIZES.read_text().replace(f"sizes(logic) {sizes['logic']}",
                                                 f"sizes(logic) {sizes['driver']}"))
    out = tmp_path / "pfd.spice"
    run = netlist("pfd", changed, out, gate_build)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    _, instances = cards(sheet_part(text))
    assert {subcircuit.split("_", 1)[1] for _, subcircuit in instances} == {sizes["driver"]}
    assert sizes["logic"] not in text


def test_delay_chain_follows_the_file(gate_build, tmp_path):
    changed = tmp_path / "sizes.tcl"
    changed.write_text(re.sub(r"sizes\(delay_stages\) \d+", "sizes(delay_stages) 6",
                              SIZES.read_text()))
    out = tmp_path / "pfd.spice"
    run = netlist("pfd", changed, out, gate_build)
    assert run.returncode == 0, run.stderr
    chain = {}
    for line in sheet_part(out.read_text()).splitlines():
        if line.startswith("XDELAY["):
            _, net_in, net_out, *_ = line.split()
            chain[net_in] = net_out
    assert len(chain) == 6
    net = "RSTB_FAST"
    for _ in range(6):
        net = chain[net]
    assert net == "RSTB"


@pytest.mark.parametrize("sheet, garble", [
    ("pfd", lambda text: re.sub(r".*delay_stages.*\n", "", text)),
    ("pfd", lambda text: re.sub(r".*sizes\(logic\).*\n", "", text)),
    ("signmux", lambda text: re.sub(r".*sizes\(driver\).*\n", "", text)),
    ("pfd", lambda text: text.replace("set sizes(logic) ", "set sizes(logic) {")),
])
def test_garbled_sizes_file_fails(gate_build, tmp_path, sheet, garble):
    garbled = tmp_path / "sizes.tcl"
    garbled.write_text(garble(SIZES.read_text()))
    out = tmp_path / f"{sheet}.spice"
    run = netlist(sheet, garbled, out, gate_build)
    assert run.returncode != 0
    assert not out.exists()


def test_missing_gate_netlist_fails(tmp_path):
    out = tmp_path / "pfd.spice"
    run = netlist("pfd", SIZES, out, tmp_path / "empty")
    assert run.returncode != 0 and "no gate netlist" in run.stderr
    assert not out.exists()


# benches

def pulses(starts, width=15, edge=1):
    """PWL of full-swing pulses, width at half swing, all times in ns."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start}n 0", f"{start + edge}n {VDD}",
                   f"{start + width}n {VDD}", f"{start + width + edge}n 0"]
    return f"PWL({' '.join(points)})"


def deck(title, netlist_path, body, control):
    lines = [f"* {title}",
             f".lib {combined() / 'sky130.lib.spice'} tt",
             f".include {netlist_path}",
             ".temp 27",
             f"Vdd vdd 0 {VDD}",
             *body,
             ".control",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def level(value):
    if value > 0.9 * VDD:
        return 1
    if value < 0.1 * VDD:
        return 0
    raise AssertionError(f"{value} V is neither level")


# The power-up state is arbitrary, so two DIV edges first leave DN held, and every later check
# starts from the state that the one before it left.
SLOT = 40
EVENTS = ["div", "div", "ref", "ref", "ref", "ref", "div", "div", "div", "div", "ref", "both", "both"]
CHECKS = {
    "dn_from_any": (2, 0, 1),
    "up_from_dn": (4, 1, 0),
    "up_from_up": (6, 1, 0),
    "dn_from_up": (8, 0, 1),
    "dn_from_dn": (10, 0, 1),
    "idle": (11, 0, 0),
    "after_both": (13, 0, 0),
}


def test_detector(netlists, tmp_path):
    starts = {name: [SLOT * (index + 1) for index, event in enumerate(EVENTS) if event in (name, "both")]
              for name in ("ref", "div")}
    together = [SLOT * (index + 1) for index, event in enumerate(EVENTS) if event == "both"]
    stop = SLOT * (len(EVENTS) + 1)
    half = VDD / 2
    body = [f"Vref ref 0 {pulses(starts['ref'])}",
            f"Vdiv div 0 {pulses(starts['div'])}",
            "Xpfd ref div up dn vdd 0 pfd",
            "* bench loads",
            "Cup up 0 5f",
            "Cdn dn 0 5f"]
    # a 20 ps step keeps the overlap within 1 % of a 5 ps run
    control = [f"tran 20p {stop}n"]
    for check, (events, _, _) in CHECKS.items():
        at = SLOT * (events + 1) - 2
        control += [f"meas tran up_{check} find v(up) at={at}n > /dev/null",
                    f"meas tran dn_{check} find v(dn) at={at}n > /dev/null",
                    f"print up_{check}", f"print dn_{check}"]
    for start in together:
        window = f"td={start - 1}n"
        for output in ("up", "dn"):
            control += [f"meas tran width trig v({output}) val={half} {window} rise=1 "
                        f"targ v({output}) val={half} {window} fall=1 > /dev/null",
                        f"let {output}_width_ps = width * 1e12", f"print {output}_width_ps"]
        for edge in ("fall", "rise"):
            control += [f"meas tran chain trig v(xpfd.rstb_fast) val={half} {window} {edge}=1 "
                        f"targ v(xpfd.rstb) val={half} {window} {edge}=1 > /dev/null",
                        f"let chain_{edge}_ps = chain * 1e12", f"print chain_{edge}_ps"]
    output = run_ngspice(deck("pfd: states and reset overlap", netlists["pfd"], body, control),
                         tmp_path)

    for check, (_, up, dn) in CHECKS.items():
        found = (level(read_figures(output, f"up_{check}")[0]),
                 level(read_figures(output, f"dn_{check}")[0]))
        assert found == (up, dn), check

    up_width = read_figures(output, "up_width_ps")
    dn_width = read_figures(output, "dn_width_ps")
    stages = int(read_sizes(SIZES)["delay_stages"])
    chain = read_figures(output, "chain_fall_ps") + read_figures(output, "chain_rise_ps")
    print(f"\nreset overlap UP {up_width} ps, DN {dn_width} ps; "
          f"chain of {stages} {chain} ps, {sum(chain) / len(chain) / stages:.1f} ps an inverter")
    assert len(up_width) == len(dn_width) == len(together)
    for up, dn in zip(up_width, dn_width):
        assert 50 < up < 2000
        assert dn == pytest.approx(up, rel=0.05)


def test_sign_multiplexer(netlists, tmp_path):
    # SIGN is low for the first two pulses and high for the last two
    upi, dni, flip, stop = [20, 140], [60, 180], 100, 220
    half = VDD / 2
    # 0.1 ns edges, near those of the detector's outputs
    body = [f"Vupi upi 0 {pulses(upi, edge=0.1)}",
            f"Vdni dni 0 {pulses(dni, edge=0.1)}",
            f"Vsign sign 0 PWL(0 0 {flip}n 0 {flip + 1}n {VDD})",
            "Xmux upi dni sign up upb dn dnb vdd 0 signmux",
            "* bench loads",
            *[f"C{net} {net} 0 20f" for net in ("up", "upb", "dn", "dnb")]]
    # time, UP, DN
    samples = [(upi[0] + 8, 1, 0), (dni[0] + 8, 0, 1), (flip - 2, 0, 0),
               (upi[1] + 8, 0, 1), (dni[1] + 8, 1, 0), (stop - 2, 0, 0)]
    control = [f"tran 20p {stop}n"]
    for index, (at, _, _) in enumerate(samples):
        for net in ("up", "upb", "dn", "dnb"):
            control += [f"meas tran {net}_{index} find v({net}) at={at}n > /dev/null",
                        f"print {net}_{index}"]
    # the same output edge through either input of its mux
    paths = {"up_straight": ("upi", "up", upi[0]), "up_crossed": ("dni", "up", dni[1]),
             "dn_straight": ("dni", "dn", dni[0]), "dn_crossed": ("upi", "dn", upi[1])}
    for name, (source, target, start) in paths.items():
        for edge in ("rise", "fall"):
            window = f"td={start - 1}n"
            control += [f"meas tran delay trig v({source}) val={half} {window} {edge}=1 "
                        f"targ v({target}) val={half} {window} {edge}=1 > /dev/null",
                        f"let {name}_{edge}_ps = delay * 1e12", f"print {name}_{edge}_ps"]
    output = run_ngspice(deck("signmux: selection and delay", netlists["signmux"], body, control),
                         tmp_path)

    for index, (at, up, dn) in enumerate(samples):
        found = {net: level(read_figures(output, f"{net}_{index}")[0])
                 for net in ("up", "upb", "dn", "dnb")}
        assert found == {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn}, f"at {at} ns"

    delays = {f"{name}_{edge}": read_figures(output, f"{name}_{edge}_ps")[0]
              for name in paths for edge in ("rise", "fall")}
    print(f"\nsignmux delays (ps): {delays}")
    for output_net in ("up", "dn"):
        for edge in ("rise", "fall"):
            straight = delays[f"{output_net}_straight_{edge}"]
            assert straight > 0
            assert delays[f"{output_net}_crossed_{edge}"] == pytest.approx(straight, rel=0.10)
