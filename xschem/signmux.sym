v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
T {@symname} 0 -130 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 108 0 0 0.25 0.25 {hcenter=true}
L 4 -100 -40 -80 -40 {}
T {UPI} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {DNI} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {SIGN} -75 34 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {UPS} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {DNS} 75 14 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
T {VDD} 4 -78 0 0 0.2 0.2 {}
T {VSS} 4 66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=UPI dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=DNI dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=SIGN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=UPS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=DNS dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
