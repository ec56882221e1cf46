* Stand-in block for the reset-overlap study, with ideal cells under the schematic's names.
* The gates are smooth switches into 1k and 10 fF, about 7 ps a gate.

.subckt pfd_cp REF DIV SIGN IREF CPOUT VDD VSS
XPFD REF DIV UPI DNI VDD VSS pfd
XMUX UPI DNI SIGN UPS DNS VDD VSS signmux
XDRV_UP UPS UP UPB VDD VSS driver least=100p late_t=0 late_c=0
XDRV_DN DNS DN DNB VDD VSS driver least=100p late_t=0 late_c=0
XBIAS IREF PBIAS CASCN CASCP VDD VSS bias
XPUMP UP UPB DN DNB CPOUT IREF PBIAS CASCN CASCP VDD VSS pump
.ends

.subckt pfd REF DIV UP DN VDD VSS
XIN_REF REF REFB VDD VSS inv_w0p42_l0p15_f1_r2
XEDGE_REF REFB UPB REF_EDGE VDD VSS nand2_w0p42_l0p15_f1_r2
XLATCH_REF REF_EDGE REF_HOLDB REF_HOLD VDD VSS nand2_w0p42_l0p15_f1_r2
XCLEAR_REF REF_HOLD RSTB REF_HOLDB VDD VSS nand2_w0p42_l0p15_f1_r2
XUPB REF_EDGE REF_HOLD RSTB UPB VDD VSS nand3_w0p42_l0p15_f1_r2
XUP UPB UP VDD VSS inv_w0p42_l0p15_f1_r2
XIN_DIV DIV DIVB VDD VSS inv_w0p42_l0p15_f1_r2
XEDGE_DIV DIVB DNB DIV_EDGE VDD VSS nand2_w0p42_l0p15_f1_r2
XLATCH_DIV DIV_EDGE DIV_HOLDB DIV_HOLD VDD VSS nand2_w0p42_l0p15_f1_r2
XCLEAR_DIV DIV_HOLD RSTB DIV_HOLDB VDD VSS nand2_w0p42_l0p15_f1_r2
XDNB DIV_EDGE DIV_HOLD RSTB DNB VDD VSS nand3_w0p42_l0p15_f1_r2
XDN DNB DN VDD VSS inv_w0p42_l0p15_f1_r2
XRESET REF_EDGE REF_HOLD DIV_HOLD DIV_EDGE RSTB_FAST VDD VSS nand4_w0p42_l0p15_f1_r2
XDELAY[1] RSTB_FAST RSTB_CHAIN[1] VDD VSS inv_w0p42_l0p15_f1_r2
XDELAY[2] RSTB_CHAIN[1] RSTB_CHAIN[2] VDD VSS inv_w0p42_l0p15_f1_r2
XDELAY[3] RSTB_CHAIN[2] RSTB_CHAIN[3] VDD VSS inv_w0p42_l0p15_f1_r2
XDELAY[4] RSTB_CHAIN[3] RSTB VDD VSS inv_w0p42_l0p15_f1_r2
.ends

* SIGN low passes UPI to UPS and DNI to DNS
.subckt signmux UPI DNI SIGN UPS DNS VDD VSS
Bups UPS VSS V = v(SIGN, VSS) < v(VDD, VSS) / 2 ? v(UPI, VSS) : v(DNI, VSS)
Bdns DNS VSS V = v(SIGN, VSS) < v(VDD, VSS) / 2 ? v(DNI, VSS) : v(UPI, VSS)
.ends

* IN is squared at half supply and low-passed so that a pulse of width `least` peaks at exactly
* 0.9 VDD. T is that, C its complement, each through an ideal delay of 10 ps plus late_t or late_c.
.subckt driver IN T C VDD VSS least=100p late_t=0 late_c=0
Bsquare square VSS V = v(VDD, VSS) / (1 + exp((v(VDD, VSS) / 2 - v(IN, VSS)) / 0.001))
Rlow square low 1k
Clow low VSS {least / 2.302585 / 1000}
Bt t0 VSS V = v(low, VSS)
Bc c0 VSS V = v(VDD, VSS) - v(low, VSS)
Tt t0 VSS t1 VSS Z0=100 TD={10e-12 + late_t} REL=10 ABS=10
Rt t1 VSS 100
Et T VSS t1 VSS 1
Tc c0 VSS c1 VSS Z0=100 TD={10e-12 + late_c} REL=10 ABS=10
Rc c1 VSS 100
Ec C VSS c1 VSS 1
.ends

.subckt bias IREF PBIAS CASCN CASCP VDD VSS
Riref IREF VSS 60k
Rpbias PBIAS VSS 100k
Rcascn CASCN VSS 100k
Rcascp CASCP VSS 100k
.ends

* Each current flows into CPOUT only while both gates of its pair are on, the true above and the
* complement below half supply. UP sources 60 uA and DN sinks 40 uA, so skew on both pairs moves
* 20 uA times the skew. The 1 ps filters give ngspice an edge to step on and keep each pulse's area.
.subckt pump UP UPB DN DNB CPOUT IREF PBIAS CASCN CASCP VDD VSS
Bup_on up_on VSS V = 1 / (1 + exp((v(VDD, VSS) / 2 - v(UP, VSS)) / 0.001))
+ / (1 + exp((v(UPB, VSS) - v(VDD, VSS) / 2) / 0.001))
Rup up_on up_smooth 1k
Cup up_smooth VSS 1f
Bdn_on dn_on VSS V = 1 / (1 + exp((v(VDD, VSS) / 2 - v(DN, VSS)) / 0.001))
+ / (1 + exp((v(DNB, VSS) - v(VDD, VSS) / 2) / 0.001))
Rdn dn_on dn_smooth 1k
Cdn dn_smooth VSS 1f
Bup VDD CPOUT I = 60u * v(up_smooth, VSS)
Bdn CPOUT VSS I = 40u * v(dn_smooth, VSS)
.ends

.subckt inv_w0p42_l0p15_f1_r2 A Y VDD VSS
B1 drive VSS V = v(VDD, VSS) / (1 + exp((v(A, VSS) - v(VDD, VSS) / 2) / 0.01))
R1 drive Y 1k
C1 Y VSS 10f
.ends

.subckt nand2_w0p42_l0p15_f1_r2 A B Y VDD VSS
B1 drive VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.01)))
R1 drive Y 1k
C1 Y VSS 10f
.ends

.subckt nand3_w0p42_l0p15_f1_r2 A B C Y VDD VSS
B1 drive VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(C, VSS)) / 0.01)))
R1 drive Y 1k
C1 Y VSS 10f
.ends

.subckt nand4_w0p42_l0p15_f1_r2 A B C D Y VDD VSS
B1 drive VSS V = v(VDD, VSS) * (1 - 1 / (1 + exp((v(VDD, VSS) / 2 - v(A, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(B, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(C, VSS)) / 0.01))
+ / (1 + exp((v(VDD, VSS) / 2 - v(D, VSS)) / 0.01)))
R1 drive Y 1k
C1 Y VSS 10f
.ends
