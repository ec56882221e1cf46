v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {}
T {@symname} 0 -120 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 105 0 0 0.25 0.25 {hcenter=true}
L 4 -100 -70 -80 -70 {}
T {REF} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {DIV} -75 -36 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {SIGN} -75 4 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {IREF} -75 44 0 0 0.2 0.2 {}
L 4 80 -70 100 -70 {}
T {CPOUT} 75 -76 0 1 0.2 0.2 {}
L 4 -40 -110 -40 -90 {}
T {VDD} -36 -88 0 0 0.2 0.2 {}
L 4 -40 90 -40 110 {}
T {VSS} -36 76 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=REF dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DIV dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=SIGN dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=IREF dir=inout}
B 5 97.5 -72.5 102.5 -67.5 {name=CPOUT dir=inout}
B 5 -42.5 -112.5 -37.5 -107.5 {name=VDD dir=inout}
B 5 -42.5 107.5 -37.5 112.5 {name=VSS dir=inout}
