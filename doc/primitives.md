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

## Wide-swing cascode mirror

`bakeplate.cascode.cascode_mirror(polarity, w, l, fingers, ratio, cascode_w,
cascode_l, units, ring)` stacks a cascode unit on every mirror unit. The mirror
row sits at the bottom and the cascode row above it, with the same finger order
in both rows (for example `D O O O I O O D` for 1:5), so each input and output
column is one mirror device and its own cascode. The mirror gates are tied to the
input cascode's drain (IN), and both cascode gates come in on CASC, which is the
low-voltage form: with CASC one overdrive above the mirror's gate-source voltage,
the mirror devices sit just in saturation and the output swings to within about
two saturation voltages of the rail.

A finger can be made of several units side by side (`units`), all wired alike,
so a wide device is drawn as short units. The kit's latch-up rules want every
diffusion within 15 um of a tap, and a single 32 um pfet unit breaks them in its
middle however the taps are placed around the array.

| Port | Net |
|---|---|
| IN | mirror gate strip (met1), tied to the input cascode drains |
| OUT | output cascode drains (met2 bus over the cascode row) |
| CASC | cascode gate strip (met1) |
| RAIL | mirror sources and every dummy terminal (met1 bus under the mirror row) |
| BULK | tap strips or ring (met1) |

The unit's gate contact sits on top and its met1 columns cannot pass it at the
least met1 spacing, so each mirror drain reaches its cascode source over the IN
strip on a met2 jumper with a via1 at each end. The input cascode drains drop on
met1 into the IN strip, and the output cascode drains rise on met2 over the CASC
strip to the OUT bus. The middle node of each column is its own net (X1, X2, and
so on) in the netlist as in the layout. Dummies at both ends of both rows have
every terminal on RAIL. One implant and one lvtn box cover both rows. Without a
ring there is a tap strip under the rail bus and another over the output bus,
joined by a met1 bar at the left end, so the cascode row has a tap as near as the
mirror row. A pfet mirror's n-well covers both rows, the units' own wells and
both taps.

## Complementary switch pair

`bakeplate.switch.switch_pair(w, l, nfet_fingers, pfet_fingers, ring)` puts
`nfet_fingers` nfet units and `pfet_fingers` pfet units, all of finger width w,
in one row, the nfets on the left and the pfets on the right in their n-well,
0.54 um from the nearest n diffusion. The pfet's strength comes from its finger
count. A finger is at most 3 um wide, and both polarities share L, which is
0.35 um or more because of the pfet. Each unit comes from Magic's generator with
its gate contacted at both ends (`topc 1 botc 1`). A met1 strip runs over the
gate contacts above each group and another under it, and a met1 bar at each end
of the group joins the two strips. EN is the outer bar of the nfets and ENB that
of the pfets. Every source and drain column has a via1 at mid-height, and from
there the left column rises on met2 over the upper strip to the A bus and the
right column drops over the lower strip to the B bus. A p-tap strip under the
nfets is VSS and an n-tap strip under the pfets is VDD, or with `ring` each
group sits in its own guard ring.

| Port | Net |
|---|---|
| A, B | the two switched terminals (met2) |
| EN | nfet gates (met1) |
| ENB | pfet gates (met1) |
| VDD | n-tap, pfet bodies (met1) |
| VSS | p-tap, nfet bodies (met1) |

No netlist holds the resistance of the gate poly, so `bakeplate.switch` gives
the lag by hand. A finger's gate has 48.2 ohm a square over W / L squares. Its
capacitance is the oxide over the channel and the two overlaps, from the tt
values on the model cards in `libs.tech/combined/continuous/models_fet.spice`
(toxe 4.23 nm, dlc -12 nm and cgso 0.02 fF/um for pfet_01v8_lvt, and 4.148 nm,
12.1 nm and 0.239 fF/um for nfet_01v8_lvt). The lag is the mean Elmore delay
along the finger, R C / 3 with one end contacted and R C / 12 with both. A
13.5 um pfet finger of L = 0.35 um has 1,859 ohm against 41.8 fF, so 25.9 ps
with one end contacted and 6.5 ps with both. A 3 um finger of the same L has
413 ohm against 9.41 fF (nfet) and 9.28 fF (pfet), a lag of 0.32 ps each with
both ends, and the pfet's lag less the nfet's is -0.004 ps. The oxide figure
holds with the channel fully inverted, so these lags are upper bounds. The
figures come from

    python3 -c 'from bakeplate.switch import gate_resistance as r, gate_capacitance as c, finger_lag as t, pair_lag as d; print(r(13.5, 0.35), c("p", 13.5, 0.35), t("p", 13.5, 0.35, 1), t("p", 13.5, 0.35, 2)); print(r(3.0, 0.35), c("n", 3.0, 0.35), c("p", 3.0, 0.35), t("n", 3.0, 0.35), t("p", 3.0, 0.35), d(3.0, 0.35))'

