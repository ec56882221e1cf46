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

* Switch-level gates for the delay bench, with a 20 kohm pull-up and a 10 kohm pull-down
* into 10 fF, so a rising output takes 20k x 10f x ln 2 = 138.6 ps and a falling one 69.3 ps.
* Their inputs draw no current, so the load copies add nothing to the output. Both need a
* 1.2 V supply, where the switches turn at half of it.
.model rc_switch sw vt=0.6 vh=0.005 ron=1 roff=1e13

.subckt rc_inv A Y VDD VSS
Sdn Y dn A VSS rc_switch
Rdn dn VSS 10k
Sup VDD up VDD A rc_switch
Rup up Y 20k
Cy Y VSS 10f
.ends rc_inv

* Y follows I0 whatever I1 and S do
.subckt rc_buffer I0 I1 S Y VDD VSS
Sup VDD up I0 VSS rc_switch
Rup up Y 20k
Sdn Y dn VDD I0 rc_switch
Rdn dn VSS 10k
Cy Y VSS 10f
.ends rc_buffer

* rc_inv with pull-up and pull-down of 10 kohm both
.subckt rc_inv_even A Y VDD VSS
Sdn Y dn A VSS rc_switch
Rdn dn VSS 10k
Sup VDD up VDD A rc_switch
Rup up Y 10k
Cy Y VSS 10f
.ends rc_inv_even
