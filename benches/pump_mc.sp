* pump_mc: signed UP/DN mismatch of pfd_cp at 0.6 V output, one value a sample
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsign sign 0 0
Vcp cpout 0 0.6

* Two REF pulses leave UP held from any start. Of the two DIV pulses, the first clears UP
* through the reset and the second sets DN.
Vref ref 0 PWL(0 0 10n 0 11n {vdd} 26n {vdd} 27n 0 50n 0 51n {vdd} 66n {vdd} 67n 0)
Vdiv div 0 PWL(0 0 310n 0 311n {vdd} 326n {vdd} 327n 0 350n 0 351n {vdd} 366n {vdd} 367n 0)

Xdut ref div sign iref cpout vdd 0 pfd_cp

* This deck reads settled currents, not charge at the edges, so it keeps ngspice's default
* trtol in place of the configuration's trtol=1: at tt, 1.2 V that moved no figure by more
* than 0.003 points or 1e-4 uA and cut the run by 16 to 49 % (design notes, Run times).
.option trtol=7

.control
tran 1n 600n

* UP held from 100 ns and DN from 400 ns, read over the last 50 ns of each
meas tran up avg i(vcp) from=250n to=300n > /dev/null
meas tran dn avg i(vcp) from=550n to=600n > /dev/null
let iup = up
let idn = -dn
let mismatch_pct = (iup - idn) / ((iup + idn) / 2) * 100
print mismatch_pct
.endc
.end