## Common-centroid matched pair

`bakeplate.pair.matched_pair(polarity, w, l, fingers, ratio, ring)` is the input
pair of an amplifier. Side 1 (D1, G1) holds `ratio` times the units of side 2
(D2, G2), and `fingers` is the number of side-2 units in each of the two rows, so
a pair has `2 x fingers x (1 + ratio)` active units, all single-finger units of
W and L, and one dummy at each end of each row. Both sides share one centroid.
At 1:1 the top row is the complement of the bottom row, and at other ratios it is
the bottom row turned by 180 degrees, with the side-2 units spread evenly along
the row:

| Pair | Bottom row | Top row |
|---|---|---|
| fingers 1, 1:1 | `D A B D` | `D B A D` |
| fingers 4, 1:1 | `D A B B A A B B A D` | `D B A A B B A A B D` |
| fingers 2, 2:1 | `D A B A A B A D` | `D A B A A B A D` |

The bottom row is mirrored in y, so the drains of both rows face a channel
between them that holds five met2 buses (D1, D2, S, D1, D2), and the gates sit
outside the rows on two buses each. The wiring of the two sides is the same
length on every layer. Each drain riser runs on met1 to the far drain bus of its
row and drops one via1 on its own bus, side 1 landing on the nearer bus in the
bottom row and on the farther one in the top row, and side 2 the other way
round. Gate risers are drawn the same way. The D1 and G1 straps between the rows
run at the left end and D2 and G2 at the right, each one met1 strap with two
vias. Every source column is one met1 line from row to row with one via1 on the
S bus. Dummies have every terminal on BULK. Without a ring there are tap strips
under and over the pair, with the n-well over everything for a pfet pair.

| Port | Net |
|---|---|
| D1, D2 | drains of side 1 and side 2 (met2) |
| G1, G2 | gates of side 1 and side 2 (met2) |
| S | common source (met2) |
| BULK | tap strips or ring, and every dummy terminal (met1) |

`tests/test_pair.py` traces the nets of every sweep instance from its GDS. It
checks that the two sides share their centroid in x and y to 1 nm, and that at
1:1 the D1 and D2 nets (and G1 and G2) have equal area on li1, met1, met2 and met3
and equal counts of every cut.

## Static gates

`bakeplate.gates` draws the PFD's gates at transistor level as standard cells:
`inverter`, `nand(inputs)` for two to four inputs, and `mux2`, a 2:1
transmission-gate multiplexer made of two complementary switch pairs and its own
select inverter. Each takes the nfet W, L and fingers and the pfet-to-nfet width
ratio. The pfet L is the larger of L and 0.35 um, the least L of pfet_01v8_lvt.
Each transistor is `fingers` single-finger units in parallel, so a NAND is
`fingers` parallel series stacks, and input A drives the nfet next to Y.

| Gate | Inputs | Output |
|---|---|---|
| inv | A | Y = not A |
| nand2, nand3, nand4 | A, B, C, D | Y = not (A and B ...) |
| mux2 | I0, I1, S | Y = I0 with S low, I1 with S high |

