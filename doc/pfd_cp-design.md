# PFD and charge pump: design notes

The block takes REF and DIV, drives UP and DN through a sign multiplexer and a pair of
switch drivers, and steers a 50 uA source and a 50 uA sink into CPOUT. Both currents are
mirrored from the 10 uA that IREF carries. This note covers the schematic: the sizing, the
sheets, the operating-point check, the drive path and its reset-overlap study, and the
figures of every row that has a bench. The layout and the supply bench come later.

## Sheets

The block is drawn in xschem, one sheet each for the detector, the sign multiplexer, the
bias, the pump and the top (`xschem/`). `make schematic` sizes the block, writes the
primitives that the sheets use, and netlists the top with xschem in batch
(`xschem/netlist.sh`) into `build/spice/pfd_cp.spice`, which the benches and, later, LVS
read.

| Sheet | Ports | Contents |
|---|---|---|
| pfd | REF DIV UP DN VDD VSS | four NAND RS flip-flops (nine NAND gates), input inverters so that rising edges set, a reset delay of `delay_stages` inverters (10, from the reset-overlap study), output inverters |
| signmux | UPI DNI SIGN UPS DNS VDD VSS | two transmission-gate 2:1 multiplexers with the same gates in both states |
| driver | IN T C VDD VSS | the switch driver of one signal: three common inverters, an inverter that turns the true side over, the same stage and output stage on each side, and a cross-coupled pair between the two stages |
| bias | IREF PBIAS CASCN CASCP VDD VSS | IREF into a cascoded nfet diode, the 10 uA branch into the cascoded pfet diode, the wide-swing cascode bias, and the nfet that decouples CASCN |
| pump | UP UPB DN DNB CPOUT IREF PBIAS CASCN CASCP VDD VSS | the cascoded UP source and DN sink (five units each), four complementary switches, the dummy node's capacitor and its driver |
| follower | IN OUT IREF PBIAS CASCN CASCP VDD VSS | the dummy-node driver: nfet and pfet input pairs with their tails and tail bias, a folded cascode with an nfet mirror, and a class-A output stage with a Miller capacitor |
| pfd_cp | REF DIV SIGN IREF CPOUT VDD VSS | the detector, the multiplexer, one driver for UP and one for DN, the bias and the pump |

Every sheet is drawn as a circuit, with wires inside each flip-flop, chain, multiplexer and
branch and between the sub-blocks. Labels are used only on ports and on VDD and VSS, which
includes the bias nets where they enter the pump, bias and follower sheets as ports. In the
pump and bias sheets each branch runs from rail to rail with mirror, cascode and switch
stacked as in the circuit, and the gates of each mirror row share one wire.
`bash xschem/plot.sh SHEET SIZES OUT.svg` draws a sheet for review.

The gates and switches are the library's own primitives. Their symbols (`xschem/gates/`)
netlist as instances of the primitive subcircuits, named from the sizes file, and the
netlist script appends those subcircuits from `build/spice`. The analog devices are kit
symbols of nfet_01v8_lvt and pfet_01v8_lvt whose W, L and finger counts are Tcl
expressions read from `build/pfd_cp/sizes.tcl`, so the sheets hold no size. A source of
five units is drawn as five instances, because one instance of the full width falls
outside the kit's model bins.

The cascode bias needs no start-up circuit. The pfet cascode gate comes from a pfet diode
fed by an uncascoded nfet copy of IREF, and the nfet cascode gate from an nfet diode fed
by a pfet copy of that diode. Neither depends on a cascode being on, so the bias cannot
rest in a state with no current.

## Sizing

`designs/pfd_cp/sizing.py` derives every size from the targets and from curves that
ngspice sweeps from the kit's models at the three locked corners (a device of W/L = 10 at
|Vds| = 0.3 V, with Id, gm, gds and Vdsat saved against Vgs). The generated table is in
the sizing record (doc/pfd_cp-sizing.md).

The budget is set at 1.1 V with CPOUT at the edge of its range. The UP side has
1.1 - 0.85 = 0.25 V for the mirror, its cascode and the switch, and the DN side 0.35 V.
After the drawn switch's 47.8 mV and 10 mV of margin for each device, 0.182 V and 0.282 V
are left for the two devices' Vdsat (0.218 V and 0.318 V with the old switch's 12 mV).

1. The pfet cascode takes half of the UP budget and the nfet cascode a third of the DN
   budget, less 10 mV for the body effect that the curves leave out. The density is the
   highest whose Vdsat stays under that at every corner, and the length the shortest
   whose gm/gds is 30 or more at every corner. The UP mirror sits only 12 to 25 mV over
   its Vdsat at ff, -40 C, 1.1 V, where each millivolt that its drain moves costs about
   0.2 % of its current, so the cascode must hold that drain against both CPOUT and VDD.
   A gain of 12 (0.5 um) let the drain move 17 mV over CPOUT and 9 mV over the supply,
   which left the mismatch and line rows at 4.42 and 2.99 % (attempt 13 below). The pfet
   cascode is 1.0 um long. The nfet cascode reaches 43 at 0.35 um.
2. The mirror density follows from the other half of the budget in the same way. Its gate
   area comes from the Monte Carlo row. A 3-sigma of 6 % less a fifth for systematic
   mismatch gives 1.6 % of sigma for Iup - Idn, shared in quadrature by the three copies
   that set it (IREF to DN, IREF to the 10 uA branch, and the pfet diode to UP), so
   0.92 % a copy. With the kit's threshold coefficient and the worst gm/Id at that
   density, the unit area is (gm/Id x A_vt x sqrt(1 + 1/5) / 0.0092)^2. W/L and area
   then give W and L. The nfet unit is held at L of 0.5 um or more, because its copy
   into the pfet diode carries the mirror_length fault.
3. The bias diodes are found from a replica: a mirror unit under its cascode, whose gate
   is swept at tt, gives the cascode gate that leaves the mirror at its own worst Vdsat
   plus its margin plus a shift (7.5 mV for the pfet, 22 mV for the nfet). The shift
   covers the bias's drift over the corners, and was set by the operating-point check
   (attempts 3 to 6 and 13 below). The diode at IREF with that Vgs sets W/L. The diode's
   width moves in steps because its density is read off the tt curve on a 5 mV grid.
4. The switch is picked from the charge budget and the headroom (section Switch width and
   gate resistance): three nfet and six pfet fingers of 3 um, whose pfet drops 47.8 mV at
   50 uA with CPOUT at 0.85 V at the worst corner. Steps 1 to 3 are sized for that drop.
5. The switch node's capacitance is taken by .ac from the drawn cascodes and both
   switches: 171.5 fF for UP and 49.6 fF for DN. The dummy node holds 30 times the larger,
   5.15 pF, as one MIM capacitor of 30 by 86 um, so the small-error gain is
   C_D / (C_D + C_S) = 0.968. The five cascodes are five instances in that deck, since one
   of five times the width falls outside the kit's model bins.
6. The charge budget of a zero-error cycle at g = 0.97 is (0.97 - 0.70) x 45 uA x 30 ps =
   0.36 fC.
7. The dummy-node driver is sized in the next section.

| Unit | W (um) | L (um) | Fingers | Density (nA a square) |
|---|---|---|---|---|
| pfet mirror | 264.0 | 2.35 | 27 | 89 |
| pfet cascode | 141.5 | 1.0 | 15 | 71 |
| pfet bias diode | 22.25 | 1.0 | 3 | 450 |
| nfet mirror | 33.5 | 5.9 | 4 | 1778 |
| nfet cascode | 11.5 | 0.35 | 2 | 316 |
| nfet bias diode | 0.76 | 0.35 | 1 | 4615 |
| CASCN decoupling nfet | 218.0 | 2.0 | 22 | |
| switch, each of four | nfet 3 x 3.0, pfet 6 x 3.0 | 0.35 | | |

The gate area of the UP side is 6 x 264 x 2.35 = 3720 um2 and of the DN side
7 x 33.5 x 5.9 = 1380 um2. Both are above the estimate in "PFD and charge pump on SKY130",
section Charge pump (1200 to 2400 and 900 um2), because the sizing takes the kit's full
pfet coefficient, of which a lone pfet realises only about 0.7 (primitive library notes,
section Matched pair mismatch), and holds a fifth of the row back for systematic mismatch.

