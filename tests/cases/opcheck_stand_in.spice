* Stand-in block for the operating-point check tests, on the kit's lvt devices

* 10 uA diode at NBIAS, and a diode of an eighth of its width at CASCN fed through a pfet mirror
.subckt opcheck_bias NBIAS CASCN VDD VSS
XD NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
XM PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
XPD PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1
XPM CASCN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1
XC CASCN CASCN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
.ends opcheck_bias

* 20 uA cascoded sink, steered to OUT or DUMMY
.subckt opcheck_sink OUT DUMMY EN ENB NBIAS CASCN VSS
XS MID NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1
XC D CASCN MID VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=1
XON OUT EN D VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
XOFF DUMMY ENB D VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1
.ends opcheck_sink

* five-transistor nfet-input follower with a 10 uA tail
.subckt opcheck_follower INP OUT NBIAS VDD VSS
XT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
XI1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1
XI2 OUT OUT TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1
XL1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XL2 OUT D1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
.ends opcheck_follower

* complementary input stage, an nfet pair and a pfet pair with 10 uA tails and diode loads.
* Both gates of each pair sit on INP, as a follower's do at its common mode.
.subckt opcheck_complementary INP NBIAS VDD VSS
XB PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
XPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1
XNT NTAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
XN1 ND1 INP NTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1
XN2 ND2 INP NTAIL VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=1
XNL1 ND1 ND1 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XNL2 ND2 ND2 VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1
XPT PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1
XP1 PD1 INP PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=1
XP2 PD2 INP PTAIL VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 nf=1
XPL1 PD1 PD1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
XPL2 PD2 PD2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1
.ends opcheck_complementary

* ideal follower 3 mV above its input, its output an inner node as the pump's dummy node is
.subckt opcheck_offset INP
E1 MID 0 INP 0 1
V1 OUT MID 3m
R1 OUT 0 1meg
.ends opcheck_offset
