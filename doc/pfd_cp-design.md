# PFD and charge pump: design notes

The block takes REF and DIV, drives UP and DN through a sign multiplexer, and steers a
50 uA source and a 50 uA sink into CPOUT. Both currents are mirrored from the 10 uA that
IREF carries. This note covers the schematic: the sizing, the sheets, the operating-point
check and the first figures of the pump rows. The layout and the dead-zone, lock and rail
benches come later.

## Sheets

The block is drawn in xschem, one sheet each for the detector, the sign multiplexer, the
bias, the pump and the top (`xschem/`). `make schematic` sizes the block, writes the
primitives that the sheets use, and netlists the top with xschem in batch
(`xschem/netlist.sh`) into `build/spice/pfd_cp.spice`, which the benches and, later, LVS
read.

| Sheet | Ports | Contents |
|---|---|---|
| pfd | REF DIV UP DN VDD VSS | four NAND RS flip-flops (nine NAND gates), input inverters so that rising edges set, a reset delay of `delay_stages` inverters (4 for now), output inverters |
| signmux | UPI DNI SIGN UP UPB DN DNB VDD VSS | two transmission-gate 2:1 multiplexers with the same gates in both states, each driving two inverters of the stronger size for the complementary switch drive |
| bias | IREF PBIAS CASCN CASCP VDD VSS | IREF into a cascoded nfet diode, the 10 uA branch into the cascoded pfet diode, and the wide-swing cascode bias |
| pump | UP UPB DN DNB CPOUT IREF PBIAS CASCN CASCP VDD VSS | the cascoded UP source and DN sink (five units each), four complementary switches, and the dummy node |
| pfd_cp | REF DIV SIGN IREF CPOUT VDD VSS | the four above |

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
   whose gm/gds is 12 or more (under 0.5 % of drift over CPOUT).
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
   plus its margin plus a shift (20.5 mV for the pfet, 22 mV for the nfet). The shift
   covers the bias's drift over the corners, and was set by the operating-point check
   (attempts 3 to 6 below). The diode at IREF with that Vgs sets W/L.
4. The switch pfet is sized for 12 mV at 50 uA with CPOUT at 0.85 V, from the on
   resistance of a W/L = 10 device at the worst corner. The nfet is half its width at the
   same length.
5. The switch node's capacitance is taken by .ac from the drawn cascode and both
   switches: 134 fF for UP and 101 fF for DN. The dummy node holds 30 times the larger,
   4.0 pF, as one MIM capacitor of 30 by 67 um, so the small-error gain is
   C_D / (C_D + C_S) = 0.968.
6. The charge budget of a zero-error cycle at g = 0.97 is (0.97 - 0.70) x 45 uA x 30 ps =
   0.36 fC.

| Unit | W (um) | L (um) | Fingers | Density (nA a square) |
|---|---|---|---|---|
| pfet mirror | 177.0 | 2.8 | 18 | 158 |
| pfet cascode | 45.0 | 0.5 | 5 | 112 |
| pfet bias diode | 5.65 | 0.5 | 1 | 886 |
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

The dummy node is fixed near half the supply by a divider of two res_high_po_0p69
resistors (3.6 kohm Thevenin, 14.3 um long) and the 4 pF capacitor, with no tracking
amplifier. Both currents flow into it while neither is steered to CPOUT, so in lock it
carries only their difference. With one side held it moves by up to 0.2 V, which the
divider's Thevenin resistance was sized for, and the operating-point check shows every
source and cascode in saturation there.

The two choices compare by their static offset. A switch node that swings between the
dummy node and CPOUT gives CPOUT (C_Su + C_Sd) x (V_dummy - V_CPOUT) a cycle, which is
2.35 fC for every 10 mV here. The fixed node sits at VDD/2, so with CPOUT at 0.6 V it costs
about 12 fC a cycle at 1.1 V and at 1.3 V (50 mV off) and about 59 fC with CPOUT at
0.85 V. A tracking follower would cost its own offset, 0.5 fC for 2 mV. Both are far from
the 0.36 fC budget except a tracking node with a sub-millivolt offset, so the deadzone
row, which reads the net charge with CPOUT at 0.6 V, is expected to fail with this dummy
node at 1.1 V and 1.3 V. The fixed node was kept for this issue because the first
follower tried (attempt 1) could not hold the dummy node with one side held. The choice is
to be made again with the dead-zone bench.

## Operating-point check

`bakeplate/opcheck.py` (`make opcheck`, run by `make test`) drives the pump and bias
sheets with UP and DN held at the rails, sweeps CPOUT from 0.35 V to 0.85 V in 50 mV steps
at every locked corner and supply, and holds each source and cascode to |Vds| - Vdsat of at
least 10 mV and each branch to its tolerance (10 % for the pump's branches, as the icp
row, and 25 % for the cascode bias branches, which only set a gate). The sizing states
these in `build/pfd_cp/assumptions.json`. The block has no amplifier, so the band-edge
sweep of DR11 and DR17 has nothing to check here. Its code runs on a stand-in follower
in the tests. The table is generated into the operating-point record
(doc/pfd_cp-operating-point.md).

