v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p124 lab=IREF}
C {opin.sym} -400 -380 0 0 {name=p125 lab=PBIAS}
C {opin.sym} -400 -360 0 0 {name=p126 lab=CASCN}
C {opin.sym} -400 -340 0 0 {name=p127 lab=CASCP}
C {iopin.sym} -400 -320 0 0 {name=p128 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p129 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=CI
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
C {lab_pin.sym} 20 170 0 1 {name=l130 lab=IREF}
C {lab_pin.sym} -20 200 0 0 {name=l131 lab=CASCN}
C {lab_pin.sym} 20 230 0 1 {name=l132 lab=XI}
C {lab_pin.sym} 20 200 0 1 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MI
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
C {lab_pin.sym} 20 270 0 1 {name=l134 lab=XI}
C {lab_pin.sym} -20 300 0 0 {name=l135 lab=IREF}
C {lab_pin.sym} 20 330 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=CB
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
C {lab_pin.sym} 220 170 0 1 {name=l138 lab=PBIAS}
C {lab_pin.sym} 180 200 0 0 {name=l139 lab=CASCN}
C {lab_pin.sym} 220 230 0 1 {name=l140 lab=XB}
C {lab_pin.sym} 220 200 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 300 0 0 {name=MB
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
C {lab_pin.sym} 220 270 0 1 {name=l142 lab=XB}
C {lab_pin.sym} 180 300 0 0 {name=l143 lab=IREF}
C {lab_pin.sym} 220 330 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=CP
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
C {lab_pin.sym} 220 -170 0 1 {name=l146 lab=PBIAS}
C {lab_pin.sym} 180 -200 0 0 {name=l147 lab=CASCP}
C {lab_pin.sym} 220 -230 0 1 {name=l148 lab=XP}
C {lab_pin.sym} 220 -200 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=MP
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
C {lab_pin.sym} 220 -270 0 1 {name=l150 lab=XP}
C {lab_pin.sym} 180 -300 0 0 {name=l151 lab=PBIAS}
C {lab_pin.sym} 220 -330 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=NP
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
C {lab_pin.sym} 420 270 0 1 {name=l154 lab=CASCP}
C {lab_pin.sym} 380 300 0 0 {name=l155 lab=IREF}
C {lab_pin.sym} 420 330 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l157 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=PB
W="tcleval($sizes(bias_p_w))"
L="tcleval($sizes(bias_p_l))"
nf="tcleval($sizes(bias_p_nf))"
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
C {lab_pin.sym} 420 -270 0 1 {name=l158 lab=CASCP}
C {lab_pin.sym} 380 -300 0 0 {name=l159 lab=CASCP}
C {lab_pin.sym} 420 -330 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 420 -300 0 1 {name=l161 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -300 0 0 {name=PN
W="tcleval($sizes(bias_p_w))"
L="tcleval($sizes(bias_p_l))"
nf="tcleval($sizes(bias_p_nf))"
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
C {lab_pin.sym} 620 -270 0 1 {name=l162 lab=CASCN}
C {lab_pin.sym} 580 -300 0 0 {name=l163 lab=CASCP}
C {lab_pin.sym} 620 -330 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 300 0 0 {name=NB
W="tcleval($sizes(bias_n_w))"
L="tcleval($sizes(bias_n_l))"
nf="tcleval($sizes(bias_n_nf))"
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
C {lab_pin.sym} 620 270 0 1 {name=l166 lab=CASCN}
C {lab_pin.sym} 580 300 0 0 {name=l167 lab=CASCN}
C {lab_pin.sym} 620 330 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l169 lab=VSS}
