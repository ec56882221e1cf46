v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1200 -440 1060 -440 {}
C {lab_pin.sym} -1200 -440 0 0 {name=l1 lab=VDD}
N -1200 440 1060 440 {}
C {lab_pin.sym} -1200 440 0 0 {name=l2 lab=VSS}
C {ipin.sym} -1180 -640 0 0 {name=p1 lab=IN}
C {opin.sym} -1180 -620 0 0 {name=p2 lab=OUT}
C {iopin.sym} -1180 -600 0 0 {name=p3 lab=IREF}
C {ipin.sym} -1180 -580 0 0 {name=p4 lab=PBIAS}
C {ipin.sym} -1180 -560 0 0 {name=p5 lab=CASCN}
C {ipin.sym} -1180 -540 0 0 {name=p6 lab=CASCP}
C {iopin.sym} -1180 -520 0 0 {name=p7 lab=VDD}
C {iopin.sym} -1180 -500 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1100 -360 0 0 {name=BNF
W="tcleval($sizes(fol_feed_p_w))"
L="tcleval($sizes(fol_feed_p_l))"
nf="tcleval($sizes(fol_feed_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1100 360 0 0 {name=BN
W="tcleval($sizes(fol_bias_n_w))"
L="tcleval($sizes(fol_bias_n_l))"
nf="tcleval($sizes(fol_bias_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -1080 -440 -1080 -390 {}
N -1080 -330 -1080 300 {}
N -1080 300 -1080 330 {}
N -1120 360 -1120 300 {}
N -1120 300 -1080 300 {}
N -1080 390 -1080 440 {}
C {lab_pin.sym} -1120 -360 0 0 {name=l3 lab=PBIAS}
N -1080 -360 -1020 -360 {}
C {lab_pin.sym} -1020 -360 0 1 {name=l4 lab=VDD}
N -1080 360 -1020 360 {}
C {lab_pin.sym} -1020 360 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -900 -360 0 0 {name=BP
W="tcleval($sizes(fol_bias_p_w))"
L="tcleval($sizes(fol_bias_p_l))"
nf="tcleval($sizes(fol_bias_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -900 360 0 0 {name=BPF
W="tcleval($sizes(fol_feed_n_w))"
L="tcleval($sizes(fol_feed_n_l))"
nf="tcleval($sizes(fol_feed_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -880 -440 -880 -390 {}
N -880 -330 -880 -300 {}
N -880 -300 -880 330 {}
N -920 -360 -920 -300 {}
N -920 -300 -880 -300 {}
N -880 390 -880 440 {}
C {lab_pin.sym} -920 360 0 0 {name=l6 lab=IREF}
N -880 -360 -820 -360 {}
C {lab_pin.sym} -820 -360 0 1 {name=l7 lab=VDD}
N -880 360 -820 360 {}
C {lab_pin.sym} -820 360 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -620 -360 0 0 {name=TP
W="tcleval($sizes(fol_tail_p_w))"
L="tcleval($sizes(fol_tail_p_l))"
nf="tcleval($sizes(fol_tail_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -600 -440 -600 -390 {}
N -600 -360 -540 -360 {}
C {lab_pin.sym} -540 -360 0 1 {name=l9 lab=VDD}
N -880 -300 -700 -300 {}
N -700 -300 -700 -360 {}
N -700 -360 -640 -360 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -780 -200 0 0 {name=P1
W="tcleval($sizes(fol_pair_p_w))"
L="tcleval($sizes(fol_pair_p_l))"
nf="tcleval($sizes(fol_pair_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -420 -200 0 1 {name=P2
W="tcleval($sizes(fol_pair_p_w))"
L="tcleval($sizes(fol_pair_p_l))"
nf="tcleval($sizes(fol_pair_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N -600 -330 -600 -260 {}
N -760 -230 -760 -260 {}
N -760 -260 -600 -260 {}
N -600 -260 -440 -260 {}
N -440 -260 -440 -230 {}
C {lab_pin.sym} -800 -200 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} -400 -200 0 1 {name=l11 lab=IN}
N -760 -200 -700 -200 {}
C {lab_pin.sym} -700 -200 0 1 {name=l12 lab=VDD}
N -440 -200 -500 -200 {}
C {lab_pin.sym} -500 -200 0 0 {name=l13 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 360 0 0 {name=TN
W="tcleval($sizes(fol_tail_n_w))"
L="tcleval($sizes(fol_tail_n_l))"
nf="tcleval($sizes(fol_tail_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -380 390 -380 440 {}
N -380 360 -320 360 {}
C {lab_pin.sym} -320 360 0 1 {name=l14 lab=VSS}
N -1080 300 -440 300 {}
N -440 300 -440 360 {}
N -440 360 -420 360 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -560 200 0 0 {name=N1
W="tcleval($sizes(fol_pair_n_w))"
L="tcleval($sizes(fol_pair_n_l))"
nf="tcleval($sizes(fol_pair_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 200 0 1 {name=N2
W="tcleval($sizes(fol_pair_n_w))"
L="tcleval($sizes(fol_pair_n_l))"
nf="tcleval($sizes(fol_pair_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N -380 330 -380 260 {}
N -540 230 -540 260 {}
N -540 260 -380 260 {}
N -380 260 -220 260 {}
N -220 260 -220 230 {}
C {lab_pin.sym} -580 200 0 0 {name=l15 lab=OUT}
C {lab_pin.sym} -180 200 0 1 {name=l16 lab=IN}
N -540 200 -480 200 {}
C {lab_pin.sym} -480 200 0 1 {name=l17 lab=VSS}
N -220 200 -280 200 {}
C {lab_pin.sym} -280 200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -360 0 1 {name=F1
W="tcleval($sizes(fol_fold_w))"
L="tcleval($sizes(fol_fold_l))"
nf="tcleval($sizes(fol_fold_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -360 0 0 {name=F2
W="tcleval($sizes(fol_fold_w))"
L="tcleval($sizes(fol_fold_l))"
nf="tcleval($sizes(fol_fold_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -200 0 1 {name=C1
W="tcleval($sizes(fol_casc_p_w))"
L="tcleval($sizes(fol_casc_p_l))"
nf="tcleval($sizes(fol_casc_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -200 0 0 {name=C2
W="tcleval($sizes(fol_casc_p_w))"
L="tcleval($sizes(fol_casc_p_l))"
nf="tcleval($sizes(fol_casc_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 140 0 1 {name=K1
W="tcleval($sizes(fol_casc_n_w))"
L="tcleval($sizes(fol_casc_n_l))"
nf="tcleval($sizes(fol_casc_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 140 0 0 {name=K2
W="tcleval($sizes(fol_casc_n_w))"
L="tcleval($sizes(fol_casc_n_l))"
nf="tcleval($sizes(fol_casc_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 20 360 0 1 {name=S1
W="tcleval($sizes(fol_sink_w))"
L="tcleval($sizes(fol_sink_l))"
nf="tcleval($sizes(fol_sink_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 360 0 0 {name=S2
W="tcleval($sizes(fol_sink_w))"
L="tcleval($sizes(fol_sink_l))"
nf="tcleval($sizes(fol_sink_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 0 -440 0 -390 {}
N 0 -330 0 -300 {}
N 0 -300 0 -230 {}
N 0 -170 0 -40 {}
N 0 -40 0 110 {}
N 0 170 0 260 {}
N 0 260 0 330 {}
N 0 390 0 440 {}
C {lab_pin.sym} 40 -360 0 1 {name=l19 lab=PBIAS}
C {lab_pin.sym} 40 -200 0 1 {name=l20 lab=CASCP}
C {lab_pin.sym} 40 140 0 1 {name=l21 lab=CASCN}
N 0 -360 -60 -360 {}
C {lab_pin.sym} -60 -360 0 0 {name=l22 lab=VDD}
N 0 -200 -60 -200 {}
C {lab_pin.sym} -60 -200 0 0 {name=l23 lab=VDD}
N 0 140 -60 140 {}
C {lab_pin.sym} -60 140 0 0 {name=l24 lab=VSS}
N 0 360 -60 360 {}
C {lab_pin.sym} -60 360 0 0 {name=l25 lab=VSS}
N 600 -440 600 -390 {}
N 600 -330 600 -280 {}
N 600 -280 600 -230 {}
N 600 -170 600 -40 {}
N 600 -40 600 110 {}
N 600 170 600 300 {}
N 600 300 600 330 {}
N 600 390 600 440 {}
C {lab_pin.sym} 560 -360 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 560 -200 0 0 {name=l27 lab=CASCP}
C {lab_pin.sym} 560 140 0 0 {name=l28 lab=CASCN}
N 600 -360 660 -360 {}
C {lab_pin.sym} 660 -360 0 1 {name=l29 lab=VDD}
N 600 -200 660 -200 {}
C {lab_pin.sym} 660 -200 0 1 {name=l30 lab=VDD}
N 600 140 660 140 {}
C {lab_pin.sym} 660 140 0 1 {name=l31 lab=VSS}
N 600 360 660 360 {}
C {lab_pin.sym} 660 360 0 1 {name=l32 lab=VSS}
N 40 360 300 360 {}
N 300 360 560 360 {}
N 0 -40 300 -40 {}
N 300 -40 300 360 {}
N -540 170 -540 -120 {}
N -540 -120 -160 -120 {}
N -160 -120 -160 -300 {}
N -160 -300 0 -300 {}
N -220 170 -220 -80 {}
N -220 -80 -120 -80 {}
N -120 -80 -120 -280 {}
N -120 -280 600 -280 {}
N -760 -170 -760 20 {}
N -760 20 -160 20 {}
N -160 20 -160 260 {}
N -160 260 0 260 {}
N -440 -170 -440 60 {}
N -440 60 -120 60 {}
N -120 60 -120 300 {}
N -120 300 600 300 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -360 0 0 {name=MO
W="tcleval($sizes(fol_out_p_w))"
L="tcleval($sizes(fol_out_p_l))"
nf="tcleval($sizes(fol_out_p_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 360 0 0 {name=MS
W="tcleval($sizes(fol_out_n_w))"
L="tcleval($sizes(fol_out_n_l))"
nf="tcleval($sizes(fol_out_n_nf))"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 800 -440 800 -390 {}
N 800 390 800 440 {}
N 800 -330 800 0 {}
N 800 0 800 120 {}
N 800 120 800 330 {}
N 800 -360 860 -360 {}
C {lab_pin.sym} 860 -360 0 1 {name=l33 lab=VDD}
N 800 360 860 360 {}
C {lab_pin.sym} 860 360 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 760 360 0 0 {name=l35 lab=IREF}
N 600 -40 700 -40 {}
N 700 -40 700 -360 {}
N 700 -360 760 -360 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 60 0 0 {name=CC
model=cap_mim_m3_1
W="tcleval($sizes(fol_cc_w))"
L="tcleval($sizes(fol_cc_l))"
MF=1
spiceprefix=X
}
N 700 -40 700 30 {}
N 700 90 700 120 {}
N 700 120 800 120 {}
N 800 0 920 0 {}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=OUT}
T {Dummy-node driver} -1200 -900 0 0 0.6 0.6 {}
T {A unity-gain follower from CPOUT to the dummy node. The nfet and pfet input pairs hand over near mid-supply,
so one of the two tails is saturated over the whole output range. Their currents are summed in a folded
cascode whose nfet mirror S1, S2 turns the difference into the gate drive of MO, and MS sinks a fixed current.
CC splits the poles against the dummy-node capacitor.} -1200 -840 0 0 0.3 0.3 {}
