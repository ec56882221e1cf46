* pump: UP and DN current of pfd_cp from 0.35 V to 0.85 V output
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vsign sign 0 0

* Two REF pulses leave UP held from any start. Of the two DIV pulses, the first clears UP
* through the reset and the second sets DN.
Vref ref 0 PWL(0 0 10n 0 11n {vdd} 26n {vdd} 27n 0 50n 0 51n {vdd} 66n {vdd} 67n 0)
Vdiv div 0 PWL(0 0 1210n 0 1211n {vdd} 1226n {vdd} 1227n 0 1250n 0 1251n {vdd} 1266n {vdd} 1267n 0)

* output staircase, UP held from 100 ns and DN from 1300 ns
Vcp cpout 0 PWL(0 0.6
+ 100n 0.6 105n 0.35 200n 0.35 205n 0.40 300n 0.40 305n 0.45 400n 0.45 405n 0.50
+ 500n 0.50 505n 0.55 600n 0.55 605n 0.60 700n 0.60 705n 0.65 800n 0.65 805n 0.70
+ 900n 0.70 905n 0.75 1000n 0.75 1005n 0.80 1100n 0.80 1105n 0.85
+ 1200n 0.85 1205n 0.6
+ 1300n 0.6 1305n 0.35 1400n 0.35 1405n 0.40 1500n 0.40 1505n 0.45 1600n 0.45 1605n 0.50
+ 1700n 0.50 1705n 0.55 1800n 0.55 1805n 0.60 1900n 0.60 1905n 0.65 2000n 0.65 2005n 0.70
+ 2100n 0.70 2105n 0.75 2200n 0.75 2205n 0.80 2300n 0.80 2305n 0.85)

Xdut ref div sign iref cpout vdd 0 pfd_cp

* This deck reads settled currents, not charge at the edges, so it keeps ngspice's default
* trtol in place of the configuration's trtol=1: at tt, 1.2 V that moved no figure by more
* than 0.003 points or 1e-4 uA and cut the run by 16 to 49 % (design notes, Run times).
.option trtol=7

.control
tran 1n 2400n

* each step's current over its last 50 ns
let iup = vector(11)
let idn = vector(11)
let step = 0
while step lt 11
  let from = 150e-9 + step * 100e-9
  let to = from + 50e-9
  meas tran up avg i(vcp) from=$&from to=$&to > /dev/null
  let from = from + 1200e-9
  let to = to + 1200e-9
  meas tran dn avg i(vcp) from=$&from to=$&to > /dev/null
  let iup[step] = up
  let idn[step] = -dn
  let step = step + 1
end

* step 5 is 0.6 V
let icp_ua = iup[5] * 1e6
print icp_ua
let icp_ua = idn[5] * 1e6
print icp_ua
let mismatch_pct = vecmax(abs(iup - idn) / ((iup + idn) / 2)) * 100
print mismatch_pct
.endc
.end
