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
| driver | IN T C VDD VSS | the switch driver of one signal: a pass gate and an inverter that split IN into true and complement, two tapered chains of four inverters, and cross-coupled keepers between the chains after stages 2 and 3 |
| bias | IREF PBIAS CASCN CASCP VDD VSS | IREF into a cascoded nfet diode, the 10 uA branch into the cascoded pfet diode, and the wide-swing cascode bias |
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
After 12 mV for the switch and 10 mV of margin for each device, 0.218 V and 0.318 V are
left for the two devices' Vdsat.

1. The pfet cascode takes half of the UP budget and the nfet cascode a third of the DN
   budget, less 10 mV for the body effect that the curves leave out. The density is the
   highest whose Vdsat stays under that at every corner, and the length the shortest
   whose gm/gds is 30 or more at every corner. The UP mirror sits only 12 to 25 mV over
   its Vdsat at ff, -40 C, 1.1 V, where each millivolt that its drain moves costs about
   0.2 % of its current, so the cascode must hold that drain against both CPOUT and VDD.
   A gain of 12 (0.5 um) let the drain move 17 mV over CPOUT and 9 mV over the supply,
   which left the mismatch and line rows at 4.42 and 2.99 % (attempt 13 below). The pfet
   cascode is now 1.0 um long. The nfet cascode reaches 43 at 0.35 um.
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
   width moves in steps because its density is read off the tt curve on a 5 mV grid:
   shifts of 6 to 9 mV all give the same 12.23 um diode.
4. The switch pfet is sized for 12 mV at 50 uA with CPOUT at 0.85 V, from the on
   resistance of a W/L = 10 device at the worst corner. The nfet is half its width at the
   same length.
5. The switch node's capacitance is taken by .ac from the drawn cascode and both
   switches: 168.5 fF for UP (134 fF with the 0.5 um cascode) and 101 fF for DN. The
   dummy node holds 30 times the larger, 5.05 pF, as one MIM capacitor of 30 by 84.5 um,
   so the small-error gain is C_D / (C_D + C_S) = 0.968.
6. The charge budget of a zero-error cycle at g = 0.97 is (0.97 - 0.70) x 45 uA x 30 ps =
   0.36 fC.
7. The dummy-node driver is sized in the next section.

| Unit | W (um) | L (um) | Fingers | Density (nA a square) |
|---|---|---|---|---|
| pfet mirror | 177.0 | 2.8 | 18 | 158 |
| pfet cascode | 79.5 | 1.0 | 8 | 126 |
| pfet bias diode | 12.23 | 1.0 | 2 | 818 |
| nfet mirror | 24.5 | 6.1 | 3 | 2512 |
| nfet cascode | 7.0 | 0.35 | 1 | 501 |
| nfet bias diode | 0.5 | 0.35 | 1 | 7028 |
| switch, each of four | nfet 4 x 9.0, pfet 4 x 18.0 | 0.35 | | |

The gate area of the UP side is 6 x 177 x 2.8 = 2970 um2 and of the DN side
7 x 24.5 x 6.1 = 1050 um2. Both are above the estimate in "PFD and charge pump on SKY130",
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
each switch at 0.6 V: 99 fF at tt. This is about a third of the gate oxide under it
(38 um2), because each gate inverts over only part of the swing. The inverters' inputs are
measured the same way.

A driver splits its input into a pass gate (a mux held on one input) for the true side and
an inverter for the complement side, then runs each side through four inverters. The
sizing picks each stage from the swept inverter sizes, nearest to 3.3 times the stage
before, and fails if any stage drives more than 4 times its input. The chain is
inv_w0p42 (2.3 fF), inv_w0p68 f2 (7.4 fF), inv_w1p10 f4 (24.1 fF) and inv_w1p80 f8
(78.4 fF), each driving 3.3, 3.2, 3.3 and 1.3 times its input. Cross-coupled keepers
(the logic inverter after stage 2, inv_w1p00 f2 after stage 3) pull the two chains'
edges together. The same driver serves UP and DN, after a multiplexer whose two paths
have the same gates, so both signals see the same path in both states of SIGN.

