import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bakeplate.draw import Box, Canvas
from bakeplate.gates import PTAP_END, gate, gate_row
from bakeplate.implantcheck import check
from bakeplate.rules import DIFFTAP_SPACE, IMPLANT_ENCLOSE_TAP

ROOT = Path(__file__).resolve().parent.parent
E = IMPLANT_ENCLOSE_TAP
TAP = Box(0, 0, 2.0, 0.41)
IMPLANT = {"p": "psdm", "n": "nsdm"}


def write(tmp_path, name, shapes):
    canvas = Canvas(name)
    for layer, box in shapes:
        canvas.rect(layer, box)
    path = tmp_path / f"{name}.gds"
    canvas.write(path)
    return path


def enclosed(layer, kind, box, left=E, bottom=E, right=E, top=E):
    """A diffusion or tap box inside its implant by the given margins."""
    return [(layer, box), (IMPLANT[kind], Box(box.x0 - left, box.y0 - bottom,
                                              box.x1 + right, box.y1 + top))]


def test_tap_enclosed_by_the_rule_passes(tmp_path):
    ok, lines = check(write(tmp_path, "tap", enclosed("tap", "p", TAP)))
    assert ok, lines


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("layer, number", [("diff", "5a"), ("tap", "5b")])
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_one_side_just_short_fails_with_its_rule(tmp_path, kind, layer, number, side):
    shapes = enclosed(layer, kind, TAP, **{side: E - 0.005})
    ok, lines = check(write(tmp_path, "short", shapes))
    assert not ok
    rule = f"{kind}sd.{number}"
    assert [line for line in lines if f"/{rule}:" in line] == [
        f"short/{rule}: {layer} enclosed by {IMPLANT[kind]} by 0.12 um at "
        + {"left": "(0, 0; 0.005, 0.41)", "right": "(1.995, 0; 2, 0.41)",
           "bottom": "(0, 0; 2, 0.005)", "top": "(0, 0.405; 2, 0.41)"}[side]
        + ", needs 0.125 um"]
    assert lines[-1] == "short: least enclosure 0.12 um"


def test_tap_flush_with_its_implant_reads_zero(tmp_path):
    """The ends of a gate's p-tap as they were drawn: implant and tap end together."""
    ok, lines = check(write(tmp_path, "flush", enclosed("tap", "p", TAP, left=0, right=0)))
    assert not ok
    assert lines == [
        "flush/psd.5b: tap enclosed by psdm by 0 um at (0, 0; 0.125, 0.41), needs 0.125 um",
        "flush/psd.5b: tap enclosed by psdm by 0 um at (1.875, 0; 2, 0.41), needs 0.125 um",
        "flush: least enclosure 0 um"]


@pytest.mark.parametrize("left, right", [(0.06, 0.1), (0.1, 0.06)])
def test_least_enclosure_in_both_orders(tmp_path, left, right):
    ok, lines = check(write(tmp_path, "two", enclosed("tap", "p", TAP, left=left, right=right)))
    assert not ok
    figures = sorted(line.split(" by ")[2].split(" um")[0] for line in lines[:-1])
    assert figures == ["0.06", "0.1"]
    assert lines[-1] == "two: least enclosure 0.06 um"


def test_tap_out_of_its_implant_fails(tmp_path):
    ok, lines = check(write(tmp_path, "out", enclosed("tap", "p", TAP, right=-0.1)))
    assert not ok
    assert "out/psd.5b: tap leaves psdm at (1.775, 0; 2, 0.41)" in lines
    assert lines[-1] == "out: least enclosure below 0"


def test_diffusion_in_no_implant_fails(tmp_path):
    ok, lines = check(write(tmp_path, "bare", [("diff", TAP)]))
    assert not ok
    assert lines == ["bare/n/psd.9: diff in neither implant at (0, 0; 2, 0.41)"]


