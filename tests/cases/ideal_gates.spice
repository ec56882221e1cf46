* Ideal static gates for the known-answer runs of the gates bench.
* Each NAND or inverter output is a voltage source to VSS at its logic level, with its high
* level at the fraction high of the supply. Inputs switch at half the supply.

.subckt ideal_inv A Y VDD VSS high=1
B1 Y VSS V = v(A, VSS) > v(VDD, VSS) / 2 ? 0 : {high} * v(VDD, VSS)
.ends ideal_inv

.subckt ideal_nand2 A B Y VDD VSS high=1
B1 Y VSS V = (v(A, VSS) > v(VDD, VSS) / 2) && (v(B, VSS) > v(VDD, VSS) / 2) ? 0 : {high} * v(VDD, VSS)
.ends ideal_nand2

.subckt ideal_nand3 A B C Y VDD VSS high=1
B1 Y VSS V = (v(A, VSS) > v(VDD, VSS) / 2) && (v(B, VSS) > v(VDD, VSS) / 2) && (v(C, VSS) > v(VDD, VSS) / 2) ? 0 : {high} * v(VDD, VSS)
.ends ideal_nand3

.subckt ideal_nand4 A B C D Y VDD VSS high=1
B1 Y VSS V = (v(A, VSS) > v(VDD, VSS) / 2) && (v(B, VSS) > v(VDD, VSS) / 2) && (v(C, VSS) > v(VDD, VSS) / 2) && (v(D, VSS) > v(VDD, VSS) / 2) ? 0 : {high} * v(VDD, VSS)
.ends ideal_nand4

* a NOR under a NAND's name
.subckt ideal_nor2 A B Y VDD VSS high=1
B1 Y VSS V = (v(A, VSS) > v(VDD, VSS) / 2) || (v(B, VSS) > v(VDD, VSS) / 2) ? 0 : {high} * v(VDD, VSS)
.ends ideal_nor2

* Y follows I0 with S low and I1 with S high
.subckt ideal_mux2 I0 I1 S Y VDD VSS
B1 Y VSS V = v(S, VSS) > v(VDD, VSS) / 2 ? v(I1, VSS) : v(I0, VSS)
.ends ideal_mux2

* Switch-level NAND2s with a capacitive output, so an output that no switch drives keeps
* its charge. The complete one and one whose pull-up through B is missing.
.model nand_switch sw vt=0.6 vh=0.01 ron=1k roff=1e13

.subckt switch_nand2 A B Y VDD VSS
Sa Y mid A VSS nand_switch
Sb mid VSS B VSS nand_switch
Spa VDD Y VDD A nand_switch
Spb VDD Y VDD B nand_switch
Cy Y VSS 10f
.ends switch_nand2

.subckt switch_nand2_no_pullup_b A B Y VDD VSS
Sa Y mid A VSS nand_switch
Sb mid VSS B VSS nand_switch
Spa VDD Y VDD A nand_switch
Cy Y VSS 10f
.ends switch_nand2_no_pullup_b
