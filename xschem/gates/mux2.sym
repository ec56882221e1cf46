v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval([concat \{@name @pinlist \}] mux2_$sizes(@size\\\\))"
template="name=X1 size=logic"
}
V {}
S {}
E {}
L 4 -30 -40 30 -20 {}
L 4 30 -20 30 20 {}
L 4 30 20 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 30 0 60 0 {}
L 4 0 -60 0 -30 {}
L 4 -20 36.6667 -20 60 {}
L 4 20 23.3333 20 60 {}
T {0} -26 -26 0 0 0.2 0.2 {}
T {1} -26 14 0 0 0.2 0.2 {}
T {S} -16 40 0 0 0.2 0.2 {}
T {@name} 6 -64 0 0 0.2 0.2 {}
T {mux2 @size} -20 72 0 0 0.2 0.2 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=I0 dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=I1 dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=S dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
