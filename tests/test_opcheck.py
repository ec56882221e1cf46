import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from bakeplate import opcheck
from bakeplate.bench import read_figures, run_ngspice
from bakeplate.opcheck import (CheckError, Point, Table, evaluate, load_assumptions, main,
                               read_run)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "opcheck_stand_in.json"
LIMITS = CASES / "opcheck_limits.toml"
CONFIG = ROOT / "signoff" / "pfd_cp.toml"
TT = Point("tt", 27.0, 1.2)
CROSSING = Point(*opcheck.CROSSING)
GUARD = 0.05


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """The stand-in checked once from the command line, with its runs read back."""
    folder = tmp_path_factory.mktemp("opcheck")
    run = subprocess.run(
        [sys.executable, "-m", "bakeplate.opcheck", str(STAND_IN), "--limits", str(LIMITS),
         "--config", str(CONFIG), "--out", str(folder / "runs"), "--table",
         str(folder / "table.md")],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    assumptions = load_assumptions(STAND_IN)
    runs = {}
    for state in assumptions.states:
        runs[(TT, state)] = read_run(assumptions, TT, state,
                                     folder / "runs" / f"{TT.folder}_{state}")
        runs[("crossing", state)] = read_run(
            assumptions, CROSSING, state, folder / "runs" / f"crossing_{CROSSING.folder}_{state}")
    return SimpleNamespace(status=run.returncode, lines=run.stdout.splitlines(), folder=folder,
                           assumptions=assumptions, runs=runs)


def run_folders(stand_in):
    return [stand_in.folder / "runs" / f"{TT.folder}_{state}"
            for state in stand_in.assumptions.states]


def raw(folder, prefix, path):
    """Columns of the data file that holds one device, read apart from the check's own reader."""
    for data in sorted(folder.glob(f"{prefix}*.txt")):
        lines = data.read_text().split("\n")
        header = lines[0].split()
        if header[1].startswith(f"@m.{path}."):
            rows = [[float(text) for text in line.split()] for line in lines[1:] if line.strip()]
            columns = {name.split("[")[-1].rstrip("]"): [row[index] for row in rows]
                       for index, name in enumerate(header) if index}
            columns["sweep"] = [row[0] for row in rows]
            return columns
    raise AssertionError(f"no data file holds {path}")


def least_headroom(stand_in, path):
    columns = [raw(folder, "sweep_", path) for folder in run_folders(stand_in)]
    return min(abs(vds) - abs(vdsat)
               for column in columns for vds, vdsat in zip(column["vds"], column["vdsat"]))


def device(stand_in, path):
    return next(item for item in stand_in.assumptions.devices if item.path == path)


def branch(stand_in, path):
    return next(item for item in stand_in.assumptions.branches if item.path == path)


def judge(stand_in, runs=None, **changes):
    """The stand-in's tt runs judged with changed assumptions, without running ngspice again."""
    return evaluate(replace(stand_in.assumptions, **changes), [TT], runs or stand_in.runs, {})


def planted(stand_in, levels):
    """The stand-in's runs with their node voltages replaced by levels[state][node]. The
    trackers' nodes go with them, so judge these runs with trackers=[]."""
    return {key: replace(run, nodes=[(run.steps, {node: [voltage] * len(run.steps)
                                                  for node, voltage in levels[run.state].items()})])
            for key, run in stand_in.runs.items()}


def table(report, title):
    return next(block for block in report.blocks
                if isinstance(block, Table) and block.title.startswith(title))


def row(report, title, name):
    found = table(report, title)
    return dict(zip(found.headers, next(line for line in found.rows if line[0] == name)))


def write(tmp_path, data, name="assumptions.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def one_state(**changes):
    data = json.loads(STAND_IN.read_text())
    data["states"] = {"out": data["states"]["out"]}
    data.update(changes)
    return data


def check_cli(tmp_path, capsys, assumptions, limits=LIMITS, config=CONFIG):
    status = main([str(assumptions), "--limits", str(limits), "--config", str(config),
                   "--out", str(tmp_path / "runs")])
    return status, capsys.readouterr().out.splitlines()


def failed(status, lines, reason):
    assert status == 1
    assert lines[-1] == "OPCHECK FAIL"
    assert [line for line in lines if line.startswith("OPCHECK")] == ["OPCHECK FAIL"]
    assert any(reason in line for line in lines), "\n".join(lines)


# the stand-in from the command line

def test_stand_in_passes_with_the_crossing_printed(stand_in):
    lines = stand_in.lines
    assert stand_in.status == 0, "\n".join(lines)
    assert lines[-1] == "OPCHECK PASS"
    assert [line for line in lines if line.startswith("OPCHECK")] == ["OPCHECK PASS"]
    assert any("Resistor and capacitor corners are not" in line for line in lines)

    # only the crossing misses, and it never gates
    crossing = lines.index("Crossing ss -40 C 1.1 V (not gating)")
    assert not any(line.endswith("FAIL") for line in lines[:-1])
    assert any(line.endswith("misses") and "follower" in line for line in lines[crossing:])
    assert any(line.endswith("misses") and "sink cascode" in line for line in lines[crossing:])
    assert any("on 0.630-0.635 V" in line for line in lines[crossing:])

    # the complementary stage hands over at tt and leaves a dead band at the crossing
    stage = [line for line in lines if line.startswith("complementary ")]
    assert len(stage) == 12
    assert [line.split()[-1] for line in stage[:6]] == ["shown", "shown", "pass"] * 2
    dead = [line for line in stage[6:] if " any tail " in line]
    assert len(dead) == 2
    assert all(re.search(r" any tail +off [\d.-]+ V, on [\d.-]+ V .* misses$", line)
               for line in dead), "\n".join(dead)

    # the follower tracks at tt and falls short of the top of its range at the crossing
    tracker_row = re.compile(r"(follower +follow|offset +xoffset.out) ")
    trackers = [line for line in lines if tracker_row.match(line)]
    assert len(trackers) == 8
    assert [line.split()[-1] for line in trackers] == ["pass"] * 4 + ["misses"] * 2 + ["holds"] * 2
    assert all(" +3.0 mV " in line for line in trackers if line.startswith("offset"))


def test_markdown_table(stand_in):
    text = (stand_in.folder / "table.md").read_text().splitlines()
    assert "Generated by bakeplate.opcheck" in text[0]
    assert "tests/cases/opcheck_stand_in.json" in text[0]
    cascode = next(line for line in text if line.startswith("| sink cascode | xsink.xc |"))
    assert cascode.count(" | ") == 11
    assert "| follower | ss -40 C 1.1 V | out | xfollow.xt | on 0.630-0.635 V |" in "\n".join(text)
    assert any(line.startswith("| VSS | xinput.ntail |") for line in text)
    assert "| offset | xoffset.out | tt 27 C 1.2 V | out | 0.500-0.850 V | 5.0 mV | +3.0 mV |" \
        in "\n".join(text)
    assert text[-1] == "OPCHECK PASS"


# limits

def test_device_just_inside_and_past_its_margin(stand_in):
    measured = least_headroom(stand_in, "xsink.xc")
    cascode = device(stand_in, "xsink.xc")
    others = [item for item in stand_in.assumptions.devices if item is not cascode]

    inside = judge(stand_in, devices=[replace(cascode, margin=measured - 0.003)] + others)
    assert inside.passed, inside.failures
    assert row(inside, "Devices", "sink cascode")["|Vds| - Vdsat"] == f"{measured * 1e3:.1f} mV"

    past = judge(stand_in, devices=[replace(cascode, margin=measured + 0.003)] + others)
    assert not past.passed
    assert len(past.failures) == 1 and past.failures[0].startswith("sink cascode (xsink.xc)")
    assert "state out, CPOUT 0.350 V" in past.failures[0]
    assert past.verdict == "OPCHECK FAIL"


def test_branch_just_inside_and_past_its_tolerance(stand_in):
    currents = [abs(value) for folder in run_folders(stand_in)
                for value in raw(folder, "sweep_", "xsink.xs")["id"]]
    sink = branch(stand_in, "xsink.xs")
    others = [item for item in stand_in.assumptions.branches if item is not sink]

    # below nominal
    error = max(abs(value / sink.current - 1) for value in currents)
    for tolerance, passes in ((error + 0.002, True), (error - 0.002, False)):
        report = judge(stand_in, branches=[replace(sink, tolerance=tolerance)] + others)
        assert report.passed is passes, report.failures

    # above nominal, with the nominal set so the largest current sits at the top of 10 %
    for scale, passes in ((1.002, True), (0.998, False)):
        nominal = max(currents) / 1.1 * scale
        report = judge(stand_in, branches=[replace(sink, current=nominal, tolerance=0.1)] + others)
        assert report.passed is passes, report.failures
        if not passes:
            assert f"is {(1.1 / scale - 1) * 100:+.2f} %" in report.failures[0]


def test_band_edge_against_relied_range_and_guard(stand_in):
    follower = stand_in.assumptions.amplifiers[0]
    edges = set()
    for folder in run_folders(stand_in):
        tail = raw(folder, "amplifier0_", "xfollow.xt")
        saturated = [abs(vds) - abs(vdsat) >= 0 for vds, vdsat in zip(tail["vds"], tail["vdsat"])]
        edges |= {tail["sweep"][index] for index in range(1, len(saturated))
                  if saturated[index] and not saturated[index - 1]}
    assert len(edges) == 1
    edge = edges.pop()

    outside = judge(stand_in, amplifiers=[replace(follower, relied=(edge + GUARD + 0.002, 0.85))])
    assert outside.passed, outside.failures
    inside = judge(stand_in, amplifiers=[replace(follower, relied=(edge + GUARD - 0.002, 0.85))])
    assert not inside.passed
    assert all(failure.startswith(f"follower: no tail saturated at {edge - 0.005:.3f} V, next to")
               for failure in inside.failures)
    assert len(inside.failures) == len(stand_in.assumptions.states)

    # a tail that is never saturated has no edge and still fails
    starved = judge(stand_in, amplifiers=[replace(follower, margin=1.0)])
    assert not starved.passed
    assert "no tail saturated" in starved.failures[0]

    assert judge(stand_in, amplifiers=[]).passed


def dead_band(stand_in, margin, tails):
    """The inputs at which none of the tails is saturated, read apart from the check."""
    unserved = set()
    for folder in run_folders(stand_in):
        columns = [raw(folder, "amplifier1_", path) for path, _ in tails]
        for index, value in enumerate(columns[0]["sweep"]):
            if all(abs(column["vds"][index]) - abs(column["vdsat"][index]) < margin
                   for column in columns):
                unserved.add(round(value, 6))
    return sorted(unserved)


def judge_stage(stand_in, runs=None, **changes):
    follower, stage = stand_in.assumptions.amplifiers
    return judge(stand_in, runs, amplifiers=[follower, replace(stage, **changes)])


def orders(stand_in):
    tails = stand_in.assumptions.amplifiers[1].tails
    return [tails, tuple(reversed(tails))]


def test_complementary_stage_overlaps(stand_in):
    nfet, pfet = stand_in.assumptions.amplifiers[1].tails
    assert dead_band(stand_in, 0.0, [nfet, pfet]) == []
    # each tail alone leaves saturation inside the window
    assert 0.5 < dead_band(stand_in, 0.0, [nfet])[-1] < 0.7
    assert 0.5 < dead_band(stand_in, 0.0, [pfet])[0] < 0.7

    for tails in orders(stand_in):
        report = judge_stage(stand_in, tails=tails)
        assert report.passed, report.failures
        rows = [line for line in table(report, "Amplifier band edges").rows
                if line[0] == "complementary"]
        assert [line[3:] for line in rows if line[3] == "any tail"] == [
            ["any tail", "none, a tail saturated throughout", "0.300-0.900 V", "pass"]] * 2
        assert {line[6] for line in rows if line[3] != "any tail"} == {"shown"}


def test_complementary_dead_band_fails_naming_its_span(stand_in):
    band = dead_band(stand_in, 0.05, stand_in.assumptions.amplifiers[1].tails)
    assert 0.3 < band[0] < band[-1] < 0.9
    assert len(band) == round((band[-1] - band[0]) / 0.005) + 1
    for tails in orders(stand_in):
        report = judge_stage(stand_in, tails=tails, margin=0.05)
        assert report.failures == [
            f"complementary: no tail saturated from {band[0]:.3f} to {band[-1]:.3f} V, inside "
            f"0.300-0.900 V, at tt 27 C 1.2 V, state {state}" for state in ("out", "dummy")]


@pytest.mark.parametrize("steps, passes", [(2, True), (1, False), (0, False)])
def test_complementary_dead_band_against_guard(stand_in, steps, passes):
    """The band's edge one step clear of the window, touching it, and one step inside."""
    band = dead_band(stand_in, 0.05, stand_in.assumptions.amplifiers[1].tails)
    step = 0.005
    for tails in orders(stand_in):
        above = judge_stage(stand_in, tails=tails, margin=0.05,
                            relied=(band[-1] + steps * step + GUARD, 0.85))
        below = judge_stage(stand_in, tails=tails, margin=0.05,
                            relied=(0.35, band[0] - steps * step - GUARD))
        for report, edge in ((above, band[-1]), (below, band[0])):
            assert report.passed is passes, report.failures
            if steps == 1:
                assert all(f"no tail saturated at {edge:.3f} V, next to" in failure
                           for failure in report.failures)
            if steps == 0:
                assert all(f"no tail saturated from {edge:.3f} to {edge:.3f} V" in failure
                           for failure in report.failures)


def test_one_tail_of_the_complementary_stage_alone(stand_in):
    nfet, pfet = stand_in.assumptions.amplifiers[1].tails
    below = dead_band(stand_in, 0.0, [nfet])
    above = dead_band(stand_in, 0.0, [pfet])
    assert below[0] == 0.3 and above[-1] == 0.9

    for tail, relied, span in ((nfet, (0.35, 0.85), (0.3, below[-1])),
                               (pfet, (0.35, 0.85), (above[0], 0.9)),
                               (nfet, (below[-1] + 0.01 + GUARD, 0.85), None),
                               (pfet, (0.35, above[0] - 0.01 - GUARD), None)):
        report = judge_stage(stand_in, tails=(tail,), relied=relied)
        if span:
            assert len(report.failures) == 2
            assert all(failure.startswith(f"complementary: no tail saturated from {span[0]:.3f} "
                                          f"to {span[1]:.3f} V") for failure in report.failures)
        else:
            assert report.passed, report.failures
        # the stage's edges are the tail's own
        rows = [line for line in table(report, "Amplifier band edges").rows
                if line[0] == "complementary"]
        assert rows[0][3:5] == [tail[0], rows[1][4]] and rows[1][3] == "any tail"


def without(stand_in, change):
    """The stand-in's runs with the complementary stage's figures changed by change(tails)."""
    runs = {}
    for key, run in stand_in.runs.items():
        inputs, tails = run.amplifiers[1]
        runs[key] = replace(run, amplifiers=[run.amplifiers[0], (inputs, change(dict(tails)))])
    return runs


@pytest.mark.parametrize("change, reason", [
    (lambda tails: {key: value for key, value in tails.items() if key[0] != "xinput.xpt"},
     "complementary: tail xinput.xpt has no figures over the sweep at tt 27 C 1.2 V"),
    (lambda tails: {**tails, ("xinput.xnt", "sky130_fd_pr__nfet_01v8_lvt"): {}},
     "complementary: tail xinput.xnt has no figures"),
    (lambda tails: {key: {name: values[:-1] for name, values in figures.items()}
                    if key[0] == "xinput.xpt" else figures for key, figures in tails.items()},
     "complementary: tail xinput.xpt has no figures"),
])
def test_complementary_tail_without_figures_fails(stand_in, change, reason):
    for tails in orders(stand_in):
        report = judge_stage(stand_in, without(stand_in, change), tails=tails)
        assert not report.passed
        assert any(failure.startswith(reason) for failure in report.failures), report.failures
        stage = [line for line in table(report, "Amplifier band edges").rows
                 if line[0] == "complementary" and line[3] == "any tail"]
        assert {line[-1] for line in stage} == {"FAIL"}


def test_window_without_an_input_step_fails(stand_in):
    report = judge_stage(stand_in, relied=(0.6012, 0.6012), guard=0.0)
    assert report.failures == [f"complementary: no input step inside 0.601-0.601 V at "
                               f"tt 27 C 1.2 V, state {state}" for state in ("out", "dummy")]


def tracker(stand_in, name):
    return next(item for item in stand_in.assumptions.trackers if item.name == name)


def tracked_errors(stand_in, node):
    """(step, V(node) - V(CPOUT)) of each tt state, read from the node voltages apart from the
    check."""
    errors = {}
    for folder, state in zip(run_folders(stand_in), stand_in.assumptions.states):
        lines = (folder / "nodes.txt").read_text().split("\n")
        header = lines[0].split()
        rows = [[float(text) for text in line.split()] for line in lines[1:] if line.strip()]
        errors[state] = [(row[0], row[header.index(node)] - row[header.index("cpout")])
                         for row in rows]
    assert len(errors) == 2
    return errors


def dropped(run, node):
    """The run with one node's voltages gone from its CPOUT sweep."""
    steps, voltages = run.nodes[0]
    return replace(run, nodes=[(steps, {name: values for name, values in voltages.items()
                                        if name != node})] + run.nodes[1:])


# steps 0.35 to 0.85 V by 0.05 V, the range from the third to the ninth
PLANTED = opcheck.Tracker("planted", "planted", (0.45, 0.75), 0.005)


def planted_errors(stand_in, errors):
    """The stand-in's runs with node planted at CPOUT plus errors[state][step index]."""
    runs = {}
    for key, run in stand_in.runs.items():
        offsets = errors.get(run.state, {})
        voltages = [step + offsets.get(index, 0.0) for index, step in enumerate(run.steps)]
        steps, others = run.nodes[0]
        runs[key] = replace(run, nodes=[(steps, {**others, "planted": voltages})] + run.nodes[1:])
    return runs


def tracker_cells(report, name="planted"):
    """Worst inside and outside, their steps and the result of each tt state."""
    return {line[3]: line[6:] for line in table(report, "Trackers").rows if line[0] == name}


def test_tracker_just_inside_and_past_its_limit(stand_in):
    follower = tracker(stand_in, "follower")
    worst = {state: max(((step, error) for step, error in pairs if 0.65 - 1e-9 <= step <= 0.85),
                        key=lambda pair: abs(pair[1]))
             for state, pairs in tracked_errors(stand_in, "follow").items()}
    largest = max(abs(error) for _, error in worst.values())
    assert 0.005 < largest < 0.02

    inside = judge(stand_in, trackers=[replace(follower, limit=largest + 1e-4)])
    assert inside.passed, inside.failures
    assert {cells[0] for cells in tracker_cells(inside, "follower").values()} == {
        f"{error * 1e3:+.1f} mV" for _, error in worst.values()}

    limit = largest - 1e-4
    past = judge(stand_in, trackers=[replace(follower, limit=limit)])
    expected = [f"follower (follow): error {error * 1e3:+.1f} mV beyond its limit "
                f"{limit * 1e3:.1f} mV at tt 27 C 1.2 V, state {state}, CPOUT {step:.3f} V"
                for state, (step, error) in worst.items() if abs(error) > limit]
    assert expected and past.failures == expected
    assert {cells[-1] for cells in tracker_cells(past, "follower").values()} == {"FAIL"}


@pytest.mark.parametrize("first, second, worst, step", [
    (0.004, -0.006, "-6.0 mV", "0.600 V"), (-0.006, 0.004, "-6.0 mV", "0.500 V"),
    (-0.004, 0.006, "+6.0 mV", "0.600 V"), (0.006, -0.004, "+6.0 mV", "0.500 V"),
])
def test_worst_tracking_error_in_both_orders(stand_in, first, second, worst, step):
    runs = planted_errors(stand_in, {"out": {3: first, 5: second}})
    report = judge(stand_in, runs, trackers=[PLANTED])
    assert report.failures == [f"planted (planted): error {worst} beyond its limit 5.0 mV at "
                               f"tt 27 C 1.2 V, state out, CPOUT {step}"]
    assert tracker_cells(report) == {"out": [worst, step, "+0.0 mV", "0.350 V", "FAIL"],
                                     "dummy": ["+0.0 mV", "0.450 V", "+0.0 mV", "0.350 V", "pass"]}


@pytest.mark.parametrize("index, passes", [(1, True), (2, False), (8, False), (9, True)])
def test_tracking_error_outside_the_relied_range_never_gates(stand_in, index, passes):
    errors = {"out": {0: 0.05, 10: -0.08, index: 0.02}, "dummy": {1: -0.3}}
    report = judge(stand_in, planted_errors(stand_in, errors), trackers=[PLANTED])
    assert report.passed is passes, report.failures
    cells = tracker_cells(report)
    assert cells["out"][2:4] == ["-80.0 mV", "0.850 V"]
    assert cells["dummy"] == ["+0.0 mV", "0.450 V", "-300.0 mV", "0.400 V", "pass"]

    # the same errors inside a range over the whole sweep
    whole = judge(stand_in, planted_errors(stand_in, errors),
                  trackers=[replace(PLANTED, relied=(0.35, 0.85))])
    assert tracker_cells(whole)["dummy"] == ["-300.0 mV", "0.400 V", "none", "", "FAIL"]
    assert len(whole.failures) == 2


def test_offset_follower_reads_its_offset(stand_in):
    """The ideal stand-in follower sits 3 mV above CPOUT, so its error is +3 mV at every step."""
    offset = tracker(stand_in, "offset")
    for pairs in tracked_errors(stand_in, "xoffset.out").values():
        assert all(abs(error - 0.003) < 1e-6 for _, error in pairs)

    for limit, passes in ((0.003001, True), (0.002999, False)):
        report = judge(stand_in, trackers=[replace(offset, limit=limit)])
        assert report.passed is passes, report.failures
        assert {tuple(cells[0:3:2]) for cells in tracker_cells(report, "offset").values()} == {
            ("+3.0 mV", "+3.0 mV")}
    assert len(report.failures) == 2
    assert all(re.fullmatch(r"offset \(xoffset\.out\): error \+3\.0 mV beyond its limit 3\.0 mV "
                            r"at tt 27 C 1\.2 V, state (out|dummy), CPOUT 0\.[5-8][05]0 V", failure)
               for failure in report.failures), report.failures


def test_crossing_trackers_print_but_never_gate(stand_in):
    follower = tracker(stand_in, "follower")
    missing = {key: dropped(run, "follow") if key[0] == "crossing" else run
               for key, run in stand_in.runs.items()}
    for runs, shown in ((stand_in.runs, "-89.2 mV"), (missing, "no voltages")):
        report = evaluate(replace(stand_in.assumptions, trackers=[follower]), [TT], runs, {},
                          CROSSING)
        assert report.passed, report.failures
        rows = table(report, "Trackers at ss -40 C 1.1 V, not gating").rows
        assert [line[6] for line in rows] == [shown] * 2
        assert [line[-1] for line in rows] == ["misses"] * 2


def test_tracker_without_voltages_or_steps_fails(stand_in):
    runs = {key: dropped(run, "follow") if run.state == "dummy" else run
            for key, run in stand_in.runs.items()}
    report = judge(stand_in, runs, trackers=[tracker(stand_in, "follower")])
    assert report.failures == [
        "follower: no voltages of follow over the CPOUT sweep at tt 27 C 1.2 V, state dummy"]
    assert tracker_cells(report, "follower")["dummy"] == ["no voltages", "", "", "", "FAIL"]

    between = judge(stand_in, planted_errors(stand_in, {}),
                    trackers=[replace(PLANTED, relied=(0.61, 0.64))])
    assert between.failures == [f"planted: no CPOUT step inside 0.610-0.640 V at tt 27 C 1.2 V, "
                                f"state {state}" for state in ("out", "dummy")]


def test_tracker_on_a_missing_node_fails(tmp_path, capsys):
    data = one_state()
    data["trackers"][0]["node"] = "xfollow.none"
    failed(*check_cli(tmp_path, capsys, write(tmp_path, data)),
           "follower: no voltages of xfollow.none over the CPOUT sweep at tt 27 C 1.2 V")


@pytest.mark.parametrize("changes, reason", [
    ({"node": "v(follow)"}, "'v(follow)' is not a node name"),
    ({"node": "follow out"}, "'follow out' is not a node name"),
    ({"node": "xoffset..out"}, "'xoffset..out' is not a node name"),
    ({"node": 7}, "node is not a name"),
    ({"node": "CPOUT"}, "the check drives cpout itself"),
    ({"node": "en"}, "the check drives en itself"),
    ({"relied": [0.8, 0.7]}, "relied-on range 0.8 to 0.7 V is empty"),
    ({"relied": [0.61, 0.64]}, "relied-on range 0.61 to 0.64 V holds no CPOUT step"),
    ({"relied": [0.3, 0.6]}, "0.3 to 0.6 V lies outside the sweep 0.35 to 0.85 V"),
    ({"relied": [0.6, 0.9]}, "0.6 to 0.9 V lies outside the sweep"),
    ({"relied": [0.65]}, "relied must give two voltages"),
    ({"relied": [0.65, "0.85"]}, "relied[1] is not a number"),
    ({"limit": 0}, "limit 0 V is not positive"),
    ({"limit": -0.01}, "limit -0.01 V is not positive"),
    ({"limit": "20m"}, "limit is not a number"),
    ({"limit": True}, "limit is not a number"),
    ({"limit": float("nan")}, "limit is not finite"),
    ({"name": "offset"}, "trackers repeat a name"),
])
def test_bad_tracker_fails_to_load(tmp_path, changes, reason):
    data = one_state()
    data["trackers"][0].update(changes)
    with pytest.raises(CheckError, match=re.escape(reason)):
        load_assumptions(write(tmp_path, data))


def test_tracker_list_absent_or_not_a_list(stand_in, tmp_path):
    data = one_state()
    del data["trackers"]
    assert load_assumptions(write(tmp_path, data)).trackers == []
    assert "No tracker is listed." in judge(stand_in, trackers=[]).blocks
    with pytest.raises(CheckError, match="trackers is not a list"):
        load_assumptions(write(tmp_path, one_state(trackers={"name": "follower"})))


def test_worst_device_in_both_orders(stand_in):
    cascode = replace(device(stand_in, "xsink.xc"), margin=0.0)
    bias = device(stand_in, "xbias.xpm")
    # the bias pfet has far more headroom, but its margin leaves it the least slack
    bias = replace(bias, margin=least_headroom(stand_in, "xbias.xpm") - 0.005)

    for devices in ([cascode, bias], [bias, cascode]):
        for states in (["out", "dummy"], ["dummy", "out"]):
            order = {state: stand_in.assumptions.states[state] for state in states}
            report = judge(stand_in, devices=devices, states=order)
            assert report.passed, report.failures
            least = next(block for block in report.blocks
                         if isinstance(block, str) and block.startswith("Least slack"))
            assert least.startswith("Least slack: cascode bias (xbias.xpm), 5.0 mV over")
            found = row(report, "Devices", "sink cascode")
            headroom = least_headroom(stand_in, "xsink.xc")
            assert found["|Vds| - Vdsat"] == f"{headroom * 1e3:.1f} mV"
            assert (found["State"], found["CPOUT"]) == ("out", "0.350 V")


@pytest.mark.parametrize("above, below, reason", [
    (0.098, -0.098, None),
    (0.102, -0.098, "node above at 1.302 V is 102.0 mV above VDD, more than 100.0 mV, at tt"),
    (0.098, -0.102, "node below at -0.102 V is 102.0 mV below VSS, more than 100.0 mV, at tt"),
])
def test_node_just_inside_and_past_a_rail(tmp_path, capsys, above, below, reason):
    data = one_state()
    data["harness"] += [f"Vabove ABOVE VDD {above}", "Rabove ABOVE 0 100k",
                        f"Vbelow BELOW 0 {below}", "Rbelow BELOW 0 100k"]
    status, lines = check_cli(tmp_path, capsys, write(tmp_path, data))
    if reason:
        failed(status, lines, reason)
        assert len([line for line in lines if line.startswith("  node ")]) == 1
    else:
        assert status == 0 and lines[-1] == "OPCHECK PASS", "\n".join(lines)
    rails = lines.index(next(line for line in lines if line.startswith("Rails:")))
    assert lines[rails + 2].split()[:4] == ["VSS", "below", f"{below:.3f}", "V"]
    assert lines[rails + 3].split()[:4] == ["VDD", "above", f"{1.2 + above:.3f}", "V"]


@pytest.mark.parametrize("deep, shallow, rail", [(-0.15, -0.12, "below VSS"),
                                                 (1.35, 1.32, "above VDD")])
def test_worst_node_in_both_orders(stand_in, deep, shallow, rail):
    middle = {"mid": 0.6}
    for levels in ({"out": {"deep": deep, "shallow": shallow}, "dummy": middle},
                   {"out": {"shallow": shallow, "deep": deep}, "dummy": middle},
                   {"out": {"shallow": shallow}, "dummy": {"deep": deep}},
                   {"out": {"deep": deep}, "dummy": {"shallow": shallow}}):
        report = judge(stand_in, runs=planted(stand_in, levels), trackers=[])
        assert not report.passed
        state = next(state for state, nodes in levels.items() if "deep" in nodes)
        assert report.failures == [
            f"node deep at {deep:.3f} V is 150.0 mV {rail}, more than 100.0 mV, at "
            f"tt 27 C 1.2 V, state {state}, CPOUT 0.350 V (2 nodes past the limit)"]

    levels = {"out": {"low": -0.099, "high": 1.299}, "dummy": middle}
    inside = judge(stand_in, runs=planted(stand_in, levels), trackers=[])
    assert inside.passed, inside.failures
    assert row(inside, "Rails", "VSS")["Beyond"] == "99.0 mV"
    assert row(inside, "Rails", "VDD")["Node"] == "high"


def test_runs_use_the_benches_spice_options(stand_in):
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    assert "gmin=1e-15" in options.split()
    decks = sorted((stand_in.folder / "runs").glob("*/run.sp"))
    assert len(decks) == 4
    for deck in decks:
        assert [line for line in deck.read_text().splitlines()
                if line.startswith(".option")] == [f".option {options}"]


def test_options_read_from_the_configuration(tmp_path):
    config = tmp_path / "block.toml"
    config.write_text('[[bench]]\nname = "pump"\n\n'
                      '[spice]\noptions = "  gmin=1e-13   reltol=1e-4 "\n')
    options = opcheck.load_options(config)
    assert options == "gmin=1e-13 reltol=1e-4"
    deck = opcheck.deck(load_assumptions(STAND_IN), TT, "out", opcheck.library_file(), options)
    assert "\n.option gmin=1e-13 reltol=1e-4\n" in deck


@pytest.mark.parametrize("text, reason", [
    (None, "no such signoff configuration"),
    ('[spice\noptions = "gmin=1e-15"\n', "not TOML"),
    ('[[bench]]\nname = "pump"\n', "no [spice] table"),
    ('spice = "gmin=1e-15"\n', "spice is not a table"),
    ("[spice]\n", "missing key 'options'"),
    ("[spice]\noptions = 1e-15\n", "options is not a name"),
    ('[spice]\noptions = " "\n', "options is not a name"),
    ('[spice]\noptions = "reltol=1e-5 gmin = 1e-15"\n', "option '=' is not name=value"),
    ('[spice]\noptions = "gmin=1e-15\\n.include x"\n', "option '.include' is not"),
])
def test_unreadable_configuration_fails(tmp_path, capsys, text, reason):
    config = tmp_path / "block.toml"
    if text is not None:
        config.write_text(text)
    failed(*check_cli(tmp_path, capsys, STAND_IN, config=config), reason)
    assert not (tmp_path / "runs").exists()


# what it cannot decide

@pytest.mark.parametrize("path, vector", [
    (("devices", 1), "@m.xsink.xnone.msky130_fd_pr__nfet_01v8_lvt"),
    (("amplifiers", 1, "tails", 1), "@m.xsink.xnone.msky130_fd_pr__pfet_01v8_lvt"),
])
def test_unknown_device_path_fails(tmp_path, capsys, path, vector):
    data = one_state()
    entry = data
    for key in path:
        entry = entry[key]
    entry["path"] = "xsink.xnone"
    status, lines = check_cli(tmp_path, capsys, write(tmp_path, data))
    failed(status, lines, f"no vector {vector}")


def test_garbled_value_fails(tmp_path, capsys, monkeypatch):
    real = opcheck.run_ngspice

    def planted(deck, folder, **limits):
        output = real(deck, folder, **limits)
        data = Path(folder) / "sweep_1.txt"
        lines = data.read_text().split("\n")
        lines[3] = lines[3].replace("e-01", "e-0x", 1)
        data.write_text("\n".join(lines))
        return output

    monkeypatch.setattr(opcheck, "run_ngspice", planted)
    status, lines = check_cli(tmp_path, capsys, write(tmp_path, one_state()))
    failed(status, lines, "sweep_1.txt:4: unreadable value")


@pytest.mark.parametrize("plant, reason", [
    (lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[2], "nan")] + lines[3:],
     "value not finite"),
    (lambda lines: lines[:-2] + lines[-1:], "10 sweep steps, expected 11"),
    (lambda lines: lines[:1], "0 sweep steps, expected 11"),
    (lambda lines: [], "does not name"),
])
def test_unreadable_run_fails(stand_in, tmp_path, plant, reason):
    folder = tmp_path / "run"
    shutil.copytree(run_folders(stand_in)[0], folder)
    data = folder / "sweep_0.txt"
    data.write_text("\n".join(plant(data.read_text().split("\n"))))
    with pytest.raises(CheckError, match=reason):
        read_run(stand_in.assumptions, TT, "out", folder)