The driver was chosen in an exploration deck outside the project (kit models, the
detector's output inverter and the sign multiplexer ahead of the split, two switch pairs
of the pump's size as load, a 3 ns pulse), which read the true-to-complement skew as the
true output's crossing of half supply less the complement's:

| Attempt | Driver | Rising skew (ps) tt / ss 100 C 1.1 V / ff -40 C 1.3 V / ss -40 C 1.1 V | Falling skew (ps), same points |
|---|---|---|---|
| 1 | 0.42, 1.36, 4.4, 14.4 um stages, no keepers | +67 / +98 / +38 / +121 | +29 / +63 / +18 / +33 |
| 2 | as 1, logic keepers after stage 2 | +46 / +71 / +25 / +88 | +6 / +21 / +5 / -4 |
| 3 | as 1, pfets 4 times the nfets, keepers after stages 2 and 3 | +26 / +45 / +10 / +66 | +36 / +65 / +24 / +39 |
| 4 | as 2, the complement through an inverter and a pass gate | -10 / -24 / -10 / -1 | -42 / -82 / -20 / -87 |
| 5 | an even taper of 2.6 a stage to the switch gates (1.1, 2.8, 7.2 um), keepers after 2 and 3 | +66 / +119 / +31 / +113 | -60 / -107 / -28 / -105 |
| 6 | as 1, logic keepers after stage 2 and inv_w1p00 f2 after stage 3 (drawn) | +12 / +33 / 0 / +32 | +4 / 0 / +8 / -8 |

The keepers cost pulse width. With the first reset delay of four inverters the detector's
outputs were 432 ps wide at tt, 1.2 V, and the keepers held both chains: UP never rose
above 0.4 mV, and deadzone_gain read 0.000 (`signoff sim signoff/pfd_cp.toml deadzone
--corner tt`, on the drivers with delay_stages 4). The reset-overlap study below sets the
chain from what the drivers need.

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

The chain is the least even length whose pulse covers 1.5 times the slower pair's least
width at every point. The chain and the drivers are built of the same gates and slow down
together, so each point is held to its own drive path. The margin of 1.5 stands for the
drift between the chain's minimum inverters and the drivers' wide stages over the corners,
and for the wiring that extraction will add to the drivers. The study fails when the
sizing's DELAY_STAGES differs from its choice.

The run behind the overlap record (`make overlap JOBS=4` on commit ecaf32c, with the
dummy-node driver and the 1.0 um UP cascode, 7 min on four cores, OVERLAP PASS) found:

| Point | Least width (ps) | Worst skew, UP / DN (ps) | S (fC/ps) | Skew limit (ps) | Chain of 10 (ps) |
|---|---|---|---|---|---|
| tt 27 C 1.1 / 1.2 / 1.3 V | 641 / 499 / 424 | +49/+52, +44/+46, +40/+41 | 0.119 / 0.149 / 0.288 | 0.76 / 0.61 / 0.32 | 1044 / 871 / 750 |
| ss 100 C 1.1 / 1.2 / 1.3 V | 831 / 704 / 597 | +68/+71, +59/+61, +54/+54 | 0.132 / 0.171 / 0.301 | 0.69 / 0.53 / 0.30 | 1441 / 1190 / 1019 |
| ff -40 C 1.1 / 1.2 / 1.3 V | 498 / 389 / 331 | +36/+37, +32/+33, +29/+30 | 0.114 / 0.135 / 0.275 | 0.80 / 0.67 / 0.33 | 777 / 652 / 563 |
| ss -40 C 1.1 V (crossing) | 810 | +54/+59 | -0.046 | 2.00 | 1286 |

Widths, skews and the chain are as in the run on commit 2fbb2fe's netlist (`--jobs 6`,
31 min with two ngspice threads a run); S moved by up to 0.06 fC/ps with the driver and the
larger UP switch node.

