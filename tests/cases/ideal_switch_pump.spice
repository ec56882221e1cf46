* Ideal PFD and current-steering pump for the known-answer runs of the deadzone and lock
* benches. The detector uses the soft gates of ideal_pfd_cp.spice, which must be loaded with it.

* The reset reaches the latches through a matched line of delay {overlap}, so UP and DN
* overlap for that delay and a few picoseconds of gate delay.
.subckt ideal_detector REF DIV UP DN VDD VSS overlap=1n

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

* reset, delayed by the line at half swing
Xrst r1 r2 d1 d2 line_in VDD VSS soft_nand4 c=1f
Tline line_in VSS line_out VSS Z0=1k TD={overlap}
Rline line_out VSS 1k
Brst rst_drive VSS V = v(VDD, VSS) / (1 + exp((v(VDD, VSS) / 4 - v(line_out, VSS)) / 0.01))
Rrst rst_drive rst 1k
Crst rst VSS 1f

* outputs, active high
Xup ub UP VDD VSS soft_inv c=1f
Xdn db DN VDD VSS soft_inv c=1f
.ends ideal_detector

* Each current source is steered by a 10 ohm switch pair between CPOUT and the shared dummy
* node, which copies CPOUT through {hold}. Against cd, a hold of 100k is slow beside 30 ps,
* and it leaves the dummy node (iup - idn) x hold from CPOUT.
* cs is the capacitance of each switch node and cd that of the dummy node.
* idle flows into CPOUT while CPOUT lies between idle_low and idle_high, and extra joins it
* from the time extra_from.
* swap=0 leaves SIGN without effect, and stuck=1 holds the source switched to CPOUT.
.subckt ideal_steering UP DN SIGN CPOUT VDD VSS iup=50u idn=50u cs=0 cd=0 hold=1
+ idle=0 idle_low=-100 idle_high=100 extra=0 extra_from=1 swap=1 stuck=0

* sign multiplexer, SIGN high swaps UP and DN
Bsign sel VSS V = {swap} / (1 + exp((v(VDD, VSS) / 2 - v(SIGN, VSS)) / 0.01))
Bon_up on_up_drive VSS V = {stuck} + (1 - {stuck})
+ * ((1 - v(sel, VSS)) / (1 + exp((v(VDD, VSS) / 2 - v(UP, VSS)) / 0.01))
+ + v(sel, VSS) / (1 + exp((v(VDD, VSS) / 2 - v(DN, VSS)) / 0.01)))
Bon_dn on_dn_drive VSS V = (1 - v(sel, VSS)) / (1 + exp((v(VDD, VSS) / 2 - v(DN, VSS)) / 0.01))
+ + v(sel, VSS) / (1 + exp((v(VDD, VSS) / 2 - v(UP, VSS)) / 0.01))

* Switch states settle in 0.05 ps, so the simulator's step control sees every transition and
* little current passes between CPOUT and the dummy node while both halves conduct.
Ron_up on_up_drive on_up 1k
Con_up on_up VSS 0.05f
Ron_dn on_dn_drive on_dn 1k
Con_dn on_dn VSS 0.05f

* source
Iup VDD source {iup}
Bup_out source CPOUT I = 0.1 * v(source, CPOUT) * v(on_up, VSS)
Bup_dummy source dummy I = 0.1 * v(source, dummy) * (1 - v(on_up, VSS))
Csource source VSS {cs}

* sink
Idn sink VSS {idn}
Bdn_out CPOUT sink I = 0.1 * v(CPOUT, sink) * v(on_dn, VSS)
Bdn_dummy dummy sink I = 0.1 * v(dummy, sink) * (1 - v(on_dn, VSS))
Csink sink VSS {cs}

* dummy node: a copy of CPOUT through {hold}, in its Norton form, which KLU solves where a
* controlled voltage source in series stopped the lock deck with "Timestep too small"
Bhold VSS dummy I = (v(CPOUT, VSS) - v(dummy, VSS)) / {hold}
Cdummy dummy VSS {cd}

* idle current
Bidle VSS CPOUT I = ({idle} + (time > {extra_from} ? {extra} : 0))
+ * (v(CPOUT, VSS) > {idle_low} ? 1 : 0) * (v(CPOUT, VSS) < {idle_high} ? 1 : 0)
.ends ideal_steering
