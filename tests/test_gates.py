from itertools import product

import pytest
from helpers import check_netlist_matches_layout, layout_of

from bakeplate.gates import (GATES, KINDS, gate, gate_inputs, gate_logic, gate_name, gate_row,
                             inverter, mux2, nand, row_name)
from bakeplate.sweep import GATE_SIZES as SIZES, ROWS


@pytest.fixture(scope="module")
def cells(build):
    """Every gate of every size and the rows of the sweep, built once."""
    found = {}
    for size in SIZES:
        gates = {kind: gate(kind, *size, build=build) for kind in KINDS}
        for suffix, order in ROWS:
            gates["row" + suffix] = gate_row([gates[kind] for kind in order],
                                             row_name(*size) + suffix)
        found[size] = gates
    return found


def devices(spice):
    rows = []
    for line in spice.splitlines():
        if line.startswith("X"):
            name, drain, gate_net, source, bulk, model, *values = line.split()
            settings = dict(value.split("=") for value in values)
            rows.append({"name": name, "ends": {drain, source}, "gate": gate_net, "bulk": bulk,
                         "polarity": "n" if "nfet" in model else "p",
                         "w": float(settings["W"]), "l": float(settings["L"]),
                         "m": settings["m"], "nf": settings["nf"]})
    return rows


@pytest.mark.parametrize("size", SIZES)
@pytest.mark.parametrize("kind", KINDS + tuple("row" + suffix for suffix, _ in ROWS))
def test_netlist_matches_layout(cells, build, size, kind):
    primitive = cells[size][kind]
    rows = check_netlist_matches_layout(primitive, build)
    assert all(line.split()[-2:] == ["nf=1", "m=1"] for line in rows)


@pytest.mark.parametrize("size", SIZES)
def test_row_ports(cells, size):
    row = cells[size]["row"]
    expected = []
    for index, kind in enumerate(KINDS):
        expected += [f"X{index}_{port}" for port in gate_inputs(kind) + ["Y"]]
    assert row.ports == expected + ["VDD", "VSS"]
    assert row.devices == sum(cells[size][kind].devices for kind in KINDS)


def test_names_and_dispatch(cells):
    assert gate_name("nand3", 0.42, 0.15, 1, 2) == "nand3_w0p42_l0p15_f1_r2"
    assert set(GATES) == set(KINDS)
    for kind in KINDS:
        assert cells[SIZES[0]][kind].name == gate_name(kind, *SIZES[0])


@pytest.mark.parametrize("size", SIZES)
@pytest.mark.parametrize("inputs", [2, 3, 4])
def test_nand_series_and_parallel(cells, size, inputs):
    w, l, fingers, ratio = size
    rows = devices(cells[size][f"nand{inputs}"].spice)
    names = gate_inputs(f"nand{inputs}")
    nfets = [row for row in rows if row["polarity"] == "n"]
    pfets = [row for row in rows if row["polarity"] == "p"]
    assert len(nfets) == len(pfets) == inputs * fingers

    # pfets all from VDD to Y, each input on `fingers` of them
    assert all(row["ends"] == {"VDD", "Y"} and row["bulk"] == "VDD" for row in pfets)
    assert sorted(row["gate"] for row in pfets) == sorted(names * fingers)
    assert all(row["w"] == pytest.approx(ratio * w) and row["l"] == 0.35 for row in pfets)

    # nfets in `fingers` chains from Y through A, B, ... to VSS
    assert all(row["bulk"] == "VSS" and row["w"] == w and row["l"] == l for row in nfets)
    unused = list(nfets)
    for _ in range(fingers):
        node = "Y"
        for name in names:
            step = next(row for row in unused if node in row["ends"] and row["gate"] == name)
            unused.remove(step)
            (node,) = step["ends"] - {node}
        assert node == "VSS"
    assert not unused
    inner = {end for row in nfets for end in row["ends"]} - {"Y", "VSS"}
    assert len(inner) == (inputs - 1) * fingers