UP and DN need the same width at every point, and the chain of 10 covers 1.5 times it
everywhere. The point nearest its bound is ff, -40 C, 1.1 V (777 ps against 747). Eight
stages fall short at tt, 1.1 V (902 against 962 ps) and at ff, -40 C, 1.3 V (485 against
497).

The skew is 29 to 71 ps against limits of 0.30 to 2.0 ps, so the skew term misses the
budget by one to two orders at every point. It is the worse of the two edges, with the
true output late on the falling edge. This is a listed miss (deadzone/schematic in
`signoff/pending`). The keepers halve it, and the next step is a driver whose two outputs
come through matched structures rather than a pass gate against an inverter.

With an ideal delay, deadzone_gain reads 0 at both corners with the reset gate alone,
so the one-gate fault is caught. At ss, 100 C, 1.1 V it reads 0 up to 600 ps, 2.2 to 4.9
at 900 ps, over the row's upper bound, and 1.16 to 1.22 from 1200 ps. At ff, -40 C, 1.3 V
it reads 1.00 to 1.08 from 600 ps. The run with 300 ps at ss stopped with "Timestep too
small", where the pulses only part-swing the drivers, and counts as a miss. The least
delay within both bounds at both corners is 1200 ps, against the 1441 ps that the chain of
10 gives there. The upper bound joined the least-delay rule after this run, and the line
in the record was recomputed from the run's own figures.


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

`signoff run signoff/pfd_cp.toml` on commit ecaf32c's build (eight cores shared with other
runs, 674 s for the spec check) gave, with the dummy node tracking CPOUT:

| Point | net_ratio, four values | deadzone_gain, four values | q0_fc, SIGN low / high | lock step_mv, 0.35 / 0.6 / 0.85 V |
|---|---|---|---|---|
| tt, 1.1 V | 1.685, 0.578, 0.711, 1.557 | 1.139, 1.123, 1.128, 1.140 | +0.82 / +0.63 | 0.267 / 0.028 / 0.192 |
| tt, 1.2 V | 3.182, -0.928, -0.802, 3.056 | 1.123, 1.131, 1.137, 1.116 | +3.10 / +2.92 | 0.322 / 0.126 / 0.194 |
| tt, 1.3 V | 4.901, -2.689, -2.567, 4.793 | 1.054, 1.158, 1.174, 1.052 | +5.80 / +5.64 | 0.368 / 0.246 / 0.187 |
| ss, 1.1 V | 2.258, -0.057, 0.090, 2.113 | 1.106, 1.095, 1.098, 1.105 | +1.73 / +1.51 | 0.388 / 0.074 / 0.275 |
| ss, 1.2 V | 4.306, -2.100, -1.957, 4.154 | 1.107, 1.099, 1.104, 1.094 | +4.81 / +4.61 | 0.445 / 0.210 / 0.275 |
| ss, 1.3 V | 6.304, -4.120, -3.980, 6.165 | 1.070, 1.114, 1.127, 1.058 | +7.89 / +7.70 | 0.494 / 0.347 / 0.265 |
| ff, 1.1 V | 1.406, 0.904, 1.019, 1.298 | 1.168, 1.143, 1.150, 1.167 | +0.36 / +0.20 | 0.191 / 0.006 / 0.152 |
| ff, 1.2 V | 2.380, -0.083, 0.022, 2.276 | 1.143, 1.154, 1.162, 1.136 | +1.86 / +1.71 | 0.238 / 0.068 / 0.151 |
| ff, 1.3 V | 4.003, -1.769, -1.663, 3.920 | 1.036, 1.199, 1.219, 1.037 | +4.47 / +4.34 | 0.280 / 0.183 / 0.146 |

