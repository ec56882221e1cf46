v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
B 4 -80 -170 80 170 {}
T {@symname} 0 -200 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 185 0 0 0.25 0.25 {hcenter=true}
L 4 -100 -150 -80 -150 {}
T {UP} -75 -156 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {UPB} -75 -116 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {DN} -75 -76 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {DNB} -75 -36 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {IREF} -75 4 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {PBIAS} -75 44 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {CASCN} -75 84 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {CASCP} -75 124 0 0 0.2 0.2 {}
L 4 80 -150 100 -150 {}
T {CPOUT} 75 -156 0 1 0.2 0.2 {}
L 4 -40 -190 -40 -170 {}
T {VDD} -36 -168 0 0 0.2 0.2 {}
L 4 -40 170 -40 190 {}
T {VSS} -36 156 0 0 0.2 0.2 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=UP dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=UPB dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=DN dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=DNB dir=in}
B 5 97.5 -152.5 102.5 -147.5 {name=CPOUT dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=IREF dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=PBIAS dir=inout}
B 5 -102.5 87.5 -97.5 92.5 {name=CASCN dir=inout}
B 5 -102.5 127.5 -97.5 132.5 {name=CASCP dir=inout}
B 5 -42.5 -192.5 -37.5 -187.5 {name=VDD dir=inout}
B 5 -42.5 187.5 -37.5 192.5 {name=VSS dir=inout}
