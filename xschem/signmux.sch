v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {gates/mux2.sym} 0 -160 0 0 {name=XMUX_UP size=logic}
C {ipin.sym} -60 -180 0 0 {name=p1 lab=UPI}
C {lab_pin.sym} -60 -140 0 0 {name=l2 lab=DNI}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=SIGN}
C {lab_pin.sym} 60 -160 0 1 {name=l4 lab=UP_SELECTED}
C {lab_pin.sym} 0 -220 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l6 lab=VSS}
C {gates/inv.sym} 400 -160 0 0 {name=XUPB size=driver}
C {lab_pin.sym} 360 -160 0 0 {name=l7 lab=UP_SELECTED}
C {opin.sym} 440 -160 0 0 {name=p8 lab=UPB}
C {lab_pin.sym} 400 -200 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 400 -120 0 0 {name=l10 lab=VSS}
C {gates/inv.sym} 700 -160 0 0 {name=XUP size=driver}
C {lab_pin.sym} 660 -160 0 0 {name=l11 lab=UPB}
C {opin.sym} 740 -160 0 0 {name=p12 lab=UP}
C {lab_pin.sym} 700 -200 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 700 -120 0 0 {name=l14 lab=VSS}
C {gates/mux2.sym} 0 160 0 0 {name=XMUX_DN size=logic}
C {lab_pin.sym} -60 140 0 0 {name=l15 lab=DNI}
C {lab_pin.sym} -60 180 0 0 {name=l16 lab=UPI}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=SIGN}
C {lab_pin.sym} 60 160 0 1 {name=l18 lab=DN_SELECTED}
C {lab_pin.sym} 0 100 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=VSS}
C {gates/inv.sym} 400 160 0 0 {name=XDNB size=driver}
C {lab_pin.sym} 360 160 0 0 {name=l21 lab=DN_SELECTED}
C {opin.sym} 440 160 0 0 {name=p22 lab=DNB}
C {lab_pin.sym} 400 120 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 400 200 0 0 {name=l24 lab=VSS}
C {gates/inv.sym} 700 160 0 0 {name=XDN size=driver}
C {lab_pin.sym} 660 160 0 0 {name=l25 lab=DNB}
C {opin.sym} 740 160 0 0 {name=p26 lab=DN}
C {lab_pin.sym} 700 120 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l28 lab=VSS}
C {ipin.sym} -300 -380 0 0 {name=p29 lab=DNI}
C {ipin.sym} -300 -350 0 0 {name=p30 lab=SIGN}
C {iopin.sym} -300 -320 0 1 {name=p31 lab=VDD}
C {iopin.sym} -300 -290 0 1 {name=p32 lab=VSS}
T {Sign multiplexer} -300 -480 0 0 0.6 0.6 {}
T {SIGN low passes UPI to UP and DNI to DN, SIGN high swaps them.
Both muxes carry both inputs, so UP and DN see the same gates either way.} -300 -440 0 0 0.3 0.3 {}
