"""The signed-off instances of the primitive library, and the files signoff reads."""

import sys
from pathlib import Path

from bakeplate.cascode import cascode_mirror, cascode_name
from bakeplate.mirror import mirror_name, simple_mirror
from bakeplate.decks import (delay_deck, delay_entry, gate_deck, gate_entry, mirror_deck,
                             pair_deck)
from bakeplate.gates import KINDS, gate, gate_inputs, gate_logic, gate_name, gate_row, row_name
from bakeplate.pair import matched_pair, pair_name, pair_units
from bakeplate.ringcheck import supply_text
from bakeplate.rings import ring_name, ringed_device
from bakeplate.switch import switch_name, switch_pair

# polarity, W, L, input fingers, ratio, ring
MIRRORS = [
    ("n", 0.42, 0.15, 1, 1, False),
    ("n", 1.0, 0.5, 1, 5, False),
    ("n", 2.0, 1.0, 8, 1, False),
    ("p", 0.42, 0.35, 1, 1, False),
    ("p", 2.0, 0.5, 1, 5, False),
    ("p", 2.0, 1.0, 8, 1, False),
    ("n", 1.0, 0.5, 2, 1, True),
]

# polarity, unit W, L, input fingers, ratio, cascode unit W, L, units a finger, ring
CASCODES = [
    ("n", 4.0, 0.5, 1, 1, 4.0, 0.5, 1, False),
    ("n", 8.0, 1.0, 1, 5, 8.0, 0.5, 1, False),
    ("n", 4.0, 1.0, 8, 1, 8.0, 0.5, 1, False),
    ("p", 8.0, 2.0, 1, 1, 8.0, 1.0, 4, False),
    ("p", 8.0, 2.0, 1, 5, 8.0, 1.0, 4, False),
    ("p", 8.0, 2.0, 8, 1, 8.0, 1.0, 4, False),
    ("n", 8.0, 1.0, 1, 5, 8.0, 0.5, 1, True),
    ("p", 8.0, 2.0, 1, 1, 8.0, 1.0, 4, True),
]

# Cascode gate bias in the mirror bench, in volts from the mirror's own rail. Both sit
# in the middle of the window where every cascode of the sweep meets its flatness row
# at all nine corner and supply points (doc/primitives.md).
CASCODE_BIAS = {"n": 0.85, "p": 0.85}

# finger W of both polarities, L, nfet fingers, pfet fingers, ring
SWITCHES = [
    (0.42, 0.35, 1, 1, False),
    (1.0, 0.5, 2, 3, False),
    (3.0, 0.35, 3, 6, False),
    (3.0, 0.35, 3, 6, True),
    (3.0, 0.35, 6, 12, False),
    (3.0, 0.35, 12, 24, False),
]

# polarity, W, L, side-2 units a row, ratio of side 1 to side 2, ring
PAIRS = [
    ("n", 1.0, 0.5, 1, 1, False),
    ("n", 2.0, 1.0, 4, 1, False),
    ("n", 1.0, 0.5, 2, 2, False),
    ("p", 1.0, 0.5, 1, 1, False),
    ("p", 2.0, 1.0, 4, 1, False),
    ("p", 1.0, 0.5, 2, 2, False),
    ("n", 1.0, 0.5, 1, 1, True),
]

# nfet W, L, fingers, pfet W over nfet W; every gate kind is built at each size, and
# signed off again abutted in a row of all the kinds
GATE_SIZES = [
    (0.42, 0.15, 1, 2),
    (1.0, 0.15, 2, 2),
]

# inverters of the switch drivers, nfet W, L, fingers, pfet W over nfet W; the PFD sizing
# derives each gate from the switch load and takes it only from these and GATE_SIZES
DRIVER_SIZES = [
    (0.42, 0.15, 1, 7),
    (0.68, 0.15, 1, 7),
    (0.53, 0.15, 3, 7),
]

# the gates of each row, left to right, named by a suffix to the row's size; the second
# puts each kind beside others than in the first, a mux beside a mux among them
ROWS = [
    ("", KINDS),
    ("_mixed", ("mux2", "mux2", "inv", "nand4", "inv", "nand2", "nand3", "mux2")),
]