Every gate has VSS on a met1 rail over a p-tap along its bottom edge and VDD on
one over an n-tap along its top. The nfets sit in the lower row with their gate
contacts up and the pfets in the upper row with theirs down, so where an nfet and
a pfet share an input one met1 wire joins the two contacts and carries the pin.
Y and the pass-gate ends run on met1 risers between devices, and longer joins on
met2 tracks under the nfets, between the rows and over the pfets. The rails, the
implants, lvtn and the n-well run from edge to edge, and every gate of one size
has the same height, so gates of one size abut in a row on shared rails. The taps
stop short of the cell's edges: the n-tap by 0.18 um, the n-well's enclosure of it
(difftap.10), and the p-tap by 0.135 um, which keeps the psdm's 0.125 um enclosure
of the tap's ends (psd.5b) in a gate alone and leaves 0.27 um between the taps of
two abutted gates (difftap.3).
`gate_row` abuts gates into one cell, with the ports of gate k renamed Xk_A,
Xk_Y and so on. The sweep signs off two rows at each size, the five kinds in
order and a mixed row (`mux2 mux2 inv nand4 inv nand2 nand3 mux2`) that puts
each kind beside other neighbours.
In the multiplexer the two pass gates have the same devices and mirror-image
wiring, so UP and DN see the same delay through either path.

## Guard rings

`bakeplate.rings.draw_ring(canvas, kind, hole, width)` draws a closed ring of tap
diffusion around a box: a p-tap ring with psdm (kind p, for nfets) or an n-tap
ring with nsdm over an n-well that also covers the whole hole (kind n, for
pfets). The ring is four side rectangles of tap, each carrying li1 and met1 over
its whole width and one row of licon and mcon along its middle, and an implant
loop 0.125 um beyond the tap on both edges. The least width is 0.41 um, one
licon with its tap enclosure on both sides. `ring_around` grows a content box by
0.3 um for the hole, which clears tap to diffusion (0.27 um) and leaves a gap
between the ring's implant and the devices'.

Every primitive takes `ring=True`, which draws its own ring around everything it
holds in place of its tap strip, with BULK (or VSS and VDD for the switch pair,
which gets one ring of each kind) labelled on the ring's bottom side. The
primitive records its sensitive nets (IN and OUT of a mirror, CASC too for a
cascode, A and B of a switch) and its rings.

A bare ring has no device, and signoff's LVS refuses a cell whose schematic holds
none, so each ring size is signed off around one unit device of its polarity
(`ringed_device`, ports D, G, S and BULK).

## Ring check

`python3 -m bakeplate.ringcheck CELL.gds --nets NET,...` reads the layout with
klayout.db, flattens it, and extracts nfets and pfets and their nets with the
kit's connectivity from poly and diffusion up to met3. Each listed net is found
from its label in the top cell. Every device with a gate, source or drain on a
listed net must lie, diffusion and all, inside a hole of one merged ring of its
kind, and a ring is only the tap diffusion with its implant (and the n-well for
an n ring), so li1 or met1 across a gap does not close it, nor do two tap pieces
that touch at a corner. The check also fails on a listed net with no label or no
device, on poly over diffusion that is neither an nfet nor a pfet, and on a
missing or unreadable file. It prints a line for each device and ends with
`RING PASS` or `RING FAIL`. `make rings` runs it on every ringed instance that
the sweep lists in `build/rings.txt`, and `make test` runs `make rings`.

The fault ring_gap (`tests/faults/ring_gap.patch`) removes the tap of one side
of every ring that `draw_ring` draws, leaving its li1 and met1 in place. The
faults check of `signoff run signoff/primitives.toml` plants it, rebuilds the
views and expects `make rings` to print RING FAIL.

## Implant check

The kit's KLayout deck that `signoff run` applies has no rule for the implant's
enclosure of diffusion and tap, and the drc check, Magic's full rules included,
passed gates whose p-tap ended flush with its psdm at both cell edges. `python3 -m
bakeplate.implantcheck CELL.gds ...` checks these rules of the kit on the
flattened layout: each diffusion (nsd.5a, psd.5a) and each tap (nsd.5b, psd.5b)
lies inside its nsdm or psdm by 0.125 um, except within 0.125 um of a butting
diffusion or tap of the other implant, where it only has to be covered; and no
diffusion or tap lies in neither implant (n/psd.9). Each place that falls short
gets a line with its rule, its box and its least enclosure on the 5 nm grid, and
the run ends with `IMPLANT PASS` or `IMPLANT FAIL`; a missing or unreadable file
or a layout with no diffusion fails. `make implants` runs it on every cell that
the sweep lists in `build/layouts.txt`, and `make test` runs `make implants`.

The fault ptap_to_edge (`tests/faults/ptap_to_edge.patch`) draws every gate's
p-tap on to both cell edges, flush with its psdm. The faults check of `signoff run
signoff/primitives.toml` plants it, rebuilds the views and expects `make
implants` to print IMPLANT FAIL.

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

