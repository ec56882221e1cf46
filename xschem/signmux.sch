v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -180 -160 -180 {}
N -160 -180 -60 -180 {}
N -160 -180 -160 140 {}
N -160 140 -60 140 {}
N -300 180 -120 180 {}
N -120 180 -60 180 {}
N -120 180 -120 -140 {}
N -120 -140 -60 -140 {}
N -300 0 -40 0 {}
N -40 0 -40 -100 {}
N -40 -100 -20 -100 {}
N -40 0 -40 100 {}
N -40 100 -20 100 {}
N 60 -160 200 -160 {}
N 60 160 200 160 {}
C {gates/mux2.sym} 0 -160 0 0 {name=XMUX_UP size=logic}
C {gates/mux2.sym} 0 160 2 1 {name=XMUX_DN size=logic}
C {ipin.sym} -300 -180 0 0 {name=p1 lab=UPI}
C {ipin.sym} -300 180 0 0 {name=p2 lab=DNI}
C {ipin.sym} -300 0 0 0 {name=p3 lab=SIGN}
C {opin.sym} 200 -160 0 0 {name=p4 lab=UPS}
C {opin.sym} 200 160 0 0 {name=p5 lab=DNS}
C {lab_pin.sym} 0 -220 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 0 220 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l9 lab=VSS}
C {iopin.sym} -280 -290 0 1 {name=p10 lab=VDD}
C {iopin.sym} -280 -260 0 1 {name=p11 lab=VSS}
T {Sign multiplexer} -300 -400 0 0 0.6 0.6 {}
T {SIGN low passes UPI to UPS and DNI to DNS, SIGN high swaps them.
Both muxes carry both inputs, so UPS and DNS see the same gates either way.} -300 -360 0 0 0.3 0.3 {}
