v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval([concat \{@name @pinlist \}] nand4_$sizes(@size\\\\))"
template="name=X1 size=logic"
}
V {}
S {}
E {}
L 4 -30 -40 -30 40 {}
L 4 -30 -40 0 -40 {}
L 4 -30 40 0 40 {}
A 4 0 0 40 270 180 {}
A 4 45 0 5 0 360 {}
L 4 50 0 70 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -60 -30 -30 -30 {}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
L 4 -60 30 -30 30 {}
T {@name} 6 -64 0 0 0.2 0.2 {}
T {nand4 @size} 6 50 0 0 0.2 0.2 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=A dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=B dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=C dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=D dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