def devices_only(lines):
    """The sweep's scale and the device columns of an allv file, without a node."""
    header = lines[0].split()
    keep = [index for index, name in enumerate(header)
            if index == 0 or name.startswith("@") or "#" in name]
    return [" ".join(line.split()[index] for index in keep) for line in lines if line.strip()]


@pytest.mark.parametrize("name, plant, reason", [
    ("amplifier1_1.txt", None, "amplifier1_1.txt: ngspice wrote no data"),
    ("amplifier1_1.txt", lambda lines: lines[:3] + [lines[3].replace("e-0", "e-x", 1)]
     + lines[4:], "amplifier1_1.txt:4: unreadable value"),
    ("amplifier1_0.txt", lambda lines: lines[:-2] + lines[-1:], "120 sweep steps, expected 121"),
    ("nodes.txt", lambda lines: lines[:3] + [lines[3].replace("e-01", "e-0x", 1)] + lines[4:],
     "nodes.txt:4: unreadable value"),
    ("nodes.txt", lambda lines: lines[:-2] + lines[-1:], "10 sweep steps, expected 11"),
    ("nodes.txt", lambda lines: [], "no header of node names"),
    ("nodes.txt", devices_only, "nodes.txt: no node voltages"),
    ("amplifier0_nodes.txt", None, "amplifier0_nodes.txt: ngspice wrote no data"),
])
def test_unreadable_run_file_fails(stand_in, tmp_path, name, plant, reason):
    folder = tmp_path / "run"
    shutil.copytree(run_folders(stand_in)[0], folder)
    data = folder / name
    if plant:
        data.write_text("\n".join(plant(data.read_text().split("\n"))))
    else:
        data.unlink()
    with pytest.raises(CheckError, match=re.escape(reason)):
        read_run(stand_in.assumptions, TT, "out", folder)