lock_step is now met at every point and start, worst 0.49 mV at ss, 1.3 V from 0.35 V.
deadzone_gain is met everywhere (1.04 to 1.22). net_ratio is met at ff, 1.1 V only: the
zero-error cycle still nets 0.2 to 7.9 fC, positive at every point and growing by about
2.5 fC for every 100 mV of supply, against the 0.36 fC budget. The charge budget below
puts it to the drivers' skew and to a remainder of about the same size.

With the dummy node fixed at VDD/2 (commit 2fbb2fe, `signoff run` pinned to two cores,
59 min) the same decks gave net_ratio from -21.1 to 23.3, q0_fc from -19.5 to 33.5 fC, and
lock steps of up to 6.42 mV from the 0.35 and 0.85 V starts, with deadzone_gain 1.06 to
1.26.

`make mc-deadzone SAMPLES=40` on commit ecaf32c's build (seeds 1 to 40, tt, 1.2 V, 9.7 min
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


## Charge budget at CPOUT = 0.6 V

The zero-error cycle's charge is Q0 = (Iup - Idn) x t_overlap + (C_Su + C_Sd) x
(V_dummy - V_CPOUT) + S x t_skew + Q_injection + I_idle x 4 us. `make budget`
(`designs/pfd_cp/budget.py`) puts the first three at each point beside the Q0 that the
dead-zone deck measured, and calls the rest what the three leave out. Iup and Idn come
from the pump bench at 0.6 V, t_overlap is the study's zero-offset pulse of the drawn chain,
V_dummy - V_CPOUT is the driver's tracking error at 0.6 V with both halves idle (driver's
record), and S and the skew (the mean of both edges of both pairs) come from the study. The
table is the budget record (doc/pfd_cp-budget.md).

From the signoff run above, the study rerun on the same build (`make overlap JOBS=4`,
7 min, OVERLAP PASS) and `make follower`:

| Point | Iup - Idn (uA) | Overlap (ps) | Mismatch (fC) | Dummy less CPOUT (mV) | Dummy node (fC) | Skew (ps) | Skew (fC) | Sum (fC) | Q0 measured (fC) | Rest (fC) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 27 C 1.1 V | +0.051 | 1044 | +0.05 | -0.114 | -0.03 | +10.3 | +1.23 | +1.25 | +0.82 | -0.43 |
| tt 27 C 1.2 V | +0.245 | 871 | +0.21 | +0.088 | +0.02 | +8.4 | +1.25 | +1.49 | +3.10 | +1.61 |
| tt 27 C 1.3 V | +0.422 | 750 | +0.32 | +0.260 | +0.07 | +7.0 | +2.00 | +2.39 | +5.80 | +3.41 |
| ss 100 C 1.1 V | +0.159 | 1441 | +0.23 | -0.038 | -0.01 | +17.8 | +2.35 | +2.57 | +1.73 | -0.83 |
| ss 100 C 1.2 V | +0.330 | 1190 | +0.39 | +0.145 | +0.04 | +14.0 | +2.40 | +2.83 | +4.81 | +1.99 |
| ss 100 C 1.3 V | +0.481 | 1019 | +0.49 | +0.300 | +0.08 | +11.5 | +3.47 | +4.04 | +7.89 | +3.85 |
| ff -40 C 1.1 V | -0.051 | 777 | -0.04 | -0.196 | -0.05 | +6.2 | +0.70 | +0.61 | +0.36 | -0.25 |
| ff -40 C 1.2 V | +0.186 | 652 | +0.12 | +0.047 | +0.01 | +5.1 | +0.70 | +0.83 | +1.86 | +1.03 |
| ff -40 C 1.3 V | +0.407 | 563 | +0.23 | +0.252 | +0.07 | +4.3 | +1.19 | +1.49 | +4.47 | +2.98 |