## Dummy node

Both currents flow into the dummy node while neither is steered to CPOUT, so in lock it
carries only their difference. A switch node that swings between the dummy node and CPOUT
gives CPOUT (C_Su + C_Sd) x (V_dummy - V_CPOUT) a cycle, 2.7 fC for every 10 mV here, so the
dummy node must follow CPOUT over the whole output range (DR20). It is held by the 5.05 pF
capacitor against a 30 ps error and by a unity-gain follower from CPOUT over microseconds
(`xschem/follower.sch`).

The follower has an nfet and a pfet input pair, each with a 2 uA tail. The nfet pair's
drains fold into two pfet sources of 3 uA with pfet cascodes, the pfet pair's drains into an
nfet mirror under nfet cascodes, and the mirror turns the summed difference into the gate
drive of a pfet output device. A fixed nfet sink of 65.5 uA at its weakest corner (1.3 times
Icp) sits under it, so the follower can sink the UP current with DN held and source the DN
current with UP held. A Miller capacitor of 2 pF from the stage's output node to the dummy
node splits the poles against the dummy node's 5 pF. Every current comes from the pump's own
gates: the fold sources, cascodes and mirror are copies of the pump's units at 0.3 of their
current (same densities, so the cascode gates CASCP and CASCN bias them as they bias the
pump), and the tails come from two bias diodes of 1 uA fed by 0.1 copies of the pump's
mirrors.

The tails set where each pair gives out. The sizing draws them at the highest density
whose Vdsat stays under 80 mV at every corner (398 nA a square for the nfet, 56 for the
pfet) and the input pairs in weak inversion (50 and 25 nA a square), so at ff, -40 C, 1.1 V,
where the lvt thresholds sum highest of the locked corners, the nfet tail is saturated from
0.48 V up and the pfet tail up to 0.58 V, an overlap of 100 mV. At every locked corner and
supply one tail or both are saturated from 0.30 to 0.90 V, the relied-on range of 0.35 to
0.85 V with its 50 mV guard (operating-point check). At the ss, -40 C, 1.1 V crossing the
stage has a dead band from 0.43 to 0.52 V. There the tails are starved but not off, and the
dummy node stays within 3.4 mV of CPOUT in every held state, which is the stated safe state:
within the tracking limit, so the idle source and sink keep their saturation.

The sizing states what the design relies on (sizing record and the driver's record,
`make follower`, `designs/pfd_cp/follower.py`):