@pytest.mark.parametrize("harness, reason", [
    (["Xnone CPOUT 0 opcheck_nothing"], "Error: unknown subckt"),
    (["Ifloat 0 FLOAT 1u", "Cfloat FLOAT 0 1p"], "singular matrix"),
])
def test_ngspice_error_or_no_convergence_fails(tmp_path, capsys, harness, reason):
    data = one_state()
    data["harness"] += harness
    status, lines = check_cli(tmp_path, capsys, write(tmp_path, data))
    failed(status, lines, reason)
    assert not any(line.startswith("Devices:") for line in lines)


@pytest.mark.parametrize("log, reason", [
    (" Reference value :  3.50000e-01\rError: no such vector @m.xa.mb[vds]\n",
     "no vector @m.xa.mb"),
    ("Warning: source stepping failed\nNote: Transient op started\n", "source stepping failed"),
    ("Note: Transient op started\nNote: Transient op finished successfully\n", "Transient op"),
    ("doAnalyses: iteration limit reached\ndc simulation(s) aborted\n", "iteration limit"),
    ("Error: Timestep too small\n", "Timestep too small"),
])
def test_log_trouble_fails(log, reason):
    with pytest.raises(CheckError, match=re.escape(reason)):
        opcheck.explain("Note: No compatibility mode selected!\n" + log, TT, "out", "run")
    opcheck.explain("Note: No compatibility mode selected!\nNo. of Data Rows : 11\n", TT, "out",
                    "run")


