v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1100 -20 -1000 -20 {}
N -1100 20 -1000 20 {}
N -1100 160 -720 160 {}
N -720 160 -720 60 {}
N -720 60 -700 60 {}
N -800 -20 -700 -20 {}
N -800 20 -700 20 {}
N -500 0 -460 0 {}
N -460 0 -460 -140 {}
N -460 -140 -400 -140 {}
N -500 40 -440 40 {}
N -440 40 -440 140 {}
N -440 140 -400 140 {}
N -200 -160 -60 -160 {}
N -60 -160 -60 -50 {}
N -60 -50 100 -50 {}
N -200 -120 -100 -120 {}
N -100 -120 -100 -10 {}
N -100 -10 100 -10 {}
N -200 120 -100 120 {}
N -100 120 -100 30 {}
N -100 30 100 30 {}
N -200 160 -60 160 {}
N -60 160 -60 70 {}
N -60 70 100 70 {}
N -1100 270 -380 270 {}
N -380 270 -30 270 {}
N -30 270 -30 110 {}
N -30 110 100 110 {}
N -380 270 -380 340 {}
N -380 340 -350 340 {}
N -150 340 0 340 {}
N 0 340 0 150 {}
N 0 150 100 150 {}
N -150 380 30 380 {}
N 30 380 30 190 {}
N 30 190 100 190 {}
N -150 420 60 420 {}
N 60 420 60 230 {}
N 60 230 100 230 {}
N 300 -50 400 -50 {}
C {pfd.sym} -900 0 0 0 {name=XPFD}
C {signmux.sym} -600 20 0 0 {name=XMUX}
C {driver.sym} -300 -140 0 0 {name=XDRV_UP}
C {driver.sym} -300 140 0 0 {name=XDRV_DN}
C {bias.sym} -250 400 0 0 {name=XBIAS}
C {pump.sym} 200 100 0 0 {name=XPUMP}
C {ipin.sym} -1100 -20 0 0 {name=p1 lab=REF}
C {ipin.sym} -1100 20 0 0 {name=p2 lab=DIV}
C {ipin.sym} -1100 160 0 0 {name=p3 lab=SIGN}
C {lab_wire.sym} -720 -20 0 0 {name=l4 lab=UPI}
C {lab_wire.sym} -720 20 0 0 {name=l5 lab=DNI}
C {lab_wire.sym} -410 -140 0 0 {name=l6 lab=UPS}
C {lab_wire.sym} -410 140 0 0 {name=l7 lab=DNS}
C {lab_wire.sym} -150 -160 0 0 {name=l8 lab=UP}
C {lab_wire.sym} -150 -120 0 0 {name=l9 lab=UPB}
C {lab_wire.sym} -150 120 0 0 {name=l10 lab=DN}
C {lab_wire.sym} -150 160 0 0 {name=l11 lab=DNB}
C {iopin.sym} -1100 270 0 1 {name=p12 lab=IREF}
C {lab_wire.sym} -20 340 0 0 {name=l13 lab=PBIAS}
C {lab_wire.sym} 10 380 0 0 {name=l14 lab=CASCN}
C {lab_wire.sym} 40 420 0 0 {name=l15 lab=CASCP}
C {iopin.sym} 400 -50 0 0 {name=p16 lab=CPOUT}
C {lab_pin.sym} -900 -80 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -900 80 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -600 -80 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} -600 120 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} -300 -220 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} -300 -60 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -300 60 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -300 220 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} -290 300 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -290 500 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 160 -90 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 160 290 0 0 {name=l28 lab=VSS}
C {iopin.sym} -1080 -280 0 1 {name=p29 lab=VDD}
C {iopin.sym} -1080 -250 0 1 {name=p30 lab=VSS}
T {PFD and charge pump} -1100 -420 0 0 0.6 0.6 {}
T {The sign multiplexer passes or swaps the detector's outputs, and a driver turns each
into the true and complement drive of the pump's switches.} -1100 -380 0 0 0.3 0.3 {}