| Figure | Value | How |
|---|---|---|
| relied-on range | 0.35 to 0.85 V, band edges 50 mV outside | sizing; held by the operating-point check at every locked point |
| tracking error allowed | 18.6 mV | a quarter of the in-lock row's 20 fC a cycle over C_Su + C_Sd |
| tracking error at 0.6 V, idle | -0.2 to +0.3 mV | op at every corner and supply (driver's record) |
| output resistance at 0.6 V, tt, 1.2 V | 2.71 ohm by hand, 2.93 ohm by .ac | hand figure from the op's gm and gds; .ac probe at 100 Hz |
| output resistance times idle current | 3 uV for 1 uA | negligible against the offset |
| random offset at 0.6 V | 1.73 mV sigma, 1.40 fC at 3 sigma | the kit's threshold mismatch on the pairs, fold sources and mirror |

The hand output resistance is R2 / (1 + Gm1 R_Y gm_MO R2), with Gm1 the two pairs'
transconductance, R_Y the stage output node's cascoded resistance up and down and R2 the
output devices' parallel resistance. It is compared with the .ac figure in
`tests/test_follower.py` within a quarter.

A divider held the dummy node in attempts 2 to 10 below, after a first follower (attempt 1)
could not source the DN current with UP held. It sat at VDD/2, 50 mV from the benches' 0.6 V at 1.1 and 1.3 V, and
cost about 12 fC a cycle there and 59 fC with CPOUT at 0.85 V, which failed the in-lock row
from the 0.35 and 0.85 V starts at every point. The follower's own offset costs at most
0.08 fC (0.3 mV) at 0.6 V, and its random offset 1.40 fC at 3 sigma.

## Operating-point check

`bakeplate/opcheck.py` (`make opcheck`, run by `make test`) drives the pump and bias
sheets with UP held, DN held and both idle (each switched to the dummy node), sweeps CPOUT
from 0.35 V to 0.85 V in 50 mV steps at every locked corner and supply, and holds each
source and cascode to |Vds| - Vdsat of at least 10 mV and each branch to its tolerance
(10 % for the pump's branches, as the icp row, and 25 % for the cascode bias branches and
the driver's fold sources, which only set a gate or a fold). The sizing states these in
`build/pfd_cp/assumptions.json`. It also fails when any node of the block lies more than
0.1 V beyond a rail. `make records` copies the table into the operating-point record
(doc/pfd_cp-operating-point.md).

Two more judgements cover the dummy-node driver. The band-edge sweep (DR11, DR17) runs the
driver's input from 0.25 to 0.95 V in 5 mV steps in every state and finds where each
tail's |Vds| - Vdsat crosses 10 mV. Each tail's edges are printed. The stage works
wherever at least one tail is saturated, so the edges of that union gate: the check fails
when a step inside the relied-on range widened by its guard (0.30 to 0.90 V) has no
saturated tail, or when the union's edge reaches into that window from the step next to
it. The tracker reads the dummy node less CPOUT at every step and fails when its largest
magnitude inside the relied-on range passes the tracking limit of 18.6 mV. At the ss,
-40 C, 1.1 V crossing both tables are printed and never gate.

The last run passed. The least slack was 1.4 mV, on the UP sources at ff, -40 C, 1.1 V
with DN held, the UP current in the dummy node and CPOUT at 0.85 V. The driver's own
devices kept at least 7.5 mV, on its sink at ff, -40 C, 1.1 V with UP held and CPOUT at
0.35 V. The tracking error over 0.35 to 0.85 V stayed within -1.2 and +1.5 mV at every locked
point and state, and at the crossing within -3.4 mV (UP held, CPOUT at 0.35 V).

The check's runs use the [spice] options of `signoff/pfd_cp.toml`, gmin of 1e-15
included. With the xhigh_po resistors first drawn in the old divider, gmin stepping once
settled on states with the dummy node beyond a rail (-2.0 V at tt, 1.3 V and +3.3 V at
ss, 100 C, 1.3 V) while reporting no trouble, which the rail test now fails. On the
present block the nodes nearest a rail are the driver's nfet tail node, 0.1 mV over VSS
with UP held and the input at 0.25 V at ff, -40 C, 1.1 V, and its pfet tail node at VDD
with the input at 0.95 V, both outside the relied-on range where the tails give out.

## Switch drivers

Each switch pair takes a true and a complement gate signal. UP drives the nfets of the
switch to CPOUT and the pfets of the switch to the dummy node, and UPB the other four gates,
so both outputs of a driver carry the same load. The sizing measures that load as the
charge that a 0 to VDD ramp moves into it, with the complement falling and both ends of
each switch at 0.6 V: 26 fF at tt with the switch of three nfet and six pfet fingers.

The driver (`xschem/driver.sch`) passes its input through three common inverters. One
inverter (XSPLIT) then turns the true side over, and from there both sides are the same
gates at the same sizes: a stage inverter and an output stage each. A cross-coupled pair of
stage-sized inverters between the two stage outputs holds them complementary and takes out
the split's delay. Every gate after the first is drawn at a pfet width of 7 times the
nfet's, because the gates' pfets are 0.35 um long against the nfets' 0.15 um, and at a ratio
of 2 each output rose twice as slowly as it fell. The sizing derives the gates from the load
(`driver` in `designs/pfd_cp/sizing.py`): the output stage drives 1.08 times its input,
the stage is 1/2.35 of the output stage, the third common inverter drives the split and one
stage at a fanout of 3.2, and no gate drives more than 4 times its input. Each gate must be a
size of the primitive sweep, so the three ratio-7 inverters joined it. For the 26 fF load the
gates are inv_w0p42 f1 r2, inv_w0p42 f1 r7 twice, inv_w0p68 f1 r7 (stage, split and keepers)
and inv_w0p53 f3 r7 (output).

The topology was chosen in an exploration outside the project (the block's multiplexer,
both drivers and the pump with 3 um switch fingers, a 3 ns and a 1 ns pulse, all nine points
and the ss, -40 C, 1.1 V crossing). Skew is the true output's half-supply crossing less the
complement's; the figures are the worst over the nine points, for switches of six and twelve
fingers.

| Attempt | Driver | Skew rise / fall (ps) | Crossing (ps) | T rise / fall, C rise / fall at tt 1.2 V (ps) | Least pulse ss 100 C 1.1 V / tt 1.2 V (ps) |
|---|---|---|---|---|---|
| 1 | the previous driver: pass gate against inverter, ratio 2, keepers after stages 2 and 3 | -39.2 / +75.9 | -36.5 / +62.1 | 86 / 47, 88 / 47 | 863 / 544 |
| 2 | two common inverters, inverter split, two matched stages, ratio 4, no keepers | -144.2 / -49.9 | -119.1 / -46.0 | 140 / 121, 136 / 121 | 740 / 432 |
| 3 | as 2, the true side through a matched inverter of the inverted signal | +64.4 / +147.4 | +54.8 / +122.9 | 136 / 121, 139 / 120 | 740 / 432 |
| 4 | as 2, half-strength keepers after both stages | -47.8 / +25.5 | -29.0 / +6.9 | 180 / 157, 158 / 143 | 740 / 466 |
| 5 | as 2 at ratio 3.25, full-strength keepers after both stages | -30.5 / +29.2 | +4.5 / -6.0 | 204 / 188, 201 / 185 | 740 / 466 |
| 6 | ratio 6.5, keepers at the outputs only | -95.8 / +75.2 | -60.0 / +33.6 | 208 / 224, 164 / 150 | 932 / 634 |
| 7 | ratio 6.5, keeper after the stage, 40 % keepers at the outputs | -33.2 / +36.3 | -14.9 / +16.0 | 122 / 154, 123 / 154 | 1006 / 634 |
| 8 | ratio 7, two common inverters, keeper after the stage only | +9.7 / +8.2 | +5.8 / -5.0 | 110 / 108, 111 / 107 | 1006 / 685 |
| 9 | as 8 with a ratio-2 first inverter and three common inverters (drawn) | -11.7 / +7.2 | -0.3 / -0.4 | 112 / 112, 111 / 113 | 634 / 400 |

The skew on each edge still moves by 7 to 10 ps between 1.1 and 1.3 V, the rising output
being earlier at the higher supply, and no ratio of output stage to stage cancelled that
slope. The two edges' skews have opposite signs, so their sum, which is what moves charge
where S has one sign on both edges, is at most 7.6 ps, against 35 to 38 ps before. At
ss, 100 C, 1.1 V the falls are 24 to 36 % slower than the rises. The gates switch 44 to
140 mV above half supply at every ratio from 2 to 4, which is why the skew depends on where
T and C cross.

## Switch width and gate resistance

The kit's models carry no gate resistance, so the switch primitive draws the nfet and the
pfet of a pair with the same finger width, at most 3 um, and contacts every gate at both
ends (`bakeplate/switch.py`; the pfet's strength comes from its finger count). The lag that
the gate poly leaves is computed by hand there: 48.2 ohm a square over W / L squares, against
the oxide and overlap capacitance of the finger (toxe, dlc, dwc and cgdo of the tt model
card), as the mean Elmore delay along the finger, R C / 3 from one end and R C / 12 from
both. A 13.5 um pfet finger of L = 0.35 um has 1859 ohm against 41.8 fF, 25.9 ps from one
end and 6.5 ps from both; a 3 um finger 413 ohm against 9.3 fF (pfet) and 9.4 fF (nfet), so
the pfet of a drawn pair trails its nfet by -0.004 ps. The sizing charges that lag to the
skew share. The kit's model moves only 2.5 to 4 times less charge into the gate than the
oxide figure (10.2 fF a finger at tt, 1.2 V), so the hand lag is an upper bound.

The sizing picks the switch width from the charge budget as well as from the headroom
(sizing record, section Switch width). Each candidate, three, six and twelve nfet fingers of
3 um with twice the pfet fingers, gets its own pump sized for the switch's drop at 0.85 V,
and the switched branches are run with an ideal bias at every point
(`designs/pfd_cp/branch.py`): Iup and Idn over the CPOUT range, and under ideal
complementary ramps the branches' own Q0, S on each edge and on both, and E. The narrowest
candidate whose branches keep the mismatch within 3.5 % at every point is drawn.

| Switch (nfet / pfet fingers of 3 um) | Drop at 0.85 V (mV) | Branch mismatch, worst (%) | S both edges (fC/ps) | Branches' own Q0 (fC) |
|---|---|---|---|---|
| 3 / 6 (drawn) | 47.8 | 3.19 (ss 100 C 1.1 V) | -0.013 to +0.020 | -0.21 to +0.30 |
| 6 / 12 | 23.9 | 2.62 (ss 100 C 1.1 V) | +0.045 to +0.110 | -0.13 to +0.31 |
| 12 / 24 (the old width) | 11.9 | 2.46 (ss 100 C 1.1 V) | +0.123 to +0.283 | -0.12 to +0.30 |

The narrow switch takes a tenth of the skew sensitivity for 0.7 points of mismatch. Its drop
of 47.8 mV leaves the UP side 0.182 V for mirror and cascode at 1.1 V (0.218 V before), so the
pump was resized with it: the pfet cascode is 141.5 / 1.0 um and the pfet mirror 264 / 2.35 um
a unit. The operating-point check passes with 2.2 mV of least slack (UP sources at ss, 100 C,
1.1 V, CPOUT at 0.85 V). In the block the mismatch row reads 2.59 % at worst, inside the
3.5 % aim. The branches' Iup and Idn at 1.1 V are in the sizing record. The switch trade adds
about a minute and a half of CPU to the sizing: one deck a candidate and corner, which runs
the three supplies with alter.

## Charge budget shares

Each term of the zero-error charge has its share of the 0.365 fC budget in the sizing
(`SHARES`): mismatch over the overlap 0.30, the dummy node 0.10, skew 0.25, edge shape 0.10,
the cascode kick 0.10, injection 0.10 and idle current 0.05. Three limits follow, stated in
the sizing record at every point.

| Limit | Rule | Value |
|---|---|---|
| skew on each edge | skew share over abs(S rise) + abs(S fall), less the gate-poly lag | 4.4 ps (ss 100 C 1.3 V) to 19.5 ps |
| rise-to-fall difference at the switch gates | edge share over abs(E) | 87 % (ss 100 C 1.2 V) and more |
| CASCN decoupling | Q = k / (C0 + C) held to the cascode share, k = 0.12 pF fC, C0 = 0.17 pF | 3.12 pF, an nfet of 218 by 2 um |

S is measured on the drawn switch on each edge apart and on both, at every point. E, the
charge for each percent by which every rising gate edge is slower than the falling ones
about the same crossings, comes out at 0.0004 fC or less, so linear ramps of unequal rise
and fall move almost nothing. The split below finds an edge-shape term of -0.3 to +0.9 fC all
the same, so the term lives in the shape of the real edges (their tails and the gates'
crossing some 50 to 140 mV above half supply), which a rise-to-fall tolerance does not
capture. The kick constant k was fitted at ss, 100 C, 1.1 V, the worst point, on the pump
alone under the ideal ramps of the split of attempt A with an ideal capacitor on CASCN: the
cascode term read 0.72 fC bare, 0.103 fC with 1 pF, 0.015 fC with 3 pF and -0.02 fC with
10 pF; a capacitor on CASCP moved it by under 0.03 fC, so only CASCN is decoupled. The
capacitance a um2 of the nfet is taken by .ac at the CASCN voltage, the least over the
corners.

## Reset delay and the overlap study

The reset delay must hold UP and DN on long enough that the switch gates swing fully,
through the multiplexer and the drivers, not only at the detector's outputs. `make overlap`
(`designs/pfd_cp/overlap.py`) runs the study at every locked corner and supply and at the
ss, -40 C, 1.1 V crossing, and writes its table to the overlap record
(doc/pfd_cp-overlap.md, copied by `make records`). It measures four things.

1. The least detector pulse that swings both gates of each pair to within 10 % of the rails.
   The block's own multiplexer, drivers and pump take pulses of growing width, made by a
   logic inverter from ideal steps, with CPOUT held at 0.6 V.
2. The true-to-complement skew of each pair, against the limit that the skew term's share
   of the charge budget gives. The share is SKEW_SHARE = 0.25 of the 0.365 fC budget in the
   sizing. S, the charge that a picosecond of skew moves into CPOUT, is measured on the pump
   at each point with ideal ramps, once with no skew and once with 20 ps.
3. deadzone_gain and net_ratio against reset delay at ss, 100 C, 1.1 V and ff, -40 C, 1.3 V,
   with an ideal delay in place of the chain. The delay is an event-driven one between two
   bridges. A lossless line was tried first, and with its breakpoint control eased the
   simulator stepped over the delayed pulse in the deck's quiet stretches.
4. The detector's pulse at zero offset for chains of 0 to 12 inverters.

The chain is the least even length whose pulse covers twice the slower pair's least width
at every point. The chain and the drivers are built of the same gates and slow down
together, so each point is held to its own drive path. The margin stands for the drift
between the chain's minimum inverters and the drivers' wide stages over the corners and for
the wiring that extraction will add to the drivers. It was 1.5, which allowed six stages on
the matched drivers, but with CASCN decoupled six stages moved the zero-error charge about
0.6 fC negative at every point against ten and missed net_ratio at seven points or more
(attempts 17 to 19), so the margin is 2 and the chain stays at ten. The study fails when the
sizing's DELAY_STAGES differs from its choice.

The run behind the overlap record (`python3 -m designs.pfd_cp.overlap build --jobs 3` on
commit b68b978's build, 7.2 min beside the signoff run, OVERLAP PASS) found:

| Point | Least width UP / DN (ps) | Worst skew, UP / DN (ps) | S, both edges (fC/ps) | Chain of 10 (ps) |
|---|---|---|---|---|
| tt 27 C 1.1 / 1.2 / 1.3 V | 444 / 377 / 321 | -4.9/-7.5, -0.5/-8.5, -5.9/-9.8 | -0.005 / -0.013 / +0.017 | 1044 / 871 / 750 |
| ss 100 C 1.1 / 1.2 / 1.3 V | 681, 629 / 532 / 453 | -5.6/-19.5, -8.7/-18.7, -13.9/-19.1 | -0.005 / -0.009 / +0.019 | 1441 / 1190 / 1019 |
| ff -40 C 1.1 / 1.2 / 1.3 V | 345, 317 / 271 / 251 | +5.6/+4.3, +1.7/+4.8, +2.8/+5.6 | -0.001 / -0.013 / +0.015 | 777 / 652 / 563 |
| ss -40 C 1.1 V (crossing) | 560 | -4.1/+22.7 | -0.079 | 1286 |

The matched drivers need 444 to 681 ps where the old ones needed 641 to 831 ps, and the
skew is -19.5 to +5.6 ps where it was 29 to 71 ps. S is the whole pump's charge a ps on
both edges under ideal ramps, a second measure beside the sizing's S on the switched
branches (-0.013 to +0.021 fC/ps); the two agree within 0.005 fC/ps at every locked point,
and in sign except at ff, -40 C, 1.1 V, where both lie within 0.001 fC/ps of zero. The study's own skew limit, the skew share over this S, reads the skew as over
at five points; the sizing's limit on each edge gives the same five (budget record).

With an ideal delay, deadzone_gain reads 0 at both corners with the reset gate alone,
so the one-gate fault is caught. At ss, 100 C, 1.1 V it reads 4.7 to 9.0 at 600 ps, over the
row's upper bound, 1.16 to 1.28 at 900 ps and 1.03 to 1.13 from 1200 ps; the run with 300 ps
stopped with "Timestep too small", where the pulses only part-swing the drivers, and counts
as a miss. At ff, -40 C, 1.3 V it reads 1.03 to 1.28 from 300 ps. The least delay within both
bounds at both corners is 900 ps, against the 1441 ps that the chain of 10 gives at ss,
100 C, 1.1 V.


## Dead-zone and lock benches

`benches/deadzone.sp` holds CPOUT at 0.6 V and drives the thesis stimulus (250 kHz, 1 ns
edges, 15 ns pulses). It first holds UP with two REF pulses, the first of which clears a
held DN. SIGN starts high, so the held UP turns the DN switch on and the deck reads Idn at
0.6 V; SIGN falls at 250 ns and the deck reads Iup; a DIV pulse then clears both. Then six
periods of 4 us follow in the same transient, offsets 0, +30 ps and -30 ps with SIGN low and again
with SIGN high. SIGN moves in a gap of 1 us between the two sets, while both outputs are
low. Q is the integral of the holding source's current over each whole period, from 50 ns
before its REF edge to 50 ns before the next. The periods are independent because each
starts with the detector idle after a reset, CPOUT held by its source and every inner node
settled. The dummy node, which the driver returns to CPOUT after the set-up's held states,
read 600.0953 mV 50 ns before the first period and 600.0956 mV before the SIGN-high set at
13.9 us (tt, 1.2 V, commit ecaf32c), and the mirror gates settle in about 150 ns. The deck fails when its transient ends before the
last window, since ngspice's integral cuts a window short without a word.

Before commit d8f3ee2 the set-up held UP and then DN, with two resets; the SIGN swap reads
both currents with one reset, and the run has 10 % fewer time points. At tt, 1.2 V (ngspice
with KLU on a signoff run folder) Icp moved from 50.103 to 50.089 uA, q0_fc with SIGN low
from 3.773 to 3.766 and the gain ratios by up to 0.005. That 0.007 fC is how far the first
period still remembers a different set-up 550 ns before it, against the 0.05 in each ratio
that the tolerance study allows. A multiplexer that ignores SIGN now also reads Icp as 0, so
I falls to 45 uA (tests/test_deadzone_bench.py).

`benches/lock.sp` puts three copies of the block on the same zero-offset stimulus, each with
20 pF from CPOUT to ground, started at 0.35, 0.6 and 0.85 V by .ic. step_mv is the change of
each CPOUT over the second cycle. Its [[bench]] entry lists step_mv under as_printed.

Both benches are tested on ideal stand-ins (tests/test_deadzone_bench.py,
tests/test_lock_bench.py): 1.00 on an ideal pump, the 4 fC of 1 nA of idle current in
net_ratio and none in gain_ratio, a gain near 0.5 with a shared dummy node whose
capacitance equals the switch node's, a dead pump near 0, a stuck pump above 1.5, SIGN
and swapped edges, and steps of 20 uV, 0.2 mV and 1.05 mV.

The [spice] options of `signoff/pfd_cp.toml` carry trtol=1. With ngspice's default of 7,
deadzone_gain at ss, 1.2 V read 1.30, 0.93, 1.48 and 0.58 in one run, a miss, and the four
values moved by up to 0.1 between two maximum steps at tt. With trtol=1 the same deck read
1.10, 1.11, 1.11 and 1.09 (hand-run ngspice on the run folder of that signoff run). Tighter
reltol, abstol, vntol and chgtol, ten times each, stopped that deck with "Timestep too
small" near the first REF pulse, so the tolerance study of the next issue starts from here.

`signoff run signoff/pfd_cp.toml` on commit b68b978's build (the drawn design: the matched
drivers, the 3 um switch of 3 and 6 fingers, CASCN decoupled and the chain of 10; eight
cores shared with the split study, SIGNOFF OPEN) gave:

| Point | net_ratio, four values | deadzone_gain, four values | q0_fc, SIGN low / high | lock step_mv, 0.35 / 0.6 / 0.85 V |
|---|---|---|---|---|
| tt, 1.1 V | 0.647, 1.474, 1.601, 0.492 | 1.080, 1.041, 1.047, 1.046 | -0.65 / -0.83 | 0.027 / 0.031 / 0.058 |
| tt, 1.2 V | 0.992, 1.141, 1.258, 0.845 | 1.085, 1.048, 1.052, 1.051 | -0.14 / -0.31 | 0.049 / 0.007 / 0.004 |
| tt, 1.3 V | 1.302, 0.830, 0.940, 1.168 | 1.081, 1.051, 1.055, 1.052 | +0.33 / +0.17 | 0.051 / 0.014 / 0.010 |
| ss, 1.1 V | 0.694, 1.423, 1.567, 0.520 | 1.082, 1.035, 1.043, 1.044 | -0.58 / -0.79 | 0.049 / 0.026 / 0.100 |
| ss, 1.2 V | 1.031, 1.103, 1.241, 0.856 | 1.091, 1.043, 1.048, 1.049 | -0.09 / -0.29 | 0.064 / 0.003 / 0.012 |
| ss, 1.3 V | 1.304, 0.832, 0.964, 1.139 | 1.089, 1.047, 1.051, 1.052 | +0.32 / +0.13 | 0.061 / 0.014 / 0.008 |
| ff, 1.1 V | 0.650, 1.477, 1.587, 0.518 | 1.081, 1.046, 1.054, 1.050 | -0.64 / -0.80 | 0.022 / 0.032 / 0.035 |
| ff, 1.2 V | 0.958, 1.174, 1.272, 0.837 | 1.082, 1.050, 1.056, 1.053 | -0.19 / -0.32 | 0.043 / 0.010 / 0.002 |
| ff, 1.3 V | 1.382, 0.742, 0.833, 1.275 | 1.072, 1.052, 1.060, 1.049 | +0.47 / +0.34 | 0.048 / 0.020 / 0.010 |

net_ratio is met at the six points of 1.2 and 1.3 V, with CPOUT at 0.6 V on the schematic
netlists, and missed at the three of 1.1 V, where the zero-error cycle nets -0.58 to
-0.83 fC against the budget of 0.36 fC. It also misses at the ss, -40 C and ff, 100 C
crossings at 1.1 and 1.3 V, with the wrong sign at ff, 100 C, 1.3 V (the net charge for
-30 ps with SIGN low), with CPOUT at 0.35 V at tt, 1.2 V, and at ss, 100 C, 1.3 V with the
library cells' extracted netlists in place of their schematic subcircuits, which carry no
junction areas. deadzone_gain is 1.035 to 1.091 and lock_step at most 0.10 mV. On commit
ecaf32c's build, before this issue's three attempts, the same decks read net_ratio -4.12 to
6.30, q0_fc +0.2 to +7.9 fC and deadzone_gain 1.04 to 1.22.

With the dummy node fixed at VDD/2 (commit 2fbb2fe, `signoff run` pinned to two cores,
59 min) the same decks gave net_ratio from -21.1 to 23.3, q0_fc from -19.5 to 33.5 fC, and
lock steps of up to 6.42 mV from the 0.35 and 0.85 V starts, with deadzone_gain 1.06 to
1.26.

The dead-zone deck over mismatch on the drawn design (`signoff sim signoff/pfd_cp.toml
deadzone --corner tt --at vdd=1.2 --samples 40`, as `make mc-deadzone SAMPLES=40`, on commit
b68b978's build, seeds 1 to 40, 8.9 min on five cores) ran 39 samples. Sample 19 stopped with
"Timestep too small" 1.001 us into the run, at the first period's REF edge, and signoff
reports it as a failed run. Over the other 39, q0_fc with SIGN low had a mean of -0.34 fC and
a sigma of 1.85 fC (-4.88 to +4.20), net_ratio a mean of 1.06 and a sigma of 1.34 (-2.73 to
4.82, five samples with all four values inside the row), and gain_ratio a mean of 1.057 and
a sigma of 0.017 (1.019 to 1.107, all inside). The random spread is still five times the
budget: 1.09 fC at 3 sigma from Iup - Idn and 1.12 fC from the driver's offset are about
0.5 fC of sigma together, and the rest moves with the mismatch of the drivers and switches.

Before this issue's attempts, `make mc-deadzone SAMPLES=40` on commit ecaf32c's build (seeds 1 to 40, tt, 1.2 V, 9.7 min
on eight cores, 63 min of CPU) ran every sample. q0_fc with SIGN low had a mean of 3.04 fC
and a sigma of 2.11 fC (-1.05 to 7.74), net_ratio a mean of 1.13 and a sigma of 2.55 (-4.26
to 6.44, one sample with all four values inside the row), and gain_ratio a mean of 1.126
and a sigma of 0.030 (1.04 to 1.22, all inside). The spread is the random part of the
budget: 1.17 fC at 3 sigma from Iup - Idn and 1.40 fC from the driver's offset give about
0.6 fC of sigma together, and the rest of the 2.1 fC is the skew and injection moving with
the mismatch of the drivers and switches, which the budget does not state apart.

Before the driver, with the fixed dummy node, `make mc-deadzone SAMPLES=40` (seeds 1 to 40, tt, 1.2 V, four cores) ran 40 samples, and
sample 10 stopped with "Timestep too small" 22.0 us into the run, near the last REF edge,
which signoff reports as a failed run. Over the other 39, q0_fc had a mean of 3.73 fC and a
sigma of 2.84 fC (SIGN low), net_ratio a mean of 1.12 and a sigma of 3.17 (-5.4 to 7.6, no
sample with all four inside the row), and gain_ratio a mean of 1.12 and a sigma of 0.043
(1.00 to 1.23, all inside). The random spread of Q0 is some eight times the budget on its
own.


The dead-zone deck was run again with tighter tolerances at tt, 1.2 V and at ff, -40 C,
1.3 V, where an earlier study had read the pump's Q0 0.28 fC lower with the configured
trtol=1 than with trtol=0.3 or reltol=1e-6 (`make tolerance` runs the configuration and
`signoff/pfd_cp-tolerance.toml`; the single-option runs used copies of it, on commit b68b978's
build):

| Options | tt, 1.2 V | ff, -40 C, 1.3 V |
|---|---|---|
| as configured (reltol 1e-5, abstol 1e-14, vntol 1e-7, chgtol 1e-17, trtol 1) | q0_fc -0.1394 / -0.3100, net_ratio 0.9924 to 0.8450 | q0_fc +0.4668, net_ratio 1.3820 (first period) |
| every tolerance ten times tighter (trtol 0.1) | stopped, "Timestep too small" at 10 ns | stopped at 10.5 ns |
| reltol 1e-6 alone | q0_fc -0.1394 / -0.3101, every ratio within 0.0002 | stopped at 5.00003 us, in the second period |
| reltol 1e-6, 10 ohm in series with REF and DIV (by hand on the run folder) | | q0_fc +0.4657, net_ratio 1.3813 in the first period; stopped at 9 us |
| trtol 0.3 alone | every figure within 0.0001 of a ratio | stopped at 18 us |
| reltol 1e-6 with abstol, vntol and chgtol ten times tighter | stopped at 10.6 ns | stopped at 10.5 ns |

Wherever a tighter run reached a figure, it agreed with the configured run within 0.001 of
a ratio and 0.0011 fC, so the options are not changed. The 0.28 fC of the earlier study is not
seen on this design, but at ff, -40 C, 1.3 V no tighter run got through all six periods:
every one stopped with "Timestep too small" on a branch of the REF or DIV source, at an edge.
The ten-times-tighter set cannot be run on this deck as it stands, and the tolerance study
stays listed (plan:study:convergence in `signoff/pending`).

## Split of the zero-error charge

The zero-error charge Q0 is split by a study of the block (`make budget`, which runs
`designs/pfd_cp/split.py` and then `designs/pfd_cp/budget.py`). At every locked point the
block runs the dead-zone deck's set-up and one zero-offset period with SIGN low, and the four
switch-gate waveforms are recorded around the edges. They are then replayed on the pump and
bias alone, and the replay is taken apart in four steps:

| Term | Replay less |
|---|---|
| skew | the same replay with each complement edge moved so that it crosses half supply with its true edge |
| edge shape | that aligned replay less ideal complementary ramps through the true crossings, each as long as the mean of the true and complement 10 to 90 % times over 0.8 |
| cascode | the ideal ramps less the same run with CASCP and CASCN held at their operating point |
| own | what is left: the held run itself |

The four terms add up to the replay, and the study fails unless the replay is within
0.2 fC of the block's Q0 at every point. Every charge is a trapezoid over the run's own time
points, because ngspice's meas integ switches to Simpson's rule where steps are exactly
equal and read the ideal-ramp run as +0.39 or -1.11 fC at tt, 1.2 V as the ramp corners
moved by hundredths of a picosecond. On the block's own runs the two agree within
0.02 fC. The cascode lines are held through 1 ohm, since a bare source stopped the run at
ff, -40 C, 1.3 V. The budget record (doc/pfd_cp-budget.md) puts these columns beside the
signoff run's Q0, the mismatch and dummy-node parts of the own term, the edges at the switch
gates and each term against its share.

On the drawn design (`make budget` after `signoff run signoff/pfd_cp.toml` on commit
b68b978's build, SPLIT PASS, 301 s on two workers beside the signoff run):

| Point | Q0 (fC) | Skew (fC) | Edge (fC) | Cascode (fC) | Own (fC) | of which mismatch (fC) | Residual (fC) |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.1 V | -0.64 | +0.64 | -0.22 | +0.02 | -1.08 | +0.02 | +0.000 |
| tt 27 C 1.2 V | -0.14 | +0.41 | +0.30 | +0.01 | -0.86 | +0.20 | +0.002 |
| tt 27 C 1.3 V | +0.33 | +0.17 | +0.71 | +0.01 | -0.55 | +0.34 | +0.001 |
| ss 100 C 1.1 V | -0.56 | +0.73 | -0.21 | +0.01 | -1.09 | +0.21 | +0.000 |
| ss 100 C 1.2 V | -0.08 | +0.48 | +0.32 | +0.01 | -0.89 | +0.40 | +0.002 |
| ss 100 C 1.3 V | +0.33 | +0.19 | +0.61 | +0.01 | -0.48 | +0.53 | +0.001 |
| ff -40 C 1.1 V | -0.64 | +0.50 | -0.22 | +0.02 | -0.94 | -0.08 | +0.000 |
| ff -40 C 1.2 V | -0.19 | +0.31 | +0.22 | +0.02 | -0.74 | +0.10 | -0.000 |
| ff -40 C 1.3 V | +0.46 | +0.13 | +0.83 | +0.01 | -0.52 | +0.24 | +0.000 |

The cascode term is within its share (0.036 fC) everywhere since CASCN is decoupled; on
attempt A it was +0.42 to +0.72 fC. The skew term (+0.13 to +0.73 fC) is over its share of
0.091 fC at every point, and the worst edge's skew is over the sizing's limit at five
points: the DN pair's rising edge at 8 to 19 ps against limits of 4.4 to 15.5 ps, where the
UP pair stays within 6 ps except at ss, 100 C, 1.2 and 1.3 V. The edge term grows with the supply
(-0.22 to +0.83 fC), and the own term is -0.48 to -1.09 fC. Part of the own term is that
the DN pair's pulse at the switch gates is 2 to 12 ps wider than the UP pair's (991 against
981 ps at tt, 1.1 V), about -0.5 fC at 50 uA, which the ideal ramps keep because they cross
where the real gates cross. The widths part in the drivers' output stages, whose loads differ
only in the switch nodes' voltages (the UP node sits above CPOUT, the DN node below); the
detector's outputs and the multiplexer's agree within 2 ps. The mismatch part follows the
supply drift of Iup. The terms partly cancel, and Q0 moves by about +0.5 fC for every 100 mV
of supply, which is why the row misses at 1.1 V.

The supply drift of Iup was not reduced. Iup at 0.6 V rises 0.23 uA for every 100 mV at tt
(0.15 uA on commit ac2a5eb), while Idn stays within 0.03 uA. An exploration outside the
project on the earlier pump found that 80 to 90 % of it is the UP cascode's finite gain
(about 55: its drain is CPOUT and its gate follows VDD, so the mirror's drain moves 1.8 mV
for every 100 mV while the diode's moves 0.3 mV, at a gds/Id of 2 per volt) and the rest
the 10 uA branch. Longer cascodes alone left 0.12 uA per 100 mV at ff even at L = 3 um. What
reached 0.03 to 0.04 uA was a lower CASCP, which gives the mirrors some 60 mV more Vsd, with
longer cascodes: four times the UP cascode area and 45 % more on the UP switch node and the
dummy capacitor. With the narrow switch's 48 mV drop that headroom is not there (the
operating-point check's least slack is 2.2 mV on the UP sources), and a sizing at a cascode
gain of 60 doubled the pfet cascode again, so neither was drawn.

Random terms at 3 sigma, from the same run: 40 pump_mc samples give a sigma of 0.437 uA in
Iup - Idn, 1.09 fC over the tt, 1.2 V overlap at the switch gates, and the driver's offset of
1.70 mV sigma gives 1.12 fC through both switch nodes (`make follower`: output resistance
3.12 ohm by hand, 3.39 ohm by .ac at tt, 1.2 V).

A matching loop (architecture, section Charge pump) was designed in an exploration deck
outside the project, on this block with the 0.5 um cascode: a replica of one fifth of the
pump at the CPOUT voltage, an nfet-input folded amplifier relied on from 0.6 V (its tail
edge 0.39 to 0.46 V at the nine points), a DN sink of a fixed 41 uA and a trimmed part
steered from a 20 uA tail, and a resistive pull of the trim to its midpoint. In DC it held
Iup - Idn at 0.6 V within 0.023 uA at every point, the mismatch over 0.35 to 0.85 V under
0.5 %, the trim within 0.8 uA of nominal below its band, and recovery at 41 uA from VDD, with
66 to 75 degrees of phase margin. In the pump bench, whose CPOUT steps 50 mV every 100 ns,
the loop lags: it settles in about 1 us, and the bench read +0.45 to +0.61 uA at 0.6 V and
up to 4.9 % of mismatch at 0.40 V, worse than the plain pump with the 1.0 um cascode
(2.05 %). Since its gain against Q0 would be at most the 0.5 fC of the mismatch term
against 4 to 8 fC of skew and injection, and it would cost the mismatch row its margin, it
is not drawn. That leaves DR13 guarded by the recovery row alone.

## Pump rows on the schematic

The same run held the pump rows to the schematic.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| icp | 45 to 55 uA | 50.53 uA | ss, 1.3 V | 49.87 to 50.53 |
| mismatch | at most 5 % | 2.59 % | ss, 1.3 V | 2.04 to 2.59 |
| mismatch_mc | -6 to 6 %, mean +/- 3 sigma of 40 | 3.12 % | tt | -2.13 to 3.12 |
| line | at most 3 % | 1.65 % | ff | 0.57 to 1.65 |
| recovery | at least 25 uA | 49.59 uA | ss, 1.1 V | 49.59 to 50.35 |

The margin for extraction is kept on the schematic: mismatch at most 3.5 % and line at most
2 % at every corner and supply (2.05 % and 1.23 % before the narrow switch). Before the longer
cascode (commit c5847a6) the two rows read 4.42 % and 2.99 %, both at ff, where the UP
mirror's drain followed CPOUT and the supply through a cascode of gain 12. The line row
also gained from the driver: with the dummy node tracking CPOUT the idle half of the pump
sees the same drain voltages as the steered half, and a sweep of the pump with the old
divider and the new cascode read 1.60 % at ff.

The full pump bench at the crossing ss, -40 C, 1.1 V (ngspice on the run deck of the ss,
1.1 V point with the ss models at -40 C, not a signoff run) gave icp of 49.35 and 49.94 uA
and a mismatch of 2.52 % on attempt 14's design (commit ecaf32c), where it gave 5.92 %
before. It was not rerun on the drawn design, which attempt 15 resized. The crossing study
itself is still to be made and stays listed.

## Attempts

Attempts 15 to 19 are this issue's three at the zero-error charge: B (the switch width),
A (the drive) and C (the smaller terms), made in that order, each on the one before. The
best figure is six points of nine, reached by A (at 1.1 and 1.2 V) and by the drawn design (at
1.2 and 1.3 V), and by seven with the shorter chain and no decoupling, which relies on the
cascode kick cancelling the drivers' pulse-width difference and is not drawn.

| Attempt | Change | Figures | Run | Row |
|---|---|---|---|---|
| 1 | Exploration deck outside the project: plain pump, 80/2 pfet units, a 5-transistor nfet-input follower with a 70 uA tail on a shared dummy node | mismatch -4.40 % at ss, 1.1 V, 0.85 V. With UP held the follower could not source the DN current below 0.7 V and the dummy node fell to 0 V | hand-written ngspice sweep | mismatch met; dummy node not held |
| 2 | First sized schematic, dummy node fixed by an xhigh_po divider, bias diodes from the curves alone | mismatch 5.90 % at tt, 1.1 V. The check found the mirrors 9 to 15 mV under Vdsat | `signoff sim signoff/pfd_cp.toml pump --corner tt --at vdd=1.1`; `make opcheck` | missed |
| 3 | Bias diodes from the cascode replica, margin 10 mV, branch tolerances split | mismatch 3.50 % at tt, 1.1 V. Check: UP devices 3 to 4 mV short, DN 15 to 25 mV short | as above | check failed |
| 4 | Cascodes less 10 mV for the body effect, nfet diode lengthened past the least width | nfet side passed, nfet cascode 10 mV short at ss, 1.3 V | `make opcheck` | check failed |
| 5 | nfet cascode at a third of the DN budget, shifts of 20 and 22 mV | gmin stepping found states with the dummy node beyond a rail | `make opcheck` | check could not decide |
| 6 | Divider of res_high_po, check without gmin of 1e-15, switch drop 12 mV, pfet shift 20.5 mV | check passed with 0.7 mV least slack; all five rows met | `make opcheck`; `signoff run signoff/pfd_cp.toml` at 260b97d | met |
| 7 | Switch drivers with keepers, the first reset chain of 4 inverters | deadzone_gain 0.000 at tt, 1.2 V; UP never above 0.4 mV | `signoff sim signoff/pfd_cp.toml deadzone --corner tt` | deadzone_gain missed |
| 8 | Reset chain of 12 inverters, ngspice's default trtol | deadzone_gain 0.89 to 1.16 at tt, 1.2 V, 1.04 to 1.07 at ss, 1.1 V, 1.02 to 1.07 at ff, 1.3 V; q0_fc 3.5, -19.9, 27.5 | `signoff sim` at those points | gain met there; net_ratio missed |
| 9 | Chain of 10 from the study, default trtol | deadzone_gain 0.58 to 1.48, a miss at ss, 1.2 V, the 1.2 V points scattered; lock_step worst 6.42 mV | `signoff run signoff/pfd_cp.toml`, 8 cores, 22 min | gain missed |
| 10 | trtol=1 in [spice] | deadzone_gain 1.06 to 1.26 at every point; net_ratio -21.1 to 23.3; lock_step worst 6.42 mV | `signoff run signoff/pfd_cp.toml`, 2 cores, 59 min | gain met; net_ratio and lock_step missed (attempt 1 of each) |
| 11 | A tracking follower in place of the divider (nfet and pfet pairs of L = 1 um, hand sizes), the 0.5 um cascode | q0_fc 0.80 / 3.47 / 6.47 fC at tt, 1.1 / 1.2 / 1.3 V, 1.92 / 5.39 / 8.74 at ss, 0.21 / 2.10 / 5.04 at ff; net_ratio met at ff, 1.1 V only; lock_step worst 0.54 mV (ss, 1.3 V) | the block's deadzone and lock decks from `signoff sim` run folders, ngspice by hand on that netlist | lock_step met (attempt 2); net_ratio missed (attempt 2) |
| 12 | As 11, with the switch pfets as wide as the nfets (9 um), so that the channel charges of a pair cancel | q0_fc 3.22 against 3.40 fC at tt, 1.2 V; gains 1.09 to 1.15 | the tt, 1.2 V dead-zone deck by hand | net_ratio missed (attempt 3); not adopted, since it would change the drivers' load and the overlap study for 0.2 fC |
| 13 | Pump margin: pfet cascode gain 12, 20 and 30 (0.5, 0.75 and 1.0 um), with the pfet shift at 20.5, 12.5 and 7.5 mV | gain 20: line 2.05 % at ff, a miss of the 2 % aim; gain 30 with the old shift: opcheck failed, -6.7 mV on the UP cascodes at ss, 1.1 V; gain 30, shift 7.5 mV: mismatch 2.15 %, line 1.60 %, crossing 2.71 %, least slack 1.4 mV | `signoff sim` pump and line at each point, `make opcheck`, the crossing deck by hand, in a separate build with the divider | margin met with gain 30 and 7.5 mV |
| 14 | The sized driver (pairs of L = 2 um, tails under 80 mV of Vdsat) with the 1.0 um cascode (commit ecaf32c) | as in the two tables above: net_ratio -4.12 to 6.30, lock_step worst 0.49 mV, mismatch 2.05 %, line 1.23 %, crossing 2.52 %; opcheck least slack 1.4 mV | `signoff run signoff/pfd_cp.toml`; `make opcheck` | lock_step, mismatch, line met; net_ratio missed at eight points |
| 15 (B) | The switch as three nfet and six pfet fingers of 3 um, gates contacted at both ends, picked by the sizing's trade; the pump resized for its 47.8 mV drop; the previous driver resized for 26 fF | net_ratio 0.017 to 2.236, met at the three 1.2 V points; q0_fc -0.71 to +1.65 fC; deadzone_gain 1.11 to 1.20; lock_step 0.19 mV; mismatch 2.52 %, mismatch_mc 2.98 %, icp 49.87 to 50.53 uA, recovery 49.59 uA at least; the line deck's ss run sat in a pseudo-transient operating point for 25 min and was stopped (its B-source inputs, since made plain sources) | `signoff run signoff/pfd_cp.toml` on commit c3d6b6b's build; `make opcheck` (least slack 2.2 mV) | net_ratio missed at six points |
| 16 (A) | As 15 with the matched driver (section Switch drivers) | net_ratio 0.464 to 1.673, met at the six points of 1.1 and 1.2 V; q0_fc -0.20 to +0.90 fC; deadzone_gain 1.05 to 1.09; lock_step 0.084 mV; mismatch 2.52 %, mismatch_mc 3.05 %, line 1.59 %; split: skew +0.10 to +0.73, edge -0.25 to +0.89, cascode +0.42 to +0.72, own -0.48 to -1.08 fC | `signoff run signoff/pfd_cp.toml` on commit 57855dc's build; `make budget`'s split | net_ratio missed at the three 1.3 V points |
| 17 (C) | As 16 with CASCN decoupled (3.12 pF of nfet from the cascode share) and the chain at six stages, which the overlap study allowed on the faster drivers | net_ratio 0.087 to 2.244; q0_fc -1.42 to +0.08 fC; deadzone_gain 1.15 to 1.26; mismatch 2.59 %, mismatch_mc 3.20 %, line 1.65 %, lock_step 0.088 mV | `signoff run signoff/pfd_cp.toml` on commit 569a175's build | net_ratio missed at seven points or more |
| 18 | The two changes of 17 apart, dead-zone deck only: six stages without the decoupling, and the decoupling with ten stages | six stages alone: net_ratio 0.776 to 1.608, met at seven points (missed at tt, 1.1 V and ff, 1.3 V), q0_fc -0.54 to +0.61 fC, deadzone_gain 1.17 to 1.26; decoupling with ten stages: as 19 | `signoff sim` of the deadzone bench on the two netlists | the shorter chain moves Q0 about -0.6 fC at every point, and without the decoupling it is cancelled by the cascode kick |
| 19 (C, drawn) | As 17 with the chain at ten stages, the overlap study's margin raised from 1.5 to 2 times the least width | as in the tables above: net_ratio 0.492 to 1.601, met at the six points of 1.2 and 1.3 V; q0_fc -0.83 to +0.47 fC; cascode term within its share | `signoff run signoff/pfd_cp.toml` on commit b68b978's build; `make budget` | net_ratio missed at the three 1.1 V points |

## Run times

The sizing now runs the switch trade (one deck for each candidate and corner, nine in all)
and the driver's inverter inputs, and takes 2.2 min with four workers on eight cores
(`make schematic JOBS=4` on commit b68b978, 4.6 min of CPU; 1.4 min and 3 min of CPU before).
The split takes 3 to 5 min on two workers, and the overlap study 7.2 min on three, both
beside a signoff run.

One run of each bench, on one core and one ngspice thread, at tt, 1.2 V, on the decks of
the signoff run of commit ecaf32c, run by hand with signoff's ngspice settings and pinned to
one core (`taskset -c 4`) while CI ran on two others:

| Bench | One run | With trtol=1 | With the old divider, trtol=1 | Runs in CI |
|---|---|---|---|---|
| pump | 15.0 s | 23.4 s | 20.0 s | 9 |
| pump_mc | 9.9 s a sample | 19.3 s | | 40 |
| line | 20.2 s | 24.1 s | | 3 |
| recovery | 19.1 s | 31.0 s | | 9 |
| deadzone | 83.0 s | | 79 s | 9, and 9 more in the reset_one_gate fault |
| lock | 71.0 s | | 67.3 s | 9 |

The four decks that read settled currents (pump, pump_mc, line, recovery) set ngspice's
default trtol of 7 in the deck, which overrides the configuration's trtol=1. At tt, 1.2 V
their figures moved by at most 0.003 points of a percentage (line 0.9915 to 0.9922 %,
pump_mc 2.0128 to 2.0118 %) and 1e-4 uA of a current. The dead-zone and lock decks, which
integrate charge at the edges, keep trtol=1. Without the change the first 2-core CI of the
driver (commit 406f037) took 45.1 min, over 45 minutes.

The driver costs about 15 % on the short decks and 5 % on the long ones. The older table
here gave 4.6 to 5.6 s for the first four benches; those figures were taken before trtol=1
joined the options, which resolves every edge in far smaller steps (the pump_mc deck spends
5,300 of its 7,400 points on the 100 ns around its DIV pulses, with or without the driver).

Three changes, made before the driver, brought the two long decks down:

- A maximum step of 10 ns. ngspice had used the 1 ns print step as its largest, and the
  quiet stretches between edges held 40 % of the dead-zone run's 60,024 accepted points.
  With 10 ns the run took 36,868 and every figure moved by at most 2e-4 of a ratio; the
  lock deck went from 16,786 points to 8,758 with step_mv unchanged to five digits. The
  earlier note here, that a tenfold maximum step moved the run time by under 10 %, did not
  hold when measured again and is withdrawn.
- KLU in place of Sparse 1.3 (`[spice]` options): dead zone 88.6 to 79.2 s, lock 90.9 to
  70.3 s, with the same figures to 2e-4 of a ratio and 1 uV of a step. KLU stopped the lock
  deck's ideal stand-in with "Timestep too small" on its dummy node, a controlled voltage
  source in series with a resistor; written as the same copy in Norton form, the stand-in
  passes every case as before.
- The dead-zone set-up reads both currents from one held UP (Dead-zone and lock benches),
  33,120 points where there were 36,868.

The long decks still cost a minute or more each because every measured edge is resolved
in steps of about a picosecond over some 3 ns at reltol 1e-5 and trtol=1: about 3,700
points a period.

ngspice 45 runs its device models on two OpenMP threads unless num_threads is set, and it
does not read OMP_NUM_THREADS, which our runs set. signoff sets num_threads=1 in its own
runs; until commit 570be9a our own runs (sizing, operating-point check, study and unit
tests) used two threads each. Two such runs on the same two cores took 70 s each, where one
took 4 s. `bench.run_ngspice` now sets one thread at the top of every control section and
refuses a deck without one. The 31 min of `make overlap` below and the earlier
`make mc-deadzone` times were taken with two threads a run.

A run of our own now stops when it has used 1800 s of CPU, which `prlimit` sets, in place
of a 300 s wall-clock limit. Under the load of a two-core CI with the unit tests at the
lowest priority (commit d8f3ee2), the wall-clock limit stopped healthy runs of the dead-zone
stand-in, failing two tests and five fixtures.

`make test` runs the two sign-off runs and the unit tests side by side (`make -j -O`), so
that the second core has work while one run waits on its last benches. The sizing runs its
corner curves two at a time (`JOBS`), with the same sizes to the byte.

`bash .ci/run` on fresh clones with an empty HOME:

| Commit | Cores | Whole | CPU | Result |
|---|---|---|---|---|
| 2fbb2fe | 2 | about 92 min (33 min to the block's sign-off, which took 59 min alone) | | stopped in the block's sign-off |
| 570be9a | 2 | 45.4 min | 86 min | passed, SIGNOFF PASS and OPEN; over 45 minutes |
| d8f3ee2 | 2 | 36.2 min | 69 min | failed: unit tests stopped by the wall-clock limit |
| 7c3a511 | 2 | 38.4 min (2305 s) | 73 min | passed: 650 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN |
| 9655140 | 8 | 13.2 min (793 s) | 73 min | passed, as above; the unit tests took 7.6 min |
| 406f037 | 2 | 45.1 min (2705 s) | | passed, 717 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN; over 45 minutes |
| ee0ca14 | 2 | 39.7 min (2382 s) | | passed, 717 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN |
| 1c65c15 | 8 | 15.8 min (945 s) | | passed, as above; the unit tests took 8.7 min and the block's checks 562 s and 140 s |
| c9f3299 | 2 | 38.1 min (2285 s) | 70 min | passed, 809 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN; the unit tests took 16.0 min and the block's checks 1521 s and 291 s |
| 900b943 | 8 | 31.3 min (1877 s) | | passed, 844 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN; the unit tests took 15.1 min and the block's checks 948 s and 183 s |
| 900b943 | 2 | 53.0 min (3181 s) | | passed, as above; over 45 minutes; the unit tests took 17.0 min, the primitives' spec and faults checks 525 s and 654 s, the block's 2073 s and 462 s |
| a54b7e3 | 2 | 56.9 min (3413 s) | | passed, 812 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN; over 45 minutes; the unit tests took 20.6 min, the primitives' spec and faults checks 692 s and 704 s, the block's 2338 s and 398 s |

The 2-core runs are pinned with `taskset -c 0,1`. The limit is the hour on two cores, and
above 45 minutes the time is to be taken out of the decks.
The two-core runs of commits 900b943 and a54b7e3 were made on 2026-12-24 on the same
machine, that of 900b943 first. Commit 900b943 adds the implant check and the fault
ptap_to_edge, whose patch, build and command took 10 s inside the faults check, and its run
was 3.9 min shorter than that of a54b7e3, which has neither. Both are over 45 minutes and
under the hour, with the block's spec check 550 s to 820 s slower than in the run of commit
c9f3299 on unchanged decks. What made this machine slower was not looked into, and no deck
was shortened.
Inside the 2-core run of commit 7c3a511 the unit tests took 13 min, the primitives' spec
and faults checks 531 s and 503 s, and the block's 1852 s and 294 s, all side by side. The
block's figures equal those of the run of commit 2fbb2fe to four digits
(deadzone/schematic worst 23.27, lock_step/schematic worst 6.42 mV).
Inside the 2-core run of commit 406f037, the first with the driver, the block's spec and
faults checks took 2160 s and 324 s, the primitives' 522 s and 531 s, and the unit tests
15.1 min, after 3.7 min of set-up, sizing and the operating-point check.
With the settled-current decks on the default trtol (commit ee0ca14) the block's checks took
1842 s and 321 s and the unit tests 15.3 min, and the block's figures were those of the
tables above to the fourth digit (mismatch 2.0558 % against 2.0542 %).

Earlier figures: `signoff run signoff/pfd_cp.toml` alone on two cores, at commit 2fbb2fe's
work tree, took 59 min with 89 min of CPU. `make overlap` took 31 min on six cores (186 min
of CPU), and `make mc-deadzone SAMPLES=40` 59 min on four cores shared with the study.
