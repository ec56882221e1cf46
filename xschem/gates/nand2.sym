v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval([concat \{@name @pinlist \}] nand2_$sizes(@size\\\\))"
template="name=X1 size=logic"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 0 -30 {}
L 4 -30 30 0 30 {}
A 4 0 0 30 270 180 {}
A 4 35 0 5 0 360 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
T {@name} 6 -44 0 0 0.2 0.2 {}
T {nand2 @size} 6 30 0 0 0.2 0.2 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=A dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
