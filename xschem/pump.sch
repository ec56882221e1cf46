v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -40 -640 20 -640 {}
N 20 -640 240 -640 {}
N 240 -640 460 -640 {}
N 460 -640 680 -640 {}
N 680 -640 900 -640 {}
N 20 -640 20 -590 {}
N 240 -640 240 -590 {}
N 460 -640 460 -590 {}
N 680 -640 680 -590 {}
N 900 -640 900 -590 {}
N 20 -560 140 -560 {}
N -20 -560 -20 -520 {}
N 240 -560 360 -560 {}
N 200 -560 200 -520 {}
N 460 -560 580 -560 {}
N 420 -560 420 -520 {}
N 680 -560 800 -560 {}
N 640 -560 640 -520 {}
N 900 -560 1020 -560 {}
N 860 -560 860 -520 {}
N -200 -520 -20 -520 {}
N -20 -520 200 -520 {}
N 200 -520 420 -520 {}
N 420 -520 640 -520 {}
N 640 -520 860 -520 {}
N 20 -530 20 -480 {}
N 240 -530 240 -480 {}
N 460 -530 460 -480 {}
N 680 -530 680 -480 {}
N 900 -530 900 -480 {}
N 20 -480 240 -480 {}
N 240 -480 460 -480 {}
N 460 -480 680 -480 {}
N 680 -480 900 -480 {}
N 20 -480 20 -430 {}
N 240 -480 240 -430 {}
N 460 -480 460 -430 {}
N 680 -480 680 -430 {}
N 900 -480 900 -430 {}
N 20 -400 140 -400 {}
N -20 -400 -20 -360 {}
N 240 -400 360 -400 {}
N 200 -400 200 -360 {}
N 460 -400 580 -400 {}
N 420 -400 420 -360 {}
N 680 -400 800 -400 {}
N 640 -400 640 -360 {}
N 900 -400 1020 -400 {}
N 860 -400 860 -360 {}
N -200 -360 -20 -360 {}
N -20 -360 200 -360 {}
N 200 -360 420 -360 {}
N 420 -360 640 -360 {}
N 640 -360 860 -360 {}
N 20 -370 20 -320 {}
N 240 -370 240 -320 {}
N 460 -370 460 -320 {}
N 680 -370 680 -320 {}
N 900 -370 900 -320 {}
N 20 -320 240 -320 {}
N 240 -320 460 -320 {}
N 460 -320 680 -320 {}
N 680 -320 900 -320 {}
N 460 -320 460 -240 {}
N 400 -240 460 -240 {}
N 460 -240 520 -240 {}
N -40 640 20 640 {}
N 20 640 240 640 {}
N 240 640 460 640 {}
N 460 640 680 640 {}
N 680 640 900 640 {}
N 20 590 20 640 {}
N 240 590 240 640 {}
N 460 590 460 640 {}
N 680 590 680 640 {}
N 900 590 900 640 {}
N 20 560 140 560 {}
N -20 560 -20 520 {}
N 240 560 360 560 {}
N 200 560 200 520 {}
N 460 560 580 560 {}
N 420 560 420 520 {}
N 680 560 800 560 {}
N 640 560 640 520 {}
N 900 560 1020 560 {}
N 860 560 860 520 {}
N -200 520 -20 520 {}
N -20 520 200 520 {}
N 200 520 420 520 {}
N 420 520 640 520 {}
N 640 520 860 520 {}
N 20 480 20 530 {}
N 240 480 240 530 {}
N 460 480 460 530 {}
N 680 480 680 530 {}
N 900 480 900 530 {}
N 20 480 240 480 {}
N 240 480 460 480 {}
N 460 480 680 480 {}
N 680 480 900 480 {}
N 20 430 20 480 {}
N 240 430 240 480 {}
N 460 430 460 480 {}
N 680 430 680 480 {}
N 900 430 900 480 {}
N 20 400 140 400 {}
N -20 400 -20 360 {}
N 240 400 360 400 {}
N 200 400 200 360 {}
N 460 400 580 400 {}
N 420 400 420 360 {}
N 680 400 800 400 {}
N 640 400 640 360 {}
N 900 400 1020 400 {}
N 860 400 860 360 {}
N -200 360 -20 360 {}
N -20 360 200 360 {}
N 200 360 420 360 {}
N 420 360 640 360 {}
N 640 360 860 360 {}
N 20 320 20 370 {}
N 240 320 240 370 {}
N 460 320 460 370 {}
N 680 320 680 370 {}
N 900 320 900 370 {}
N 20 320 240 320 {}
N 240 320 460 320 {}
N 460 320 680 320 {}
N 680 320 900 320 {}
N 460 320 460 240 {}
N 400 240 460 240 {}
N 460 240 520 240 {}
N 340 -280 340 -300 {}
N 340 -160 340 -140 {}
N 580 -280 580 -300 {}
N 580 -160 580 -140 {}
N 340 280 340 300 {}
N 340 160 340 140 {}
N 580 280 580 300 {}
N 580 160 580 140 {}
N 280 -240 200 -240 {}
N 200 -240 200 -60 {}
N 200 -60 200 0 {}
N 200 0 200 240 {}
N 200 240 280 240 {}
N -200 0 200 0 {}
N 640 -240 720 -240 {}
N 720 -240 720 -60 {}
N 720 -60 720 0 {}
N 720 0 720 240 {}
N 720 240 640 240 {}
N 200 -60 360 -60 {}
N 560 -60 720 -60 {}
N 720 0 840 0 {}
C {ipin.sym} -240 -800 0 0 {name=p1 lab=UP}
C {ipin.sym} -240 -770 0 0 {name=p2 lab=UPB}
C {ipin.sym} -240 -740 0 0 {name=p3 lab=DN}
C {ipin.sym} -240 -710 0 0 {name=p4 lab=DNB}
C {iopin.sym} -200 520 0 1 {name=p5 lab=IREF}
C {iopin.sym} -200 -520 0 1 {name=p6 lab=PBIAS}
C {iopin.sym} -200 360 0 1 {name=p7 lab=CASCN}
C {iopin.sym} -200 -360 0 1 {name=p8 lab=CASCP}
C {iopin.sym} -200 0 0 1 {name=p9 lab=CPOUT}
C {iopin.sym} -300 -680 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 -650 0 1 {name=p11 lab=VSS}
C {lab_pin.sym} -40 -640 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -560 0 0 {name=MU1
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
C {lab_pin.sym} 140 -560 0 1 {name=l13 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -560 0 0 {name=MU2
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
C {lab_pin.sym} 360 -560 0 1 {name=l14 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -560 0 0 {name=MU3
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
C {lab_pin.sym} 580 -560 0 1 {name=l15 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -560 0 0 {name=MU4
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
C {lab_pin.sym} 800 -560 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -560 0 0 {name=MU5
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
C {lab_pin.sym} 1020 -560 0 1 {name=l17 lab=VDD}
C {lab_wire.sym} 130 -480 0 0 {name=l18 lab=XU}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=CU1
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
C {lab_pin.sym} 140 -400 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 -400 0 0 {name=CU2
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
C {lab_pin.sym} 360 -400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -400 0 0 {name=CU3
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
C {lab_pin.sym} 580 -400 0 1 {name=l21 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 -400 0 0 {name=CU4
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
C {lab_pin.sym} 800 -400 0 1 {name=l22 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -400 0 0 {name=CU5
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
C {lab_pin.sym} 1020 -400 0 1 {name=l23 lab=VDD}
C {lab_wire.sym} 130 -320 0 0 {name=l24 lab=SU}
C {lab_pin.sym} -40 640 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 560 0 0 {name=MD1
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
C {lab_pin.sym} 140 560 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 560 0 0 {name=MD2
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
C {lab_pin.sym} 360 560 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 560 0 0 {name=MD3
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
C {lab_pin.sym} 580 560 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 560 0 0 {name=MD4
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
C {lab_pin.sym} 800 560 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 560 0 0 {name=MD5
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
C {lab_pin.sym} 1020 560 0 1 {name=l30 lab=VSS}
C {lab_wire.sym} 130 480 0 0 {name=l31 lab=XD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=CD1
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
C {lab_pin.sym} 140 400 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 400 0 0 {name=CD2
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
C {lab_pin.sym} 360 400 0 1 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 400 0 0 {name=CD3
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
C {lab_pin.sym} 580 400 0 1 {name=l34 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 400 0 0 {name=CD4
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
C {lab_pin.sym} 800 400 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 400 0 0 {name=CD5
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
C {lab_pin.sym} 1020 400 0 1 {name=l36 lab=VSS}
C {lab_wire.sym} 130 320 0 0 {name=l37 lab=SD}
C {gates/switch.sym} 340 -220 0 1 {name=XSU
size=switch
}
C {lab_pin.sym} 400 -200 0 1 {name=l38 lab=UP}
C {lab_pin.sym} 280 -200 0 0 {name=l39 lab=UPB}
C {lab_pin.sym} 340 -300 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 340 -140 0 0 {name=l41 lab=VSS}
C {gates/switch.sym} 580 -220 0 0 {name=XSUD
size=switch
}
C {lab_pin.sym} 520 -200 0 0 {name=l42 lab=UPB}
C {lab_pin.sym} 640 -200 0 1 {name=l43 lab=UP}
C {lab_pin.sym} 580 -300 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 580 -140 0 1 {name=l45 lab=VSS}
C {gates/switch.sym} 340 220 2 0 {name=XSD
size=switch
}
C {lab_pin.sym} 400 200 0 1 {name=l46 lab=DN}
C {lab_pin.sym} 280 200 0 0 {name=l47 lab=DNB}
C {lab_pin.sym} 340 300 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 340 140 0 0 {name=l49 lab=VSS}
C {gates/switch.sym} 580 220 2 1 {name=XSDD
size=switch
}
C {lab_pin.sym} 520 200 0 0 {name=l50 lab=DNB}
C {lab_pin.sym} 640 200 0 1 {name=l51 lab=DN}
C {lab_pin.sym} 580 300 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 580 140 0 1 {name=l53 lab=VSS}
C {follower.sym} 460 0 0 0 {name=XFOL}
C {lab_wire.sym} 640 -60 0 0 {name=l54 lab=DUMMY}
C {lab_pin.sym} 360 -20 0 0 {name=l55 lab=IREF}
C {lab_pin.sym} 360 0 0 0 {name=l56 lab=PBIAS}
C {lab_pin.sym} 360 20 0 0 {name=l57 lab=CASCN}
C {lab_pin.sym} 360 40 0 0 {name=l58 lab=CASCP}
C {lab_pin.sym} 420 -100 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 420 100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 30 0 0 {name=CDUM
model=cap_mim_m3_1
W="tcleval($sizes(cap_w))"
L="tcleval($sizes(cap_l))"
MF=1
spiceprefix=X
}
C {lab_pin.sym} 840 60 0 0 {name=l61 lab=VSS}
T {Charge pump} -300 -980 0 0 0.6 0.6 {}
T {The UP source is five units of the PBIAS mirror and the DN sink five units of the IREF
mirror, each unit under its own cascode. Each switch pair steers its current to CPOUT or to
the dummy node. XFOL drives the dummy node from CPOUT, and CDUM holds it while the switches
change over.} -300 -940 0 0 0.3 0.3 {}