def test_missing_files_fail(tmp_path, capsys):
    failed(*check_cli(tmp_path, capsys, tmp_path / "absent.json"), "no such assumptions file")
    data = one_state(netlist="tests/cases/opcheck_absent.spice")
    failed(*check_cli(tmp_path, capsys, write(tmp_path, data)), "no such netlist")
    failed(*check_cli(tmp_path, capsys, STAND_IN, tmp_path / "absent.toml"), "no such limits file")
    garbled = tmp_path / "garbled.json"
    garbled.write_text(STAND_IN.read_text()[:-20])
    failed(*check_cli(tmp_path, capsys, garbled), "not JSON")


@pytest.mark.parametrize("path", [
    ("netlist",), ("harness",), ("supply",), ("sweep", "step"), ("states",),
    ("devices", 0, "margin"), ("branches", 1, "tolerance"), ("amplifiers", 0, "relied"),
    ("amplifiers", 0, "tails", 0, "model"), ("amplifiers",), ("trackers", 0, "name"),
    ("trackers", 0, "node"), ("trackers", 1, "relied"), ("trackers", 1, "limit"),
])
def test_missing_key_fails(tmp_path, capsys, path):
    data = one_state()
    parent = data
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    status, lines = check_cli(tmp_path, capsys, write(tmp_path, data))
    failed(status, lines, f"missing key {path[-1]!r}")