# kind, ring width, W, L of the unit device inside
RINGS = [
    ("p", 0.41, 1.0, 0.5),
    ("p", 0.6, 2.0, 1.0),
    ("p", 1.0, 0.42, 0.15),
    ("n", 0.41, 1.0, 0.5),
    ("n", 0.6, 2.0, 1.0),
    ("n", 1.0, 0.42, 0.35),
]


def mirrors():
    """Mirror bench entries, simple mirrors first."""
    entries = [{"name": mirror_name(*size), "polarity": size[0], "fingers": size[3],
                "ratio": size[4], "cascode": False} for size in MIRRORS]
    entries += [{"name": cascode_name(*size), "polarity": size[0], "fingers": size[3],
                 "ratio": size[4], "cascode": True, "bias": CASCODE_BIAS[size[0]]}
                for size in CASCODES]
    return entries


def pairs():
    return [{"name": pair_name(*size), "polarity": size[0], "ratio": size[4],
             "units": pair_units(size[3], size[4])} for size in PAIRS]


def load_ties(kind):
    """Nets on a load copy's inputs after the first, so that the first one drives its output."""
    inputs = len(gate_inputs(kind))
    return ["0", "0"] if kind == "mux2" else ["vdd"] * (inputs - 1)


def gate_kinds():
    """Every (kind, size) of the sweep: all kinds at GATE_SIZES, inverters at DRIVER_SIZES."""
    pairs = [(kind, size) for size in GATE_SIZES for kind in KINDS]
    return pairs + [("inv", size) for size in DRIVER_SIZES]


def gates():
    return [gate_entry(gate_name(kind, *size), len(gate_inputs(kind)),
                       lambda levels, kind=kind: gate_logic(kind, levels), load_ties(kind))
            for kind, size in gate_kinds()]


def delay_input(kind):
    """The input whose edge is timed: the one next to VSS in a NAND, and I0 of the mux."""
    return gate_inputs(kind)[0 if kind == "mux2" else -1]


def delays():
    return [delay_entry(gate_name(kind, *size), gate_inputs(kind), delay_input(kind),
                        kind != "mux2", load_ties(kind))
            for kind, size in gate_kinds()]


def primitives(build="build"):
    for size in MIRRORS:
        yield simple_mirror(*size, build=build)
    for size in CASCODES:
        yield cascode_mirror(*size, build=build)
    for size in SWITCHES:
        yield switch_pair(*size, build=build)
    for size in PAIRS:
        yield matched_pair(*size, build=build)
    for size in GATE_SIZES:
        built = {kind: gate(kind, *size, build=build) for kind in KINDS}
        yield from built.values()
        for suffix, order in ROWS:
            yield gate_row([built[kind] for kind in order], row_name(*size) + suffix)
    for size in DRIVER_SIZES:
        yield gate("inv", *size, build=build)
    for size in RINGS:
        yield ringed_device(*size, build=build)


def cells():
    names = [mirror_name(*size) for size in MIRRORS]
    names += [cascode_name(*size) for size in CASCODES]
    names += [switch_name(*size) for size in SWITCHES]
    names += [pair_name(*size) for size in PAIRS]
    for size in GATE_SIZES:
        names += [gate_name(kind, *size) for kind in KINDS]
        names += [row_name(*size) + suffix for suffix, _ in ROWS]
    names += [gate_name("inv", *size) for size in DRIVER_SIZES]
    names += [ring_name(*size) for size in RINGS]
    return names


def build(out="build"):
    out = Path(out)
    ringed, layouts = [], []
    for primitive in primitives(out):
        gds, _ = primitive.write(out)
        layouts.append(f"{gds}\n")
        if primitive.rings:
            ringed.append(f"{gds} {','.join(primitive.sensitive)} "
                          f"{supply_text(primitive.supplies())}")
    (out / "rings.txt").write_text("".join(f"{line}\n" for line in ringed))
    (out / "layouts.txt").write_text("".join(layouts))
    benches = out / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    (benches / "mirror.sp").write_text(mirror_deck(mirrors()))
    (benches / "pair.sp").write_text(pair_deck(pairs()))
    (benches / "gates.sp").write_text(gate_deck(gates()))
    (benches / "delay.sp").write_text(delay_deck(delays()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build")
