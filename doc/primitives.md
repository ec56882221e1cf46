# Primitive library: design notes

## Unit devices

Every transistor is a unit drawn by Magic's sky130 generator in batch, with
`guard 0` so that no device carries a tap ring of its own, and with its gate
contact on top only (`topc 1 botc 0`), which leaves the bottom free for the
source and drain wiring. `bakeplate.devices.unit_device` checks the size against
the model's least W and L before it calls Magic, and fails when Magic reports
that it replaced a parameter, fails, or writes no GDS. Results are cached under
`build/devices/` by their parameters.

| Device | Least W | Least L |
|---|---|---|
| nfet_01v8_lvt | 0.42 um | 0.15 um |
| pfet_01v8_lvt | 0.42 um | 0.35 um |

## Simple mirror

`bakeplate.mirror.simple_mirror(polarity, w, l, fingers, ratio)` places one
single-finger unit for each finger in a row: `fingers` input fingers and
`ratio x fingers` output fingers, with the inputs spread evenly among the outputs
and a dummy at each end. For example 1:5 with one input finger is
`D O O O I O O D`. The dummies have gate, drain and source on RAIL.

The gate strip runs on met1 across the top of the row, and each input drain is
tied up into it, so IN is the diode node. Output drains drop to a met2 bus through
via1, and sources and dummies drop to the met1 rail bus under it. A tap strip
below the rail bus ties the substrate (nfet) or the n-well (pfet) to BULK, which
is kept apart from RAIL so that the block above can choose.

| Port | Net |
|---|---|
| IN | gate strip and input drains (met1) |
| OUT | output drains (met2) |
| RAIL | sources and dummies (met1) |
| BULK | substrate or n-well tap (met1) |

The netlist comes from `bakeplate/templates/simple_mirror.spice.j2`, filled from
the same finger order as the layout, so the two list the same devices.

## Sweep and results

The mirror testbench feeds 10 uA into each input finger and holds every output
drain at its own input's drain voltage with an ideal voltage follower. It prints
`ratio_error_pct` once per mirror. The sweep is signed off with wire resistance
extracted (`parasitics = "rc"`), so the figure includes the drop along the rail
bus, which is the only systematic error left when both drains sit at the same
voltage. Mismatch is not simulated by this row.

First attempt, run with `signoff run signoff/primitives.toml` inside `.ci/run` on
2026-12-21 at commit 6a371bc: SIGNOFF PASS, DRC, LVS and extraction
clean for all six cells, and mirror_ratio met at all nine corner and supply
points (limit 2%).

| Cell | Polarity | W / L (um) | Input fingers | Ratio | Area (um2) | Worst ratio error (%) | Where |
|---|---|---|---|---|---|---|---|
| mirror_n_w0p42_l0p15_f1_r1 | n | 0.42 / 0.15 | 1 | 1 | 13.2 | 0.0005 | ss, 1.1 V |
| mirror_n_w1p00_l0p50_f1_r5 | n | 1.0 / 0.5 | 1 | 5 | 42.0 | 0.0127 | ff, 1.1 V |
| mirror_n_w2p00_l1p00_f8_r1 | n | 2.0 / 1.0 | 8 | 1 | 162.9 | 0.0058 | ff, 1.1 V |
| mirror_p_w0p42_l0p35_f1_r1 | p | 0.42 / 0.35 | 1 | 1 | 20.8 | 0.0012 | ff, 1.3 V |
| mirror_p_w2p00_l0p50_f1_r5 | p | 2.0 / 0.5 | 1 | 5 | 61.5 | 0.0093 | ff, 1.2 V |
| mirror_p_w2p00_l1p00_f8_r1 | p | 2.0 / 1.0 | 8 | 1 | 181.7 | 0.0028 | ff, 1.2 V |

The same bench inside `.ci/run` at commit 3cf6a6d, after the tap contacts were
redrawn at the least spacing, gave the same worst figures to the digits shown.

The 1:5 mirrors show the largest error. Their output fingers carry five times the
current of the input finger along the same rail bus, so the sources do not all sit
at one voltage, while in the 1:1 mirrors the input and output currents are equal
and interleaved. This reading was not isolated in a run of its own.

The same run with capacitance only (`parasitics = "c"`, commit e390a58) gave a worst error of
6.5e-11 %, the solver's floor, because the extracted devices are identical and
nothing else differs between input and output.

## Run times

Measured on 2026-12-21 on this machine from a fresh clone of commit 6a371bc,
with `taskset` limiting the 2-core figures to two cores.

| Command | 8 cores | 2 cores |
|---|---|---|
| `make` (build and `signoff run signoff/primitives.toml`) | 9.2 s | 13.5 s |
| `signoff run signoff/primitives.toml` alone | 5.3 s | 11.5 s |
| `python3 -m pytest -q tests` | 4.0 s | 4.6 s |
| `bash .ci/run`, whole | 16.1 s | 23.8 s |
