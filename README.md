# bakeplate

bakeplate designs the phase-frequency detector and charge pump of an integer-N
synthesizer on SKY130, running from a 1.2 V rail shared with the counter logic.
The blocks are drawn from a Python library of layout primitives (`bakeplate/`):
each primitive is a function of its sizes that returns a layout cell, drawn from
Magic's sky130 device generators and wired with klayout.db, together with the
SPICE subcircuit of the same sizes.

The library holds the simple and the wide-swing cascode current mirror (nfet and
pfet), the complementary switch pair, and the p-tap and n-tap guard rings, which
every primitive can be drawn inside. Its signed-off sweep is listed in
`bakeplate/sweep.py` and in `signoff/primitives.toml`, and the mirror testbench
is `benches/mirror.sp.j2`. Design notes and figures are in `doc/primitives.md`.

The guard-ring check is our own, because extraction cannot show a missing ring:

    python3 -m bakeplate.ringcheck build/gds/CELL.gds --nets IN,OUT

It passes each device on a listed net only when a closed tap ring of its kind
encloses it, and ends with `RING PASS` or `RING FAIL`. `make rings` runs it on
every ringed instance of the sweep.

## Tools

The project needs Magic, netgen, KLayout, ngspice, the sky130A kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Python packages are in
`requirements.txt`.

## Commands

    make        # install the Python packages, build every layout and netlist, then signoff run
    make test   # the same set-up, the unit tests and the ring check, then signoff run (CI runs this)

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. A run that
ends in `SIGNOFF OPEN` has failures that are all listed in `signoff/pending`,
which CI prints at the end of every run.

## Layout

| Path | Holds |
|---|---|
| bakeplate/ | primitives, rule values, unit-device generation, the ring check, sweep |
| benches/ | ngspice testbenches |
| signoff/ | configurations, the locked limits and the open items |
| doc/ | design notes, datasheets and the design-review table |
| tests/ | pytest; tests/cases holds inputs written for the tests, tests/faults the planted faults |
