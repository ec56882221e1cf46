v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {}
T {@symname} 0 -110 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 88 0 0 0.25 0.25 {hcenter=true}
L 4 -100 0 -80 0 {}
T {IN} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {T} 75 -26 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
T {C} 75 14 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
T {VDD} 4 -58 0 0 0.2 0.2 {}
T {VSS} 4 46 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=T dir=out}
B 5 97.5 17.5 102.5 22.5 {name=C dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
