import re
import tomllib
from pathlib import Path

import pytest

from bakeplate.bench import FIGURE, BenchError, read_figures, run_ngspice

BENCHES = Path(__file__).parent.parent / "benches"
IDEAL = (Path(__file__).parent / "cases" / "ideal_pfd_cp.spice").read_text()

# the sign-off's [spice] options
OPTIONS = ".options " + tomllib.loads(
    (Path(__file__).parent.parent / "signoff" / "pfd_cp.toml").read_text())["spice"]["options"]

# gate outputs of the stand-in's detector as fractions of the supply, REF and DIV low
IDLE = {"ub": 1, "r1": 0, "r2": 1, "r3": 0, "up": 0,
        "db": 1, "d1": 0, "d2": 1, "d3": 0, "dn": 0, "rst": 1}
UP_HELD = dict(IDLE, ub=0, r1=1, up=1)
DN_HELD = dict(IDLE, db=0, d1=1, dn=1)

# what each deck prints, in order
PRINTED = {
    "pump": ["icp_ua", "icp_ua", "mismatch_pct"],
    "pump_mc": ["mismatch_pct"],
    "line": ["icp_change_pct", "icp_change_pct"],
    "recovery": ["pull_ua", "pull_ua"],
}

# Spans that hold every window each deck reads, in ns, and the output held over each.
# Written from the decks' timelines by hand.
READ_SPANS = {
    "pump": [("up", 150, 1200), ("dn", 1350, 2400)],
    "pump_mc": [("up", 250, 300), ("dn", 550, 600)],
    "line": [("up", 150, 600), ("dn", 750, 1200)],
    "recovery": [("dn", 500, 600), ("up", 1100, 1200)],
}

UNEQUAL = {"iup": "50u", "idn": "48u", "up_line": 0.1, "dn_line": 0.05}


def ideal_deck(bench, vdd=1.2, start=None, probes=(), **values):
    """A bench on the ideal block, with ideal_pfd_cp parameters as keywords.

    start holds the detector's gate outputs at time zero, and probes are control lines run
    after the deck's own.
    """
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    cell = (".subckt pfd_cp REF DIV SIGN IREF CPOUT VDD VSS\n"
            f"Xideal REF DIV SIGN IREF CPOUT VDD VSS ideal_pfd_cp {parameters}\n.ends pfd_cp")
    lines = [title, f".param vdd={vdd}", OPTIONS, IDEAL, cell]
    if start:
        lines.append(".ic " + " ".join(f"v(xdut.xideal.{node})={level * vdd:g}"
                                       for node, level in start.items()))
    body = body.replace("\n.endc", "".join(f"\n{line}" for line in probes) + "\n.endc")
    return "\n".join(lines + [body])


def run(folder, bench, **kwargs):
    return run_ngspice(ideal_deck(bench, **kwargs), folder)


def pump(folder, **kwargs):
    output = run(folder, "pump", **kwargs)
    return read_figures(output, "icp_ua"), read_figures(output, "mismatch_pct")


def figures(folder, bench, name, **kwargs):
    return read_figures(run(folder, bench, **kwargs), name)


# pump
def test_unequal_currents_read_back(tmp_path):
    icp, mismatch = pump(tmp_path, iup="50u", idn="48u")
    assert icp == pytest.approx([50, 48], abs=0.01)
    # 2 / 49
    assert mismatch == pytest.approx([4.0816], abs=0.01)


def test_swapped_currents_read_the_same_mismatch(tmp_path):
    icp, mismatch = pump(tmp_path, iup="48u", idn="50u")
    assert icp == pytest.approx([48, 50], abs=0.01)
    assert mismatch == pytest.approx([4.0816], abs=0.01)


def test_just_past_the_limit(tmp_path):
    # 2.5 / 48.75 = 5.13 %, against a row of 5 % at most
    for folder, currents in (("up", ("50u", "47.5u")), ("dn", ("47.5u", "50u"))):
        _, mismatch = pump(tmp_path / folder, iup=currents[0], idn=currents[1])
        assert 5 < mismatch[0] < 5.2


def test_just_inside_the_limit(tmp_path):
    # 2.4 / 48.8 = 4.92 %
    _, mismatch = pump(tmp_path, iup="50u", idn="47.6u")
    assert 4.8 < mismatch[0] < 5


def test_dn_lost_at_the_top_step(tmp_path):
    icp, mismatch = pump(tmp_path, iup="50u", idn="50u", dn_top=0.825)
    assert icp == pytest.approx([50, 50], abs=0.01)
    assert mismatch == pytest.approx([200], abs=0.1)


def test_up_lost_at_the_bottom_step(tmp_path):
    # the worst step is the first, so the largest is taken and not the last
    icp, mismatch = pump(tmp_path, iup="50u", idn="50u", up_bottom=0.375)
    assert icp == pytest.approx([50, 50], abs=0.01)
    assert mismatch == pytest.approx([200], abs=0.1)


def test_icp_is_read_at_0v6(tmp_path):
    # each side is off on one side of 0.6 V, 25 mV away
    icp, _ = pump(tmp_path / "below", iup="50u", idn="48u", up_bottom=0.575, dn_top=0.575)
    assert icp == pytest.approx([50, 0], abs=0.01)
    icp, _ = pump(tmp_path / "above", iup="50u", idn="48u", up_bottom=0.625, dn_top=0.625)
    assert icp == pytest.approx([0, 48], abs=0.01)


