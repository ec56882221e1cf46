"""Implant check: every diffusion and tap must lie inside its nsdm or psdm by the kit's
enclosure, except along a butting edge (nsd.5a, nsd.5b, psd.5a, psd.5b).

The kit's KLayout deck that signoff runs has no rule for this enclosure, and signoff's drc
check, Magic's full rules included, passed gates whose p-tap ended flush with its psdm.
"""

import sys

import klayout.db as db

from bakeplate.bench import failing_parser
from bakeplate.ringcheck import CheckError, box_text, flat, read, um
from bakeplate.rules import GRID, IMPLANT_ENCLOSE_TAP

# implant, the other implant, and the rule name for diffusion and for tap
IMPLANTS = [("nsdm", "psdm", "nsd"), ("psdm", "nsdm", "psd")]
RULES = [("diff", "tap", "5a"), ("tap", "diff", "5b")]


def short_of(region, implant, exempt, enclosure):
    """The parts of region outside the implant, and those closer than enclosure (dbu) to its
    edge that lie outside exempt."""
    inside = implant.sized(-enclosure) if enclosure > 0 else implant
    return ((region - inside - exempt) + (region - implant)).merged()


def least_enclosure(part, region, implant, exempt, dbu):
    """The implant's least enclosure of region within part, in um on the grid, or None where
    region leaves the implant there."""
    if not (part & (region - implant)).is_empty():
        return None
    for step in range(round(IMPLANT_ENCLOSE_TAP / GRID) - 1, 0, -1):
        enclosure = round(step * GRID / dbu)
        if (short_of(region, implant, exempt, enclosure) & part).is_empty():
            return step * GRID
    return 0.0


def check(gds):
    """Lines for one layout and whether it passes."""
    try:
        layout, top = read(gds)
    except CheckError as err:
        return False, [str(err)]
    dbu = layout.dbu
    enclosure = round(IMPLANT_ENCLOSE_TAP / dbu)
    layers = {name: flat(layout, top, name).merged() for name in ("diff", "tap", "nsdm", "psdm")}
    if (layers["diff"] + layers["tap"]).is_empty():
        return False, [f"{top.name}: no diffusion or tap to check"]

    lines, least = [], None
    implants = layers["nsdm"] + layers["psdm"]
    for name in ("diff", "tap"):
        for bare in layers[name].not_overlapping(implants).each():
            lines.append(f"{top.name}/n/psd.9: {name} in neither implant at "
                         f"{box_text(bare.bbox(), dbu)}")
    for implant, other, family in IMPLANTS:
        for name, partner, number in RULES:
            rule = f"{family}.{number}"
            region = layers[name].overlapping(layers[implant])
            # A butting edge: this diffusion or tap against the other one in the other implant.
            # Within the enclosure of such a partner only a part outside the implant is judged.
            exempt = (layers[partner] & layers[other]).sized(enclosure)
            for polygon in short_of(region, layers[implant], exempt, enclosure).each():
                part = db.Region(polygon)
                found = least_enclosure(part, region, layers[implant], exempt, dbu)
                if found is None:
                    lines.append(f"{top.name}/{rule}: {name} leaves {implant} at "
                                 f"{box_text(part.bbox(), dbu)}")
                    found = -GRID
                else:
                    lines.append(f"{top.name}/{rule}: {name} enclosed by {implant} by "
                                 f"{um(found)} um at {box_text(part.bbox(), dbu)}, "
                                 f"needs {um(IMPLANT_ENCLOSE_TAP)} um")
                least = found if least is None else min(least, found)
    if not lines:
        lines.append(f"{top.name}: every diffusion and tap inside its implant by "
                     f"{um(IMPLANT_ENCLOSE_TAP)} um or butting")
        return True, lines
    if least is not None:
        lines.append(f"{top.name}: least enclosure "
                     + ("below 0" if least < 0 else f"{um(least)} um"))
    return False, lines


Parser = failing_parser("implantcheck", "IMPLANT FAIL", 2)


def main(argv=None):
    parser = Parser(prog="python3 -m bakeplate.implantcheck",
                    description="Check that every diffusion and tap lies inside its implant by "
                                f"{um(IMPLANT_ENCLOSE_TAP)} um, except along a butting edge.")
    parser.add_argument("gds", nargs="+", help="layouts to check (GDS)")
    args = parser.parse_args(argv)
    passed = True
    for gds in args.gds:
        # A crash must never read as a pass.
        try:
            ok, lines = check(gds)
        except Exception as err:
            ok, lines = False, [f"{gds}: implant check stopped: {type(err).__name__}: {err}"]
        passed = passed and ok
        for line in lines:
            print(line)
    print("IMPLANT PASS" if passed else "IMPLANT FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
