v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=DNB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=IREF}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=PBIAS}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=CASCN}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=CASCP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=CPOUT}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MU1
W="tcleval($sizes(mirror_p_w))"
L="tcleval($sizes(mirror_p_l))"
nf="tcleval($sizes(mirror_p_nf))"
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
C {lab_pin.sym} 20 -330 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l13 lab=PBIAS}
C {lab_pin.sym} 20 -270 0 1 {name=l14 lab=XU}
C {lab_pin.sym} 20 -300 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 0 {name=MU2
W="tcleval($sizes(mirror_p_w))"
L="tcleval($sizes(mirror_p_l))"
nf="tcleval($sizes(mirror_p_nf))"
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
C {lab_pin.sym} 140 -330 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 100 -300 0 0 {name=l17 lab=PBIAS}
C {lab_pin.sym} 140 -270 0 1 {name=l18 lab=XU}
C {lab_pin.sym} 140 -300 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MU3
W="tcleval($sizes(mirror_p_w))"
L="tcleval($sizes(mirror_p_l))"
nf="tcleval($sizes(mirror_p_nf))"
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
C {lab_pin.sym} 260 -330 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 220 -300 0 0 {name=l21 lab=PBIAS}
C {lab_pin.sym} 260 -270 0 1 {name=l22 lab=XU}
C {lab_pin.sym} 260 -300 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -300 0 0 {name=MU4
W="tcleval($sizes(mirror_p_w))"
L="tcleval($sizes(mirror_p_l))"
nf="tcleval($sizes(mirror_p_nf))"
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
C {lab_pin.sym} 380 -330 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 340 -300 0 0 {name=l25 lab=PBIAS}
C {lab_pin.sym} 380 -270 0 1 {name=l26 lab=XU}
C {lab_pin.sym} 380 -300 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=MU5
W="tcleval($sizes(mirror_p_w))"
L="tcleval($sizes(mirror_p_l))"
nf="tcleval($sizes(mirror_p_nf))"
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
C {lab_pin.sym} 500 -330 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 460 -300 0 0 {name=l29 lab=PBIAS}
C {lab_pin.sym} 500 -270 0 1 {name=l30 lab=XU}
C {lab_pin.sym} 500 -300 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=CU1
W="tcleval($sizes(cascode_p_w))"
L="tcleval($sizes(cascode_p_l))"
nf="tcleval($sizes(cascode_p_nf))"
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
C {lab_pin.sym} 20 -230 0 1 {name=l32 lab=XU}
C {lab_pin.sym} -20 -200 0 0 {name=l33 lab=CASCP}
C {lab_pin.sym} 20 -170 0 1 {name=l34 lab=SU}
C {lab_pin.sym} 20 -200 0 1 {name=l35 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -200 0 0 {name=CU2
W="tcleval($sizes(cascode_p_w))"
L="tcleval($sizes(cascode_p_l))"
nf="tcleval($sizes(cascode_p_nf))"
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
C {lab_pin.sym} 140 -230 0 1 {name=l36 lab=XU}
C {lab_pin.sym} 100 -200 0 0 {name=l37 lab=CASCP}
C {lab_pin.sym} 140 -170 0 1 {name=l38 lab=SU}
C {lab_pin.sym} 140 -200 0 1 {name=l39 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -200 0 0 {name=CU3
W="tcleval($sizes(cascode_p_w))"
L="tcleval($sizes(cascode_p_l))"
nf="tcleval($sizes(cascode_p_nf))"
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
C {lab_pin.sym} 260 -230 0 1 {name=l40 lab=XU}
C {lab_pin.sym} 220 -200 0 0 {name=l41 lab=CASCP}
C {lab_pin.sym} 260 -170 0 1 {name=l42 lab=SU}
C {lab_pin.sym} 260 -200 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -200 0 0 {name=CU4
W="tcleval($sizes(cascode_p_w))"
L="tcleval($sizes(cascode_p_l))"
nf="tcleval($sizes(cascode_p_nf))"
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
C {lab_pin.sym} 380 -230 0 1 {name=l44 lab=XU}
C {lab_pin.sym} 340 -200 0 0 {name=l45 lab=CASCP}
C {lab_pin.sym} 380 -170 0 1 {name=l46 lab=SU}
C {lab_pin.sym} 380 -200 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -200 0 0 {name=CU5
W="tcleval($sizes(cascode_p_w))"
L="tcleval($sizes(cascode_p_l))"
nf="tcleval($sizes(cascode_p_nf))"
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
C {lab_pin.sym} 500 -230 0 1 {name=l48 lab=XU}
C {lab_pin.sym} 460 -200 0 0 {name=l49 lab=CASCP}
C {lab_pin.sym} 500 -170 0 1 {name=l50 lab=SU}
C {lab_pin.sym} 500 -200 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MD1
W="tcleval($sizes(mirror_n_w))"
L="tcleval($sizes(mirror_n_l))"
nf="tcleval($sizes(mirror_n_nf))"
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
C {lab_pin.sym} 20 330 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l53 lab=IREF}
C {lab_pin.sym} 20 270 0 1 {name=l54 lab=XD}
C {lab_pin.sym} 20 300 0 1 {name=l55 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 300 0 0 {name=MD2
W="tcleval($sizes(mirror_n_w))"
L="tcleval($sizes(mirror_n_l))"
nf="tcleval($sizes(mirror_n_nf))"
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
C {lab_pin.sym} 140 330 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 100 300 0 0 {name=l57 lab=IREF}
C {lab_pin.sym} 140 270 0 1 {name=l58 lab=XD}
C {lab_pin.sym} 140 300 0 1 {name=l59 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 300 0 0 {name=MD3
W="tcleval($sizes(mirror_n_w))"
L="tcleval($sizes(mirror_n_l))"
nf="tcleval($sizes(mirror_n_nf))"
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
C {lab_pin.sym} 260 330 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 220 300 0 0 {name=l61 lab=IREF}
C {lab_pin.sym} 260 270 0 1 {name=l62 lab=XD}
C {lab_pin.sym} 260 300 0 1 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 300 0 0 {name=MD4
W="tcleval($sizes(mirror_n_w))"
L="tcleval($sizes(mirror_n_l))"
nf="tcleval($sizes(mirror_n_nf))"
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
C {lab_pin.sym} 380 330 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 340 300 0 0 {name=l65 lab=IREF}
C {lab_pin.sym} 380 270 0 1 {name=l66 lab=XD}
C {lab_pin.sym} 380 300 0 1 {name=l67 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 300 0 0 {name=MD5
W="tcleval($sizes(mirror_n_w))"
L="tcleval($sizes(mirror_n_l))"
nf="tcleval($sizes(mirror_n_nf))"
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
C {lab_pin.sym} 500 330 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 460 300 0 0 {name=l69 lab=IREF}
C {lab_pin.sym} 500 270 0 1 {name=l70 lab=XD}
C {lab_pin.sym} 500 300 0 1 {name=l71 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=CD1
W="tcleval($sizes(cascode_n_w))"
L="tcleval($sizes(cascode_n_l))"
nf="tcleval($sizes(cascode_n_nf))"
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
C {lab_pin.sym} 20 230 0 1 {name=l72 lab=XD}
C {lab_pin.sym} -20 200 0 0 {name=l73 lab=CASCN}
C {lab_pin.sym} 20 170 0 1 {name=l74 lab=SD}
C {lab_pin.sym} 20 200 0 1 {name=l75 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 200 0 0 {name=CD2
W="tcleval($sizes(cascode_n_w))"
L="tcleval($sizes(cascode_n_l))"
nf="tcleval($sizes(cascode_n_nf))"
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
C {lab_pin.sym} 140 230 0 1 {name=l76 lab=XD}
C {lab_pin.sym} 100 200 0 0 {name=l77 lab=CASCN}
C {lab_pin.sym} 140 170 0 1 {name=l78 lab=SD}
C {lab_pin.sym} 140 200 0 1 {name=l79 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=CD3
W="tcleval($sizes(cascode_n_w))"
L="tcleval($sizes(cascode_n_l))"
nf="tcleval($sizes(cascode_n_nf))"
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
C {lab_pin.sym} 260 230 0 1 {name=l80 lab=XD}
C {lab_pin.sym} 220 200 0 0 {name=l81 lab=CASCN}
C {lab_pin.sym} 260 170 0 1 {name=l82 lab=SD}
C {lab_pin.sym} 260 200 0 1 {name=l83 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 200 0 0 {name=CD4
W="tcleval($sizes(cascode_n_w))"
L="tcleval($sizes(cascode_n_l))"
nf="tcleval($sizes(cascode_n_nf))"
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
C {lab_pin.sym} 380 230 0 1 {name=l84 lab=XD}
C {lab_pin.sym} 340 200 0 0 {name=l85 lab=CASCN}
C {lab_pin.sym} 380 170 0 1 {name=l86 lab=SD}
C {lab_pin.sym} 380 200 0 1 {name=l87 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=CD5
W="tcleval($sizes(cascode_n_w))"
L="tcleval($sizes(cascode_n_l))"
nf="tcleval($sizes(cascode_n_nf))"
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
C {lab_pin.sym} 500 230 0 1 {name=l88 lab=XD}
C {lab_pin.sym} 460 200 0 0 {name=l89 lab=CASCN}
C {lab_pin.sym} 500 170 0 1 {name=l90 lab=SD}
C {lab_pin.sym} 500 200 0 1 {name=l91 lab=VSS}
C {gates/switch.sym} 800 -200 0 0 {name=XSU
size=switch
}
C {lab_pin.sym} 740 -220 0 0 {name=l92 lab=SU}
C {lab_pin.sym} 860 -220 0 1 {name=l93 lab=CPOUT}
C {lab_pin.sym} 740 -180 0 0 {name=l94 lab=UP}
C {lab_pin.sym} 860 -180 0 1 {name=l95 lab=UPB}
C {lab_pin.sym} 800 -260 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 800 -140 0 0 {name=l97 lab=VSS}
C {gates/switch.sym} 1000 -200 0 0 {name=XSUD
size=switch
}
C {lab_pin.sym} 940 -220 0 0 {name=l98 lab=SU}
C {lab_pin.sym} 1060 -220 0 1 {name=l99 lab=DUMMY}
C {lab_pin.sym} 940 -180 0 0 {name=l100 lab=UPB}
C {lab_pin.sym} 1060 -180 0 1 {name=l101 lab=UP}
C {lab_pin.sym} 1000 -260 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1000 -140 0 0 {name=l103 lab=VSS}
C {gates/switch.sym} 800 200 0 0 {name=XSD
size=switch
}
C {lab_pin.sym} 740 180 0 0 {name=l104 lab=SD}
C {lab_pin.sym} 860 180 0 1 {name=l105 lab=CPOUT}
C {lab_pin.sym} 740 220 0 0 {name=l106 lab=DN}
C {lab_pin.sym} 860 220 0 1 {name=l107 lab=DNB}
C {lab_pin.sym} 800 140 0 0 {name=l108 lab=VDD}
C {lab_pin.sym} 800 260 0 0 {name=l109 lab=VSS}
C {gates/switch.sym} 1000 200 0 0 {name=XSDD
size=switch
}
C {lab_pin.sym} 940 180 0 0 {name=l110 lab=SD}
C {lab_pin.sym} 1060 180 0 1 {name=l111 lab=DUMMY}
C {lab_pin.sym} 940 220 0 0 {name=l112 lab=DNB}
C {lab_pin.sym} 1060 220 0 1 {name=l113 lab=DN}
C {lab_pin.sym} 1000 140 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1000 260 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 -60 0 0 {name=RT
L="tcleval($sizes(res_l))"
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1300 -90 0 0 {name=l116 lab=VDD}
C {lab_pin.sym} 1300 -30 0 0 {name=l117 lab=DUMMY}
C {lab_pin.sym} 1280 -60 0 0 {name=l118 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 60 0 0 {name=RB
L="tcleval($sizes(res_l))"
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1300 30 0 0 {name=l119 lab=DUMMY}
C {lab_pin.sym} 1300 90 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1280 60 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 0 0 0 {name=CDUM
model=cap_mim_m3_1
W="tcleval($sizes(cap_w))"
L="tcleval($sizes(cap_l))"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 1450 -30 0 0 {name=l122 lab=DUMMY}
C {lab_pin.sym} 1450 30 0 0 {name=l123 lab=VSS}