def test_pump_without_reset_reads_a_wrong_dn(tmp_path):
    # UP stays set through the DN steps, so the DN reading is Idn - Iup
    icp, mismatch = pump(tmp_path, iup="50u", idn="48u", reset=0, start=IDLE)
    assert icp == pytest.approx([50, -2], abs=0.01)
    assert mismatch == pytest.approx([216.67], abs=0.1)


# pump_mc
def test_signed_mismatch(tmp_path):
    assert figures(tmp_path / "up", "pump_mc", "mismatch_pct",
                   iup="50u", idn="48u") == pytest.approx([4.0816], abs=0.01)
    assert figures(tmp_path / "dn", "pump_mc", "mismatch_pct",
                   iup="48u", idn="50u") == pytest.approx([-4.0816], abs=0.01)


def test_equal_currents_read_zero(tmp_path):
    assert figures(tmp_path, "pump_mc", "mismatch_pct") == pytest.approx([0], abs=1e-4)


# line
def test_one_percent_per_100mv(tmp_path):
    change = figures(tmp_path, "line", "icp_change_pct", iup="50u", idn="48u",
                     up_line=0.1, dn_line=0.1)
    assert change == pytest.approx([2, 2], abs=0.01)


def test_line_order_and_reference(tmp_path):
    # 20 % over 1.1 to 1.3 V. Against the value at 1.1 V or 1.3 V it would read 22.2 or 18.2.
    change = figures(tmp_path / "up", "line", "icp_change_pct", up_line=1, dn_line=0.05)
    assert change == pytest.approx([20, 1], abs=0.01)
    change = figures(tmp_path / "dn", "line", "icp_change_pct", up_line=0.05, dn_line=1)
    assert change == pytest.approx([1, 20], abs=0.01)


def test_flat_supply_reads_zero(tmp_path):
    assert figures(tmp_path, "line", "icp_change_pct") == pytest.approx([0, 0], abs=1e-4)


# recovery
def test_ideal_pump_pulls_back_from_both_rails(tmp_path):
    pull = figures(tmp_path, "recovery", "pull_ua", iup="50u", idn="48u")
    assert pull == pytest.approx([48, 50], abs=0.01)


def test_sink_trimmed_off_at_vdd(tmp_path):
    pull = figures(tmp_path, "recovery", "pull_ua", iup="50u", idn="48u", dn_top=1.0)
    assert pull[0] == pytest.approx(0, abs=0.01)
    assert pull[0] < 25
    assert pull[1] == pytest.approx(50, abs=0.01)


def test_source_starved_at_vss(tmp_path):
    pull = figures(tmp_path, "recovery", "pull_ua", iup="50u", idn="48u", up_bottom=0.2)
    assert pull == pytest.approx([48, 0], abs=0.01)


# every deck
@pytest.mark.parametrize("bench", PRINTED)
def test_same_figures_from_either_start(tmp_path, bench):
    # no .ic lets the operating point choose, and the stand-in settles idle
    printed = {}
    for name, start in (("free", None), ("up", UP_HELD), ("dn", DN_HELD)):
        output = run(tmp_path / name, bench, start=start, **UNEQUAL)
        lines = [FIGURE.match(line) for line in output.splitlines()]
        printed[name] = [(match.group(1), float(match.group(2))) for match in lines if match]
        assert [figure for figure, _ in printed[name]] == PRINTED[bench]
    for name in ("up", "dn"):
        for (_, value), (_, free) in zip(printed[name], printed["free"]):
            assert value == pytest.approx(free, abs=1e-3)


@pytest.mark.parametrize("bench", READ_SPANS)
def test_read_windows_lie_in_held_states(tmp_path, bench):
    probes = []
    for index, (held, start, stop) in enumerate(READ_SPANS[bench]):
        for node, kind in (("up", "min" if held == "up" else "max"),
                           ("dn", "min" if held == "dn" else "max")):
            name = f"{node}_{kind}_{index}"
            probes += [f"meas tran {name} {kind} v(xdut.xideal.{node}) from={start}n to={stop}n"
                       " > /dev/null", f"print {name}"]
    for folder, start in (("up", UP_HELD), ("dn", DN_HELD)):
        output = run(tmp_path / folder, bench, start=start, probes=probes, **UNEQUAL)
        for index, (held, _, _) in enumerate(READ_SPANS[bench]):
            other = "dn" if held == "up" else "up"
            # the line deck's supply falls to 1.1 V
            assert read_figures(output, f"{held}_min_{index}")[0] > 1.05
            assert read_figures(output, f"{other}_max_{index}")[0] < 0.05


@pytest.mark.parametrize("bench", PRINTED)
def test_decks_are_plain(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert text.startswith("* ")
    assert not re.search(r"^\s*\.(lib|include|inc|subckt|model|options)\b", text,
                         re.MULTILINE | re.IGNORECASE)
    assert re.findall(r"^X.*$", text, re.MULTILINE) == ["Xdut ref div sign iref cpout vdd 0 pfd_cp"]
    assert "Iref vdd iref 10u" in text
    if bench != "line":
        assert "Vdd vdd 0 {vdd}" in text


def test_missing_cell_fails(tmp_path):
    deck = ideal_deck("pump").replace(" ideal_pfd_cp \n", " no_such_cell \n")
    with pytest.raises(BenchError):
        run_ngspice(deck, tmp_path)
