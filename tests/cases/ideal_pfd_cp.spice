* Ideal PFD and charge pump for the known-answer runs of the pump benches.
* The gates are smooth rather than ideal switches, so the operating point of each latch
* converges, and .ic on their outputs can start the detector in a chosen state.

.subckt soft_inv A Y VDD VSS c=10f
B1 drive VSS V = v(VDD, VSS) / (1 + exp((v(A, VSS) - v(VDD, VSS) / 2) / 0.01))
R1 drive Y 1k
C1 Y VSS {c}
.ends soft_inv

.subckt soft_nand2 A B Y VDD VSS c=10f
B1 drive VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.01)))
R1 drive Y 1k
C1 Y VSS {c}
.ends soft_nand2

.subckt soft_nand3 A B C Y VDD VSS c=10f
B1 drive VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(C, VSS)) / 0.01)))
R1 drive Y 1k
C1 Y VSS {c}
.ends soft_nand3

* enable low holds the output high, so nothing ever resets
.subckt soft_nand4 A B C D Y VDD VSS c=10f enable=1
B1 drive VSS V = v(VDD, VSS) * (1 - {enable} / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(C, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(D, VSS)) / 0.01)))
R1 drive Y 1k
C1 Y VSS {c}
.ends soft_nand4

* UP sources iup into CPOUT and DN sinks idn from it, scaled by 1 + up_line x (VDD - 1.2 V)
* and 1 + dn_line x (VDD - 1.2 V).
* The UP source is off with CPOUT below up_bottom and the DN sink off above dn_top.
* reset=0 removes the reset, so UP and DN stay set once set.
.subckt ideal_pfd_cp REF DIV SIGN IREF CPOUT VDD VSS iup=50u idn=50u up_line=0 dn_line=0
+ up_bottom=-100 dn_top=100 reset=1

* input inverters, so rising edges set
Xref_inv REF refb VDD VSS soft_inv
Xdiv_inv DIV divb VDD VSS soft_inv

* REF side
Xr1 refb ub r1 VDD VSS soft_nand2
Xr2 r1 r3 r2 VDD VSS soft_nand2
Xr3 r2 rst r3 VDD VSS soft_nand2
Xru r1 r2 rst ub VDD VSS soft_nand3

* DIV side
Xd1 divb db d1 VDD VSS soft_nand2
Xd2 d1 d3 d2 VDD VSS soft_nand2
Xd3 d2 rst d3 VDD VSS soft_nand2
Xdu d1 d2 rst db VDD VSS soft_nand3

* reset, slowed to a 200 ps time constant
Xrst r1 r2 d1 d2 rst VDD VSS soft_nand4 c=200f enable={reset}

* outputs, active high
Xup ub up VDD VSS soft_inv
Xdn db dn VDD VSS soft_inv

* sign multiplexer, SIGN high swaps UP and DN
Bsign sel VSS V = 1 / (1 + exp((v(VDD, VSS) / 2 - v(SIGN, VSS)) / 0.01))
Bon_up on_up VSS V = (1 - v(sel, VSS)) / (1 + exp((v(VDD, VSS) / 2 - v(up, VSS)) / 0.01))
+ + v(sel, VSS) / (1 + exp((v(VDD, VSS) / 2 - v(dn, VSS)) / 0.01))
Bon_dn on_dn VSS V = (1 - v(sel, VSS)) / (1 + exp((v(VDD, VSS) / 2 - v(dn, VSS)) / 0.01))
+ + v(sel, VSS) / (1 + exp((v(VDD, VSS) / 2 - v(up, VSS)) / 0.01))

* pump
Bup VDD CPOUT I = {iup} * (1 + {up_line} * (v(VDD, VSS) - 1.2)) * v(on_up, VSS)
+ * (v(CPOUT, VSS) > {up_bottom} ? 1 : 0)
Bdn CPOUT VSS I = {idn} * (1 + {dn_line} * (v(VDD, VSS) - 1.2)) * v(on_dn, VSS)
+ * (v(CPOUT, VSS) < {dn_top} ? 1 : 0)
Rref IREF VSS 10k
.ends ideal_pfd_cp
