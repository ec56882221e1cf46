"""The signed-off instances of the primitive library, and the files signoff reads."""

import sys
from pathlib import Path

from bakeplate.mirror import mirror_name, simple_mirror
from bakeplate.primitive import render

# polarity, W, L, input fingers, ratio
MIRRORS = [
    ("n", 0.42, 0.15, 1, 1),
    ("n", 1.0, 0.5, 1, 5),
    ("n", 2.0, 1.0, 8, 1),
    ("p", 0.42, 0.35, 1, 1),
    ("p", 2.0, 0.5, 1, 5),
    ("p", 2.0, 1.0, 8, 1),
]


def mirrors():
    return [{"name": mirror_name(*size), "polarity": size[0], "fingers": size[3],
             "ratio": size[4]} for size in MIRRORS]


def cells():
    return [m["name"] for m in mirrors()]


def mirror_deck(entries):
    return render("mirror.sp.j2", mirrors=entries)


def build(out="build"):
    out = Path(out)
    for size in MIRRORS:
        simple_mirror(*size, build=out).write(out)
    deck = out / "benches" / "mirror.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(mirror_deck(mirrors()))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build")
