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
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 95 0 0 0.25 0.25 {hcenter=true}
L 4 -100 -60 -80 -60 {}
T {IN} -75 -66 0 0 0.2 0.2 {}
L 4 80 -60 100 -60 {}
T {OUT} 75 -66 0 1 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {IREF} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {PBIAS} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {CASCN} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {CASCP} -75 34 0 0 0.2 0.2 {}
L 4 -40 -100 -40 -80 {}
T {VDD} -36 -78 0 0 0.2 0.2 {}
L 4 -40 80 -40 100 {}
T {VSS} -36 66 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IN dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=OUT dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IREF dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PBIAS dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=CASCN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=CASCP dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=VDD dir=inout}
B 5 -42.5 97.5 -37.5 102.5 {name=VSS dir=inout}
