"""The signed-off instances of the primitive library, and the files signoff reads."""

import sys
from pathlib import Path

from bakeplate.cascode import cascode_mirror, cascode_name
from bakeplate.mirror import mirror_name, simple_mirror
from bakeplate.primitive import render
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

# nfet W, L, fingers, pfet W over nfet W, ring
SWITCHES = [
    (0.42, 0.35, 1, 2, False),
    (1.0, 0.5, 2, 2, False),
    (2.0, 0.35, 4, 3, False),
    (1.0, 0.5, 2, 2, True),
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


def primitives(build="build"):
    for size in MIRRORS:
        yield simple_mirror(*size, build=build)
    for size in CASCODES:
        yield cascode_mirror(*size, build=build)
    for size in SWITCHES:
        yield switch_pair(*size, build=build)
    for size in RINGS:
        yield ringed_device(*size, build=build)


def cells():
    names = [mirror_name(*size) for size in MIRRORS]
    names += [cascode_name(*size) for size in CASCODES]
    names += [switch_name(*size) for size in SWITCHES]
    names += [ring_name(*size) for size in RINGS]
    return names


def mirror_deck(entries):
    return render("mirror.sp.j2", mirrors=entries)


def build(out="build"):
    out = Path(out)
    ringed = []
    for primitive in primitives(out):
        gds, _ = primitive.write(out)
        if primitive.rings:
            ringed.append(f"{gds} {','.join(primitive.sensitive)}")
    (out / "rings.txt").write_text("".join(f"{line}\n" for line in ringed))
    deck = out / "benches" / "mirror.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(mirror_deck(mirrors()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build")