@pytest.mark.parametrize("sweep, reason", [
    ({"node": "CPOUT", "from": 0.85, "to": 0.35, "step": 0.05}, "empty sweep"),
    ({"node": "CPOUT", "from": 0.35, "to": 0.85, "step": 0}, "empty sweep"),
    ({"node": "CPOUT", "from": 0.35, "to": 0.85, "step": 0.03}, "do not land"),
])
def test_empty_sweep_fails(tmp_path, capsys, sweep, reason):
    status, lines = check_cli(tmp_path, capsys, write(tmp_path, one_state(sweep=sweep)))
    failed(status, lines, reason)


@pytest.mark.parametrize("changes, reason", [
    ({"step": 0}, "empty sweep"), ({"from": 0.9, "to": 0.3}, "empty sweep"),
    ({"step": 0.007}, "do not land"),
])
def test_empty_amplifier_sweep_fails(tmp_path, capsys, changes, reason):
    data = one_state()
    data["amplifiers"][1].update(changes)
    failed(*check_cli(tmp_path, capsys, write(tmp_path, data)), reason)


def test_amplifier_sweep_short_of_its_guard_fails(tmp_path, capsys):
    data = one_state()
    data["amplifiers"][0]["to"] = 0.85
    failed(*check_cli(tmp_path, capsys, write(tmp_path, data)), "does not cover 0.6 to 0.9 V")