## Cascode, switch and ring sweep

The mirror testbench runs each cascode mirror three times in one operating
point: with its output held at its input drain voltage for `ratio_error_pct`,
and with its output 0.4 V and 0.8 V from its rail for `cascode_change_pct`.
CASC comes from an ideal source at a fixed voltage from the mirror's own rail
(`CASCODE_BIAS` in `bakeplate/sweep.py`, 0.85 V for both polarities). An input
that would have to leave the rails to carry its 10 uA is clamped at the rail
through 1 kohm, so a mirror that cannot take its input reads short of its current
rather than exact. The deck starts its operating point from gmin stepping,
because from a plain Newton start a pfet cascode's input settled on false
solutions tens of volts below ground.

The sizes took three attempts.

1. Units of W/L = 1/0.5 and 2/1 with cascodes of the same width at L = 0.5 um,
   10 uA a unit, run on the schematic with the kit's combined models outside
   signoff, CASC swept in 25 mV steps over 0.7 to 1.5 V at all nine points. The
   nfet mirrors of 2/1 reached 0.93 % at best (CASC 0.975 V, ss), those of 1/0.5
   2.98 %, and every pfet mirror read 9.2 % or more at every CASC. Not met. At
   W/L = 2 the overdrive at 10 uA is near 0.2 V for the nfet and more for the
   pfet, so with the drain only 0.4 V from the rail one device of the stack is
   always out of saturation.
2. Single units of nfet 4/0.5 and 8/1 with cascodes 4/0.5 and 8/0.5, and pfet
   mirrors up to 32/2 with cascodes of 32/1 and 64/1, run the same way. The
   flatness row was met in schematic at CASC 0.85 V (nfet 0.30 %, pfet 0.43 to
   0.56 %, worst at ss), but `signoff run signoff/primitives.toml --only
   drc,lvs,pex,spec` on the work tree failed DRC on four cells: diffusion more
   than 15 um from a tap (LU.2, LU.3) in the tall units, and one n-well without a
   metal-connected tap (nwell.4). Not met.
3. The same nfet sizes, and pfet fingers of four 8/2 units over four 8/1
   cascode units, with tap strips over and under the rows. Met.

Third attempt, `signoff run signoff/primitives.toml` inside `.ci/run` on a fresh
clone of commit e97fc00: drc, lvs and pex clean for all 25 cells, mirror_ratio
and cascode_flatness met at all nine corner and supply points, the faults check
passing with ring_gap caught, and SIGNOFF OPEN with only pair_imbalance and
gate_logic open. The figures below are from that run's logs. The same run at
commit d156ce6, which added the input clamp, and on two cores, gave every figure
equal to seven digits, so the clamp carries no current in any sweep instance.
The run at commit 846d6dc, after the tap drawing moved into one function, gave
the same figures again, and ring_p_r1p00_w0p42_l0p15 grew from 14.707 to
14.745 um2 because its ring now clears the widened gate pad.

| Cell | Area (um2) | Worst ratio error (%) | Where | Worst cascode change (%) | Where |
|---|---|---|---|---|---|
| mirror_n_w0p42_l0p15_f1_r1 | 13.2 | 0.0005 | ss 1.3 V | | |
| mirror_n_w1p00_l0p50_f1_r5 | 42.0 | 0.0127 | ff 1.2 V | | |
| mirror_n_w2p00_l1p00_f8_r1 | 162.9 | 0.0058 | ff 1.2 V | | |
| mirror_p_w0p42_l0p35_f1_r1 | 20.8 | 0.0012 | ff 1.3 V | | |
| mirror_p_w2p00_l0p50_f1_r5 | 61.5 | 0.0093 | ff 1.1 V | | |
| mirror_p_w2p00_l1p00_f8_r1 | 181.7 | 0.0028 | ff 1.3 V | | |
| mirror_n_w1p00_l0p50_f2_r1_ring | 46.1 | 0.0036 | ff 1.2 V | | |
| cascode_n_w4p00_l0p50_cw4p00_cl0p50_f1_r1 | 73.1 | 0.0016 | ff 1.1 V | 0.302 | ss 1.3 V |
| cascode_n_w8p00_l1p00_cw8p00_cl0p50_f1_r5 | 312.9 | 0.0305 | ff 1.2 V | 0.209 | ss 1.2 V |
| cascode_n_w4p00_l1p00_cw8p00_cl0p50_f8_r1 | 558.1 | 0.0043 | ff 1.3 V | 0.257 | ss 1.1 V |
| cascode_p_w8p00_l2p00_cw8p00_cl1p00_f1_u4_r1 | 628.1 | 0.0012 | ff 1.3 V | 0.571 | ss 1.3 V |
| cascode_p_w8p00_l2p00_cw8p00_cl1p00_f1_u4_r5 | 1605.7 | 0.0075 | ff 1.2 V | 0.573 | ss 1.2 V |
| cascode_p_w8p00_l2p00_cw8p00_cl1p00_f8_u4_r1 | 4049.9 | 0.0015 | ff 1.3 V | 0.578 | ss 1.2 V |
| cascode_n_w8p00_l1p00_cw8p00_cl0p50_f1_r5_ring | 338.1 | 0.0305 | ff 1.1 V | 0.209 | ss 1.2 V |
| cascode_p_w8p00_l2p00_cw8p00_cl1p00_f1_u4_r1_ring | 627.9 | 0.0012 | ff 1.3 V | 0.571 | ss 1.2 V |