def butted(left=E, butt=2.0):
    """An n-diffusion butting a p-tap on its right, each in its own implant, meeting at x = 2;
    the n-diffusion's implant ends at butt."""
    diff = Box(0, 0, 2.0, 0.41)
    tap = Box(2.0, 0, 2.5, 0.41)
    return [("diff", diff), ("nsdm", Box(-left, -E, butt, 0.41 + E)),
            ("tap", tap), ("psdm", Box(2.0, -E, 2.5 + E, 0.41 + E))]


def test_butting_edge_needs_no_enclosure(tmp_path):
    ok, lines = check(write(tmp_path, "butted", butted()))
    assert ok, lines


def test_butting_pair_short_away_from_the_butting_edge_fails(tmp_path):
    ok, lines = check(write(tmp_path, "butted", butted(left=E - 0.005)))
    assert not ok
    assert lines[0] == ("butted/nsd.5a: diff enclosed by nsdm by 0.12 um at "
                        "(0, 0; 0.005, 0.41), needs 0.125 um")


def test_butting_edge_short_of_its_implant_fails(tmp_path):
    ok, lines = check(write(tmp_path, "butted", butted(butt=1.95)))
    assert not ok
    assert "butted/nsd.5a: diff leaves nsdm at (1.95, 0; 2, 0.41)" in lines


def test_enclosure_figure_against_the_drawn_distance(tmp_path):
    """By hand: the implant ends 0.045 um past the tap's right end, 0.08 um short of the rule."""
    ok, lines = check(write(tmp_path, "hand", enclosed("tap", "p", TAP, right=0.045)))
    assert not ok
    assert lines[0].startswith("hand/psd.5b: tap enclosed by psdm by 0.045 um")


def test_missing_and_garbled_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    for path in (tmp_path / "missing.gds", garbled):
        ok, lines = check(path)
        assert not ok
        assert len(lines) == 1


def test_layout_with_nothing_to_check_fails(tmp_path):
    ok, lines = check(write(tmp_path, "metal", [("met1", TAP)]))
    assert not ok
    assert lines == ["metal: no diffusion or tap to check"]


def run(*args):
    return subprocess.run([sys.executable, "-m", "bakeplate.implantcheck", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_verdicts(tmp_path):
    good = write(tmp_path, "good", enclosed("tap", "p", TAP))
    bad = write(tmp_path, "bad", enclosed("tap", "p", TAP, left=0))
    result = run(good)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "IMPLANT PASS"
    for args in ((good, bad), (bad, good), (good, tmp_path / "missing.gds")):
        result = run(*args)
        assert result.returncode == 1
        assert result.stdout.splitlines()[-1] == "IMPLANT FAIL"
    result = run()
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "IMPLANT FAIL"


def test_ptap_end_keeps_enclosure_and_tap_spacing():
    assert PTAP_END >= IMPLANT_ENCLOSE_TAP
    assert 2 * PTAP_END >= DIFFTAP_SPACE


@pytest.fixture(scope="module")
def inverters(build):
    one = gate("inv", 0.42, 0.15, 1, 2, build=build)
    return one, gate_row([one, one], "inv_pair")


def test_gate_and_abutted_gates_pass(tmp_path, inverters):
    for primitive in inverters:
        gds, _ = primitive.write(tmp_path)
        ok, lines = check(gds)
        assert ok, lines


def test_planted_ptap_to_the_cell_edge_fails(tmp_path, inverters):
    """Planted on a copy: the gate's p-tap drawn on to both cell edges, as before the fix."""
    gds, _ = inverters[0].write(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    taps = top.shapes(layout.layer(65, 44))
    strip = min((shape for shape in taps.each()), key=lambda shape: shape.bbox().bottom)
    box = strip.bbox()
    taps.insert(db.Box(top.bbox().left, box.bottom, top.bbox().right, box.top))
    planted = tmp_path / "planted.gds"
    layout.write(str(planted))
    ok, lines = check(planted)
    assert not ok
    assert [line.split(" at ")[0] for line in lines[:-1]] == [
        "inv_w0p42_l0p15_f1_r2/psd.5b: tap enclosed by psdm by 0 um"] * 2