The last run passed. The least slack was 0.7 mV, on the UP cascodes at ss, 100 C, 1.1 V
with UP held and CPOUT at 0.85 V. The UP mirror at ff, -40 C, 1.1 V is next. This is the
headroom fight that the architecture names as the principal risk, and the check shows
that the budget is spent.

The check's dc runs use the benches' tolerances without their gmin of 1e-15. With that
gmin, and with the xhigh_po resistors first drawn in the divider, gmin stepping settled on
states with the dummy node beyond a rail (-2.0 V at tt, 1.3 V and +3.3 V at ss, 100 C,
1.3 V) while reporting no trouble.

## Pump rows on the schematic

`signoff run signoff/pfd_cp.toml` at commit 260b97d, on 8 cores, held every row to the
schematic and ended in SIGNOFF OPEN.

| Row | Limit | Worst | Where | Range |
|---|---|---|---|---|
| icp | 45 to 55 uA | 50.59 uA | ss, 1.3 V | 49.60 to 50.59 |
| mismatch | at most 5 % | 4.42 % | ff, 1.1 V | 2.00 to 4.42 |
| mismatch_mc | -6 to 6 %, mean +/- 3 sigma of 40 | 2.98 % | tt | -2.17 to 2.98 |
| line | at most 3 % | 2.99 % | ff | 0.55 to 2.99 |
| recovery | at least 25 uA | 50.20 uA | tt, 1.1 V | 50.20 to 51.88 |

All five are met, the mismatch and line rows with little margin. The mismatch is the UP
current falling at 0.85 V and 1.1 V, where the operating-point check shows no slack left.
The line row is the UP current at ff: its mirror moves with the supply through the
cascode bias, whose diodes sit at VDD.

The full pump bench at the crossing ss, -40 C, 1.1 V (ngspice on the same netlist, not a
signoff run) gave icp of 48.43 and 49.92 uA and a mismatch of 5.92 %, which misses the
row. UP falls from 49.93 uA at 0.35 V to 47.20 uA at 0.85 V, and the dummy node sat at
0.38 V with UP held and 0.72 V with DN held. The miss is listed under the crossings in
`signoff/pending`.

## Attempts

| Attempt | Change | Figures | Run | Row |
|---|---|---|---|---|
| 1 | Exploration deck outside the project: plain pump, 80/2 pfet units, a 5-transistor nfet-input follower with a 70 uA tail on a shared dummy node | mismatch -4.40 % at ss, 1.1 V, 0.85 V. With UP held the follower could not source the DN current below 0.7 V and the dummy node fell to 0 V | hand-written ngspice sweep | mismatch met; dummy node not held |
| 2 | First sized schematic, dummy node fixed by an xhigh_po divider, bias diodes from the curves alone | mismatch 5.90 % at tt, 1.1 V. The check found the mirrors 9 to 15 mV under Vdsat | `signoff sim signoff/pfd_cp.toml pump --corner tt --at vdd=1.1`; `make opcheck` | missed |
| 3 | Bias diodes from the cascode replica, margin 10 mV, branch tolerances split | mismatch 3.50 % at tt, 1.1 V. Check: UP devices 3 to 4 mV short, DN 15 to 25 mV short | as above | check failed |
| 4 | Cascodes less 10 mV for the body effect, nfet diode lengthened past the least width | nfet side passed, nfet cascode 10 mV short at ss, 1.3 V | `make opcheck` | check failed |
| 5 | nfet cascode at a third of the DN budget, shifts of 20 and 22 mV | gmin stepping found states with the dummy node beyond a rail | `make opcheck` | check could not decide |
| 6 | Divider of res_high_po, check without gmin of 1e-15, switch drop 12 mV, pfet shift 20.5 mV | check passed with 0.7 mV least slack; all five rows met | `make opcheck`; `signoff run signoff/pfd_cp.toml` at 260b97d | met |

## Run times

These are wall times of `signoff sim` at tt (1.2 V where a row is run at three supplies)
on this machine, with one ngspice thread a run.

| Bench | Seconds | Runs in CI |
|---|---|---|
| pump | 5.6 for one run | 9 |
| pump_mc | 5.3 for four samples on 8 cores | 40 |
| line | 4.6 for one run | 3 |
| recovery | 4.7 for one run | 9 |

The whole `signoff run signoff/pfd_cp.toml` took 37 s on 8 cores (4 min 15 s of CPU), and
`make opcheck` 12 s on 8 workers (20 runs).

`bash .ci/run` on a fresh clone of 33ffea0 with an empty HOME passed in 9 min 20 s on
8 cores, with 23 min 13 s of CPU, of which pytest took 2 min 10 s. The sizing runs its
curves one at a time, so it does not speed up with cores. CI was not timed on 2 cores.
With 23 min of CPU in all it cannot take much more than that there, inside the hour.