The flatness limit is 1 %, so the pfet cascodes keep about 0.4 points of margin
at ss and the nfets about 0.7. The figures hardly move with the supply, because
the drains are held from the rail and the bias comes from the rail. The simple
mirrors' figures are equal to the first attempt's to the digits shown, with some
worst cases now at another supply where two points tie.

The switch pairs and the rings have no row of their own. Their cells are held
to drc, lvs and pex in the same run, and the ring check prints RING PASS on
every ringed instance (`make rings` in the same `.ci/run`).

| Cell | Area (um2) |
|---|---|
| ring_n_r0p41_w1p00_l0p50 | 10.6 |
| ring_n_r0p60_w2p00_l1p00 | 19.1 |
| ring_n_r1p00_w0p42_l0p35 | 16.5 |
| ring_p_r0p41_w1p00_l0p50 | 9.7 |
| ring_p_r0p60_w2p00_l1p00 | 17.9 |
| ring_p_r1p00_w0p42_l0p15 | 14.7 |
| switch_w0p42_l0p35_n1_p1 | 15.4 |
| switch_w1p00_l0p50_n2_p3 | 38.1 |
| switch_w3p00_l0p35_n3_p6 | 81.4 |
| switch_w3p00_l0p35_n3_p6_ring | 90.0 |
| switch_w3p00_l0p35_n6_p12 | 153.8 |
| switch_w3p00_l0p35_n12_p24 | 298.7 |

The switch rows are from the primitives' sign-off inside `bash .ci/run` on a fresh clone of
commit c9f3299 (two cores, SIGNOFF PASS), after the switch was redrawn with equal finger
widths; the other rows are from the run named above.

## Matched pair and gate sweep

The pair testbench holds both gates of each pair 0.8 V from its own rail and both
drains at half the supply with ideal sources, and draws 10 uA for every active
unit from S. It prints `imbalance_pct`, |I1 / (ratio x I2) - 1| x 100, once per
pair. With equal gate and drain voltages only the extracted wiring and the
placement can unbalance the sides.

