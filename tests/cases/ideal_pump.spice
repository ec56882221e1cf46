* An ideal pump and bias under the real detector, sign multiplexer and drivers, so the pump
* bench can run on the schematic's digital part. UP sources iup into CPOUT while UP is high and
* DN sinks idn while DN is high.
.subckt ideal_pump UP UPB DN DNB CPOUT IREF PBIAS CASCN CASCP VDD VSS iup=50u idn=48u
Bup VDD CPOUT I = {iup} / (1 + exp((v(VDD, VSS) / 2 - v(UP, VSS)) / 0.01))
Bdn CPOUT VSS I = {idn} / (1 + exp((v(VDD, VSS) / 2 - v(DN, VSS)) / 0.01))
Rref IREF VSS 10k
.ends ideal_pump

.subckt pfd_cp_digital REF DIV SIGN IREF CPOUT VDD VSS
XPFD REF DIV UPI DNI VDD VSS pfd
XMUX UPI DNI SIGN UPS DNS VDD VSS signmux
XDRV_UP UPS UP UPB VDD VSS driver
XDRV_DN DNS DN DNB VDD VSS driver
XPUMP UP UPB DN DNB CPOUT IREF PBIAS CASCN CASCP VDD VSS ideal_pump
.ends pfd_cp_digital