@pytest.mark.parametrize("text, reason", [
    ("", "no [[corner]] tables"),
    ('[[corner]]\nprocess = "tt"\n[[spec]]\nat = {vdd = [1.2]}\n', "missing key 'temp'"),
    ('[[corner]]\ntemp = 27\n[[spec]]\nat = {vdd = [1.2]}\n', "missing key 'process'"),
    ('[[corner]]\nprocess = "xx"\ntemp = 27\n[[spec]]\nat = {vdd = [1.2]}\n', "no section 'xx'"),
    ('[[corner]]\nprocess = "tt"\ntemp = "hot"\n[[spec]]\nat = {vdd = [1.2]}\n', "not a number"),
    ('[[corner]]\nprocess = "tt"\ntemp = 27\n[[spec]]\nname = "icp"\n', "no row gives supplies"),
    ('[[corner]]\nprocess = "tt"\ntemp = 27\n[[spec]]\nat = {vdd = ["1.2"]}\n', "not a number"),
    ('[[corner]]\nprocess = "tt"\ntemp = 27\n[[spec]]\nat = {vdd = []}\n', "lists nothing"),
    ('[[corner]\nprocess = "tt"\n', "not TOML"),
])
def test_unreadable_limits_fail(tmp_path, capsys, text, reason):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    failed(*check_cli(tmp_path, capsys, STAND_IN, limits), reason)