@pytest.mark.parametrize("size", SIZES)
def test_mux_has_two_equal_switch_pairs_and_an_inverter(cells, size):
    w, l, fingers, ratio = size
    primitive = cells[size]["mux2"]
    rows = devices(primitive.spice)
    assert len(rows) == 6 * fingers

    inverter_rows = [row for row in rows if "VSS" in row["ends"] or "VDD" in row["ends"]]
    assert len(inverter_rows) == 2 * fingers and all(row["gate"] == "S" for row in inverter_rows)
    (select_bar,) = {end for row in inverter_rows for end in row["ends"]} - {"VDD", "VSS"}
    assert select_bar not in primitive.ports
    for row in inverter_rows:
        rail = "VSS" if row["polarity"] == "n" else "VDD"
        assert row["ends"] == {rail, select_bar}

    # I0 passes while S is low, I1 while S is high
    gates = {("I0", "n"): select_bar, ("I0", "p"): "S", ("I1", "n"): "S", ("I1", "p"): select_bar}
    for (source, polarity), gate_net in gates.items():
        path = [row for row in rows if row["ends"] == {source, "Y"}]
        found = [row for row in path if row["polarity"] == polarity]
        assert len(path) == 2 * fingers and len(found) == fingers
        assert all(row["gate"] == gate_net for row in found)
    sizes = {(row["polarity"], row["w"], row["l"]) for row in rows if "Y" in row["ends"]}
    assert sizes == {("n", w, l), ("p", round(ratio * w, 3), 0.35)}


def test_truth_tables():
    tables = {
        "inv": lambda a: 1 - a,
        "nand2": lambda a, b: 1 - (a & b),
        "nand3": lambda a, b, c: 1 - (a & b & c),
        "nand4": lambda a, b, c, d: 1 - (a & b & c & d),
        "mux2": lambda i0, i1, s: i1 if s else i0,
    }
    for kind, logic in tables.items():
        inputs = gate_inputs(kind)
        for levels in product((0, 1), repeat=len(inputs)):
            assert gate_logic(kind, levels) == logic(*levels)
    assert gate_inputs("mux2") == ["I0", "I1", "S"]
    assert gate_inputs("nand4") == ["A", "B", "C", "D"]
    with pytest.raises(ValueError):
        gate_logic("nand2", (1,))


def rails(primitive, build):
    """The cell's bounding box and the met1 pin box under each rail label."""
    layout, _ = layout_of(primitive, build)
    top = layout.top_cell()
    label = layout.find_layer(68, 5)
    pin = layout.find_layer(68, 16)
    found = {}
    for text in top.shapes(label).each():
        if text.text_string in ("VDD", "VSS"):
            point = text.bbox().center()
            boxes = [shape.bbox() for shape in top.shapes(pin).each()
                     if shape.bbox().contains(point)]
            found[text.text_string] = boxes[0]
    return top.bbox(), found


@pytest.mark.parametrize("size", SIZES)
def test_one_height_and_rails_edge_to_edge(cells, build, size):
    seen = set()
    for kind, primitive in cells[size].items():
        cell, found = rails(primitive, build)
        assert set(found) == {"VDD", "VSS"}
        for box in found.values():
            assert (box.left, box.right) == (cell.left, cell.right)
        seen.add((cell.bottom, cell.top, found["VSS"].bottom, found["VSS"].top,
                  found["VDD"].bottom, found["VDD"].top))
    assert len(seen) == 1


def test_row_of_two_heights_fails(cells):
    with pytest.raises(ValueError):
        gate_row([cells[SIZES[0]]["inv"], cells[SIZES[1]]["inv"]], "mixed")


@pytest.mark.parametrize("call", [
    lambda build: inverter(0.42, 0.15, 0, 2, build=build),
    lambda build: inverter(0.42, 0.15, 1.5, 2, build=build),
    lambda build: nand(2, 0.42, 0.15, 1, 0, build=build),
    lambda build: mux2(0.42, 0.1, 1, 2, build=build),
    lambda build: gate("nor2", 0.42, 0.15, 1, 2, build=build),
    lambda build: nand(5, 0.42, 0.15, 1, 2, build=build),
    lambda build: nand(3, 0.42, 0.15, 1, 0.5, build=build),
    lambda build: gate_logic("xor2", (0, 1)),
], ids=["fingers 0", "fingers 1.5", "ratio 0", "l 0.1", "unknown kind", "nand5",
        "narrow pfet", "unknown logic"])
def test_bad_gate_parameters(tmp_path, call):
    with pytest.raises(ValueError):
        call(tmp_path)
    assert not any(tmp_path.rglob("*.gds"))
