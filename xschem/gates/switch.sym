v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="tcleval([concat \{@name @pinlist \}] switch_$sizes(@size\\\\))"
template="name=X1 size=switch"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
T {@name} -40 -58 0 0 0.2 0.2 {}
T {switch @size} -40 44 0 0 0.2 0.2 {}
T {A} -36 -26 0 0 0.15 0.15 {}
T {B} 36 -26 0 1 0.15 0.15 {}
T {EN} -36 14 0 0 0.15 0.15 {}
T {ENB} 36 14 0 1 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=B dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=EN dir=in}
B 5 57.5 17.5 62.5 22.5 {name=ENB dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
