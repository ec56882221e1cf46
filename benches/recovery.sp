* recovery: current that pulls CPOUT of pfd_cp back from either rail
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsign sign 0 0

* Two DIV pulses leave DN held from any start. Of the two REF pulses, the first clears DN
* through the reset and the second sets UP.
Vdiv div 0 PWL(0 0 10n 0 11n {vdd} 26n {vdd} 27n 0 50n 0 51n {vdd} 66n {vdd} 67n 0)
Vref ref 0 PWL(0 0 610n 0 611n {vdd} 626n {vdd} 627n 0 650n 0 651n {vdd} 666n {vdd} 667n 0)

* Output at VDD with DN held from 100 ns and at VSS with UP held from 700 ns. Each rail is
* held for 500 ns, so a matching loop can settle before the last 100 ns are read.
Vcp cpout 0 PWL(0 0.6 100n 0.6 105n {vdd} 600n {vdd} 605n 0.6 700n 0.6 705n 0 1200n 0)

Xdut ref div sign iref cpout vdd 0 pfd_cp

* This deck reads settled currents, not charge at the edges, so it keeps ngspice's default
* trtol in place of the configuration's trtol=1: at tt, 1.2 V that moved no figure by more
* than 0.003 points or 1e-4 uA and cut the run by 16 to 49 % (design notes, Run times).
.option trtol=7

.control
tran 1n 1200n
meas tran from_vdd avg i(vcp) from=500n to=600n > /dev/null
meas tran from_vss avg i(vcp) from=1100n to=1200n > /dev/null
let pull_ua = -from_vdd * 1e6
print pull_ua
let pull_ua = from_vss * 1e6
print pull_ua
.endc
.end