The gates testbench visits every input combination of every gate in the sweep.
Each output drives the first input of four copies of its own gate. Each
combination is entered from one whose output is the opposite, held for 5 ns and
read 4.5 ns into it, and `wrong_outputs` counts the combinations whose output is
more than 10 % of the supply from its logic level. Entering from the opposite
level matters. In truth-table order a NAND2 whose pull-up through B is missing
reaches A high and B low from A low and B high, keeps its high output on the
floating node, and reads right. In this order it is entered from both inputs
high and keeps the low level. `tests/test_gates_bench.py` has that case on
switch-level NAND2s, and the fault pullup_missing plants it in the layout of
every NAND of the sweep. The deck sets its own tolerances (reltol 1e-4 and
ngspice's default absolute ones), because a level against a 10 % margin needs
far less than the project's set, which made the transient about four times
slower. Run in truth-table order at ss, 100 C, 1.1 V, holds of 20 ns and of
5 ns read every output within 4.4 mV of each other.

Run: `signoff run signoff/primitives.toml --release` on the work tree that became
commit 0d59859, with SIGNOFF PASS: drc, lvs and pex clean for all 44 cells,
every spec row met at all nine corner and supply points, and the faults check
passing with ring_gap and pullup_missing both caught. The figures are from that
run's logs.

| Cell | Area (um2) | Worst imbalance (%) | Where |
|---|---|---|---|
| pair_n_w1p00_l0p50_f1_r1 | 69.3 | 0.00009 | ff 1.1 V |
| pair_n_w2p00_l1p00_f4_r1 | 235.1 | 0.0000001 | ss 1.1 V |
| pair_n_w1p00_l0p50_f2_r2 | 120.9 | 0.0055 | ff 1.3 V |
| pair_p_w1p00_l0p50_f1_r1 | 79.9 | 0.00023 | ff 1.1 V |
| pair_p_w2p00_l1p00_f4_r1 | 258.2 | 0.0000003 | ss 1.1 V |
| pair_p_w1p00_l0p50_f2_r2 | 136.3 | 0.0032 | ss 1.1 V |
| pair_n_w1p00_l0p50_f1_r1_ring | 78.5 | 0.00009 | ff 1.1 V |

The limit is 0.1 %. The 2:1 pairs read about 30 times more than the 1:1 pairs,
because side 1 carries twice the current of side 2 on wiring of the same width,
so its source and drain drops are larger. This reading was not isolated in a run
of its own.

Every gate read `wrong_outputs = 0` at all nine points. The rows have no bench
of their own and are held to drc, lvs and pex.

| Cell | Area (um2) | Cell | Area (um2) |
|---|---|---|---|
| inv_w0p42_l0p15_f1_r2 | 9.2 | inv_w1p00_l0p15_f2_r2 | 25.7 |
| nand2_w0p42_l0p15_f1_r2 | 15.9 | nand2_w1p00_l0p15_f2_r2 | 45.0 |
| nand3_w0p42_l0p15_f1_r2 | 22.6 | nand3_w1p00_l0p15_f2_r2 | 64.3 |
| nand4_w0p42_l0p15_f1_r2 | 29.2 | nand4_w1p00_l0p15_f2_r2 | 83.6 |
| mux2_w0p42_l0p15_f1_r2 | 27.2 | mux2_w1p00_l0p15_f2_r2 | 71.1 |
| gates_w0p42_l0p15_f1_r2 (row) | 104.0 | gates_w1p00_l0p15_f2_r2 (row) | 289.8 |
| gates_w0p42_l0p15_f1_r2_mixed (row) | 167.6 | gates_w1p00_l0p15_f2_r2_mixed (row) | 457.8 |

The least size is 5.575 um high and the stronger one 8.04 um.

The two mixed rows joined the sweep at commit cddca48, and `.ci/run` on a fresh
clone of that commit ended in SIGNOFF PASS with drc, lvs and pex clean for all
46 cells and every other figure as above.

The delay testbench (`benches/delay.sp.j2`) times one input of each gate, with
the output driving four copies of its own gate as in the gates bench. The input
is the one next to VSS in a NAND, which is the slowest, A of the inverter and I0
of the multiplexer, with the other inputs holding the output sensitive to it. It
rises at 2 ns and falls at 7 ns with 0.1 ns edges. The bench prints
`delay_rise_ps` and `delay_fall_ps`, named by the output's edge, from the input's
half-supply crossing to the output's. No row of the specification reads these
delays, so `signoff run` leaves the bench out, and the figures below come from
`signoff sim signoff/primitives.toml delay --at vdd=1.1,1.2,1.3` on the work tree
of commit cddca48 with this bench added (extracted, rise / fall in ps).

| Gate | tt, 1.2 V, 27 C | ss, 1.1 V, 100 C | ff, 1.3 V, -40 C |
|---|---|---|---|
| inv_w0p42_l0p15_f1_r2 | 225 / 123 | 300 / 203 | 169 / 87 |
| nand2_w0p42_l0p15_f1_r2 | 252 / 238 | 335 / 461 | 187 / 147 |
| nand3_w0p42_l0p15_f1_r2 | 275 / 385 | 367 / 798 | 204 / 224 |
| nand4_w0p42_l0p15_f1_r2 | 297 / 563 | 395 / 1205 | 220 / 316 |
| mux2_w0p42_l0p15_f1_r2 | 173 / 184 | 269 / 322 | 113 / 119 |
| inv_w1p00_l0p15_f2_r2 | 208 / 105 | 270 / 155 | 160 / 77 |
| nand2_w1p00_l0p15_f2_r2 | 237 / 200 | 309 / 343 | 179 / 129 |
| nand3_w1p00_l0p15_f2_r2 | 263 / 324 | 344 / 594 | 198 / 197 |
| nand4_w1p00_l0p15_f2_r2 | 287 / 476 | 377 / 903 | 215 / 280 |
| mux2_w1p00_l0p15_f2_r2 | 150 / 158 | 229 / 248 | 98 / 108 |

The pfets run at L = 0.35 um, the least of pfet_01v8_lvt, against 0.15 um for
the nfets, so at ratio 2 the rising edges of the inverter are the slower ones.
The multiplexer's figure is the pass gate alone, driven by an ideal edge into four
pass-gate loads. A designer sizing the reset delay from these must add the
driving gate's own edge.

## Driver inverters

Three inverter sizes are in the sweep for the switch drivers of the PFD and pump
(`DRIVER_SIZES` in `bakeplate/sweep.py`), all at a pfet width of 7 times the nfet's. The
block's sizing derives each gate of a driver from the switch load and takes it only from
these and the two gate sizes above. They are signed off as the other gates are: drc, lvs
and pex, the gates bench, the pullup_missing fault's run and the delay bench.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| inv_w0p42_l0p15_f1_r7 | 12.6 | 3.1 |
| inv_w0p68_l0p15_f1_r7 | 16.0 | 4.1 |
| inv_w0p53_l0p15_f3_r7 | 41.9 | 9.1 |

Run: `bash .ci/run` on a fresh clone of commit c9f3299, two cores, whose
`signoff run signoff/primitives.toml` ended in SIGNOFF PASS. The areas and wiring are that
run's figures.

The delay bench on the extracted cells, fan-out of four of their own size
(`signoff sim signoff/primitives.toml delay --at vdd=1.1,1.2,1.3` on commit c9f3299's build,
rise / fall in ps), with the least inverter for comparison from the same run:

| Gate | tt, 1.2 V, 27 C | ss, 1.1 V, 100 C | ff, 1.3 V, -40 C |
|---|---|---|---|
| inv_w0p42_l0p15_f1_r2 | 225 / 123 | 300 / 203 | 169 / 87 |
| inv_w0p42_l0p15_f1_r7 | 180 / 241 | 230 / 436 | 138 / 158 |
| inv_w0p68_l0p15_f1_r7 | 178 / 208 | 224 / 344 | 141 / 141 |
| inv_w0p53_l0p15_f3_r7 | 167 / 230 | 216 / 395 | 128 / 154 |

At a fan-out of four of their own size the ratio-7 inverters fall more slowly than they
rise; the ratio was chosen for the drivers' own load, the switch gates.

## Matched pair mismatch

The pair bench was run with mismatch by `signoff sim signoff/primitives.toml pair
--samples 300` at commit 0d59859 (tt, 1.2 V, 27 C, extracted), and
`python3 -m bakeplate.mismatch build/signoff/primitives.sim.pair/spec/pair` made
the tables below from its logs. The 1-sigma figure is the RMS of the 300 printed
imbalances, which stands for the spread because the systematic imbalance is under
0.001 % in every 1:1 pair.

The hand figure is Pelgrom's law for the threshold alone, sigma = gm/Id x A x
sqrt(1/A1 + 1/A2), where A1 and A2 are the gate areas of the two sides and A is
the kit's threshold mismatch coefficient, the parameter
`sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` (5.456 mV um) or
`sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt` (10.89 mV um) in the global parameters
of the kit's combined ngspice models, which give each device a threshold shift
of A / sqrt(W L) times a unit Gaussian. These are the models that signoff
simulates with. gm/Id comes from a second operating point of the schematic with
side 1's gate 0.1 mV further on, at the bench's bias, and
`tests/test_mismatch.py` checks it against the device's own gm and Id within 2 %.

| Pair | Gate area a side (um2) | gm/Id (1/V) | Sigma, 300 samples (%) | Pelgrom (%) | Ratio |
|---|---|---|---|---|---|
| pair_n_w1p00_l0p50_f1_r1 | 1 | 9.28 | 7.45 | 7.16 | 1.04 |
| pair_n_w2p00_l1p00_f4_r1 | 16 | 9.43 | 1.71 | 1.82 | 0.94 |
| pair_p_w1p00_l0p50_f1_r1 | 1 | 4.19 | 4.42 | 6.45 | 0.69 |
| pair_p_w2p00_l1p00_f4_r1 | 16 | 4.70 | 1.27 | 1.81 | 0.70 |

All four agree within the factor of 1.5, the pfet pairs only just. The pfet
pairs read about 0.7 of the hand figure, and the same command shows the reason
on lone devices. It runs 200 diode-connected units at 10 uA with mismatch on and
takes the spread of their gate-source voltage:

| Unit | Sigma of Vgs (mV) | A / sqrt(W L) (mV) | Ratio |
|---|---|---|---|
| nfet_01v8_lvt W=1 L=0.5 | 7.04 | 7.72 | 0.91 |
| nfet_01v8_lvt W=2 L=1 | 3.58 | 3.86 | 0.93 |
| pfet_01v8_lvt W=1 L=0.5 | 10.10 | 15.40 | 0.66 |
| pfet_01v8_lvt W=2 L=1 | 5.78 | 7.70 | 0.75 |

A lone pfet_01v8_lvt spreads by about 0.7 of its coefficient, so the shortfall
lies in the kit's pfet model and not in the pair. Where this comes from inside
the model was not looked into. For sizing the pump's pfet devices we take the
coefficient as written, which errs on the safe side. With 200 units the spread
itself is known to about 5 %.

## Run times

Measured on 2026-12-21 on this machine from a fresh clone of commit 6a371bc,
with `taskset` limiting the 2-core figures to two cores.

| Command | 8 cores | 2 cores |
|---|---|---|
| `make` (build and `signoff run signoff/primitives.toml`) | 9.2 s | 13.5 s |
| `signoff run signoff/primitives.toml` alone | 5.3 s | 11.5 s |
| `python3 -m pytest -q tests` | 4.0 s | 4.6 s |
| `bash .ci/run`, whole | 16.1 s | 23.8 s |

With the cascode mirrors, switch pairs and rings, measured on 2026-12-21 from
fresh clones with an empty HOME. The 8-core figure is of commit e97fc00 and the
2-core figure (`taskset -c 0,1`) of commit d156ce6, which differ only in the
bench's input clamp.

| Command | 8 cores | 2 cores |
|---|---|---|
| `bash .ci/run`, whole (`make test`: views, ring check, pytest, signoff run) | 94.6 s | 145.3 s |
| `python3 -m pytest -q tests` inside it | 17.3 s | 16.7 s |
| spec check (the mirror bench, nine runs) inside signoff run | 46 s | 98 s |
| faults check (ring_gap) inside signoff run | 12 s | 12 s |

With the matched pairs, the gates and the gate rows (46 cells, three benches in
the sign-off and two planted faults), `make test` was timed on fresh clones of
commit 2e95c53 with an empty HOME, so the times include installing the Python
packages and generating every unit device. The 2-core figure is under
`taskset -c 0,1`.

| Command | 8 cores | 2 cores |
|---|---|---|
| `make test`, whole (views, ring check, pytest, signoff run) | 246 s | 550 s |
| `python3 -m pytest -q tests` inside it | 32 s | 33 s |
| drc, lvs and pex inside signoff run (side by side, the longest) | 12 s | 46 s |
| spec check (mirror, pair and gates benches, nine points each) | 88 s | 221 s |
| faults check (ring_gap and pullup_missing) | 112 s | 283 s |

The gates bench and the fault pullup_missing, which reruns it on the faulty
layout and on the clean one, take most of the added time. `.ci/run` adds only its
tool checks to `make test`.

From commit 570be9a the primitives' benches run with KLU in place of Sparse 1.3
(`[spice]` of `signoff/primitives.toml`). The gates bench at tt, 1.2 V, run by hand
with ngspice on the folder of a `signoff run`, took 37.4 s with Sparse 1.3 and 19.0 s
with KLU, and printed the same figures in every digit. `signoff run
signoff/primitives.toml --only spec` then passed all five rows on four cores. Inside
`make test`, this run now goes beside the block's run and the unit tests, at a lower
priority (the block's design notes, Run times, give the whole of CI).
