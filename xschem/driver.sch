v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 0 -140 0 {}
N -140 0 -140 -120 {}
N -140 -120 -80 -120 {}
N -80 -120 -80 -140 {}
N -80 -140 -60 -140 {}
N -80 -120 -80 -100 {}
N -80 -100 -60 -100 {}
N -140 0 -140 120 {}
N -140 120 -40 120 {}
N -20 -60 20 -60 {}
N 60 -120 160 -120 {}
N 240 -120 360 -120 {}
N 440 -120 480 -120 {}
N 480 -120 680 -120 {}
N 680 -120 760 -120 {}
N 840 -120 880 -120 {}
N 880 -120 1080 -120 {}
N 1080 -120 1160 -120 {}
N 1240 -120 1320 -120 {}
N 40 120 160 120 {}
N 240 120 360 120 {}
N 440 120 480 120 {}
N 480 120 680 120 {}
N 680 120 760 120 {}
N 840 120 880 120 {}
N 880 120 1080 120 {}
N 1080 120 1160 120 {}
N 1240 120 1320 120 {}
N 480 -120 480 -40 {}
N 480 40 480 120 {}
N 680 120 680 40 {}
N 680 -40 680 -120 {}
N 880 -120 880 -40 {}
N 880 40 880 120 {}
N 1080 120 1080 40 {}
N 1080 -40 1080 -120 {}
C {gates/mux2.sym} 0 -120 0 0 {name=XSPLIT_T size=logic}
C {gates/inv.sym} 0 120 2 1 {name=XSPLIT_C size=logic}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=VDD}
C {gates/inv.sym} 200 -120 0 0 {name=XT1 size=drive1}
C {gates/inv.sym} 400 -120 0 0 {name=XT2 size=drive2}
C {gates/inv.sym} 800 -120 0 0 {name=XT3 size=drive3}
C {gates/inv.sym} 1200 -120 0 0 {name=XT4 size=drive4}
C {gates/inv.sym} 200 120 2 1 {name=XC1 size=drive1}
C {gates/inv.sym} 400 120 2 1 {name=XC2 size=drive2}
C {gates/inv.sym} 800 120 2 1 {name=XC3 size=drive3}
C {gates/inv.sym} 1200 120 2 1 {name=XC4 size=drive4}
C {lab_wire.sym} 110 -120 0 0 {name=l4 lab=T0}
C {lab_wire.sym} 290 -120 0 0 {name=l5 lab=T1}
C {lab_wire.sym} 600 -120 0 0 {name=l6 lab=T2}
C {lab_wire.sym} 1000 -120 0 0 {name=l7 lab=T3}
C {opin.sym} 1320 -120 0 0 {name=p8 lab=T}
C {lab_wire.sym} 90 120 0 0 {name=l9 lab=C0}
C {lab_wire.sym} 290 120 0 0 {name=l10 lab=C1}
C {lab_wire.sym} 600 120 0 0 {name=l11 lab=C2}
C {lab_wire.sym} 1000 120 0 0 {name=l12 lab=C3}
C {opin.sym} 1320 120 0 0 {name=p13 lab=C}
C {gates/inv.sym} 480 0 3 1 {name=XK1 size=keep2}
C {gates/inv.sym} 680 0 1 1 {name=XK2 size=keep2}
C {gates/inv.sym} 880 0 3 1 {name=XK3 size=keep3}
C {gates/inv.sym} 1080 0 1 1 {name=XK4 size=keep3}
C {lab_pin.sym} 0 160 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 0 80 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 200 -160 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 200 -80 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 400 -160 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 400 -80 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 800 -160 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 800 -80 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1200 -160 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1200 -80 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 200 160 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 200 80 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 400 160 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 400 80 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 800 160 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 800 80 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1200 160 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1200 80 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 640 0 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 840 0 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1040 0 0 0 {name=l39 lab=VSS}
C {iopin.sym} -280 -300 0 1 {name=p40 lab=VDD}
C {iopin.sym} -280 -270 0 1 {name=p41 lab=VSS}
T {Switch driver} -300 -420 0 0 0.6 0.6 {}
T {IN drives T and its complement C through two chains of four inverters. XSPLIT_T is a
pass gate held on, whose delay stands against that of XSPLIT_C. The keepers XK1 to XK4
pull the edges of the two chains together.} -300 -380 0 0 0.3 0.3 {}