def test_locked_limits_give_nine_points():
    points = opcheck.load_points(ROOT / "signoff" / "pfd_cp.limits.toml", opcheck.library_file())
    assert [str(point) for point in points] == [
        f"{corner} {vdd} V" for corner in ("tt 27 C", "ss 100 C", "ff -40 C")
        for vdd in ("1.1", "1.2", "1.3")]


# the figures themselves

def test_vdsat_against_hand_calculation(stand_in):
    # The kit's Vdsat is (Vgs - Vth) / Abulk, so the bulk factor n = 1 + gmbs / gm is taken
    # into the hand figure. The plain 2 Id / gm reads 17 % to 21 % high on these devices.
    reported = row(judge(stand_in), "Devices", "cascode bias")
    vdsat = float(reported["Vdsat"].split()[0]) * 1e-3
    run = stand_in.runs[(TT, reported["State"])]
    step = run.steps.index(float(reported["CPOUT"].split()[0]))
    figures = {name: values[step]
               for name, values in run.values[("xbias.xpm", "sky130_fd_pr__pfet_01v8_lvt")].items()}
    assert figures["gm"] / abs(figures["id"]) < 12
    hand = 2 * abs(figures["id"]) / (figures["gm"] + figures["gmbs"])
    assert vdsat == pytest.approx(hand, rel=0.2)
    assert abs(figures["vdsat"]) == pytest.approx(vdsat, abs=5e-5)