Budget: 0.365 fC. Rest is Q0 less the three terms: injection, idle current over the period and whatever the terms leave out.
Random: 40 pump_mc samples give a sigma of 0.446 uA in Iup - Idn, 1.17 fC at 3 sigma over the tt, 1.2 V overlap. The driver's offset of 1.73 mV sigma gives 1.40 fC at 3 sigma through both switch nodes.

The tracking driver has taken the dummy-node term from 12 fC to under 0.1 fC. What is left
is positive almost everywhere and grows with the supply: the skew term (0.7 to 3.5 fC, with
S from 0.11 to 0.30 fC/ps and a mean skew of 4 to 18 ps) and a remainder of -0.8 to
+3.9 fC that follows the supply the same way (about -0.5 fC at 1.1 V, +1 to +2 fC at 1.2 V,
+3 to +4 fC at 1.3 V). The remainder is charge injection and feedthrough of the switches,
which is not separated here; making the switch pfets as wide as the nfets moved Q0 by only
0.18 fC (attempt 12). The mismatch term is 0.05 to 0.49 fC, itself over the whole budget at
four points. The random terms at 3 sigma are 1.17 fC from Iup - Idn and 1.40 fC from the
driver's offset, each more than three times the budget. Meeting the literal dead-zone row
would take the drivers' skew under a picosecond, the injection remainder cancelled to a
tenth of a femtocoulomb, and some ten times the matched area, so the row stays listed.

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

The same run held the pump rows to the schematic, with the 1.0 um UP cascode and the
dummy-node driver in place.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| icp | 45 to 55 uA | 50.45 uA | ss, 1.3 V | 49.95 to 50.45 |
| mismatch | at most 5 % | 2.05 % | tt, 1.3 V | 1.58 to 2.05 |
| mismatch_mc | -6 to 6 %, mean +/- 3 sigma of 40 | 2.97 % | tt | -2.38 to 2.97 |
| line | at most 3 % | 1.23 % | ff | 0.30 to 1.23 |
| recovery | at least 25 uA | 49.52 uA | tt, 1.2 V | 49.52 to 50.26 |

The margin for extraction that the charge-budget issue asked for is met on the schematic:
mismatch at most 3.5 % and line at most 2 % at every corner and supply. Before the longer
cascode (commit c5847a6) the two rows read 4.42 % and 2.99 %, both at ff, where the UP
mirror's drain followed CPOUT and the supply through a cascode of gain 12. The line row
also gained from the driver: with the dummy node tracking CPOUT the idle half of the pump
sees the same drain voltages as the steered half, and a sweep of the pump with the old
divider and the new cascode read 1.60 % at ff.

The full pump bench at the crossing ss, -40 C, 1.1 V (ngspice on the run deck of the ss,
1.1 V point with the ss models at -40 C, not a signoff run) gave icp of 49.35 and 49.94 uA
and a mismatch of 2.52 %, where it gave 5.92 % before. The crossing study itself is still
to be made and stays listed.

## Attempts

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

## Run times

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
driver (commit 406f037) took 45.1 min, over the limit.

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
| 570be9a | 2 | 45.4 min | 86 min | passed, SIGNOFF PASS and OPEN; over the limit |
| d8f3ee2 | 2 | 36.2 min | 69 min | failed: unit tests stopped by the wall-clock limit |
| 7c3a511 | 2 | 38.4 min (2305 s) | 73 min | passed: 650 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN |
| 9655140 | 8 | 13.2 min (793 s) | 73 min | passed, as above; the unit tests took 7.6 min |
| 406f037 | 2 | 45.1 min (2705 s) | | passed, 717 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN; over the limit |
| ee0ca14 | 2 | 39.7 min (2382 s) | | passed, 717 unit tests, primitives SIGNOFF PASS, pfd_cp SIGNOFF OPEN |
| 1c65c15 | 8 | 15.8 min (945 s) | | passed, as above; the unit tests took 8.7 min and the block's checks 562 s and 140 s |

The 2-core runs are pinned with `taskset -c 0,1`. The limit is 45 minutes on two cores.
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