def test_dc_sweep_vectors_match_an_op(stand_in, tmp_path):
    assumptions = stand_in.assumptions
    deck = opcheck.deck(assumptions, TT, "out", opcheck.library_file(),
                        opcheck.load_options(CONFIG))
    deck = deck.replace("Vopcheck_sweep CPOUT 0 0.35", "Vopcheck_sweep CPOUT 0 0.6")
    deck = deck[:deck.index(".control")]
    key = ("xsink.xc", "sky130_fd_pr__nfet_01v8_lvt")
    lines = [".control", "op"]
    for name in ("vds", "vdsat", "id"):
        lines += [f"let op_{name} = {opcheck.vector(key, name)}", f"print op_{name}"]
    lines += ["let op_error = v(follow) - v(cpout)", "print op_error"]
    output = run_ngspice(deck + "\n".join(lines + [".endc", ".end", ""]), tmp_path / "op")

    run = stand_in.runs[(TT, "out")]
    step = min(range(len(run.steps)), key=lambda index: abs(run.steps[index] - 0.6))
    for name in ("vds", "vdsat", "id"):
        value, = read_figures(output, f"op_{name}")
        assert run.values[key][name][step] == pytest.approx(value, rel=1e-4)
    assert math.isclose(run.steps[step], 0.6, abs_tol=1e-9)

    # the follower's tracking error, a few mV, from the op against the check's table
    error, = read_figures(output, "op_error")
    assert 1e-3 < abs(error) < 2e-2
    steps, voltages = run.nodes[0]
    assert voltages["follow"][step] - steps[step] == pytest.approx(error, abs=1e-6)
    cells = tracker_cells(judge(stand_in, trackers=[
        replace(tracker(stand_in, "follower"), relied=(0.6, 0.6))]), "follower")
    assert cells["out"][:2] == [f"{error * 1e3:+.1f} mV", "0.600 V"]
