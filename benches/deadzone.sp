* deadzone: charge into CPOUT of pfd_cp for phase errors of 0, +30 and -30 ps
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vcp cpout 0 0.6

* Two REF pulses hold UP from any start (the first clears a held DN). SIGN is high at first, so
* the held UP turns the DN switch on, and low from 250 ns, which turns the UP switch on; a DIV
* pulse then clears both, and the detector is idle when the periods begin: both currents with
* one reset. Periods start at 1, 5 and 9 us with SIGN low and at 14, 18 and 22 us with SIGN
* high, each with offsets 0, +30 ps and -30 ps (REF leading is positive). SIGN moves at
* 13.5 us, between the two sets, while both outputs are low.
Vsign sign 0 PWL(0 {vdd} 250n {vdd} 251n 0 13.5u 0 13.501u {vdd})
Vref ref 0 PWL(0 0
+ 10n 0 11n {vdd} 26n {vdd} 27n 0 50n 0 51n {vdd} 66n {vdd} 67n 0
+ 1u 0 1.001u {vdd} 1.016u {vdd} 1.017u 0
+ 5u 0 5.001u {vdd} 5.016u {vdd} 5.017u 0
+ 9u 0 9.001u {vdd} 9.016u {vdd} 9.017u 0
+ 14u 0 14.001u {vdd} 14.016u {vdd} 14.017u 0
+ 18u 0 18.001u {vdd} 18.016u {vdd} 18.017u 0
+ 22u 0 22.001u {vdd} 22.016u {vdd} 22.017u 0)
Vdiv div 0 PWL(0 0
+ 450n 0 451n {vdd} 466n {vdd} 467n 0
+ 1u 0 1.001u {vdd} 1.016u {vdd} 1.017u 0
+ 5.00003u 0 5.00103u {vdd} 5.01603u {vdd} 5.01703u 0
+ 8.99997u 0 9.00097u {vdd} 9.01597u {vdd} 9.01697u 0
+ 14u 0 14.001u {vdd} 14.016u {vdd} 14.017u 0
+ 18.00003u 0 18.00103u {vdd} 18.01603u {vdd} 18.01703u 0
+ 21.99997u 0 22.00097u {vdd} 22.01597u {vdd} 22.01697u 0)

Xdut ref div sign iref cpout vdd 0 pfd_cp

.control
* The step may reach 10 ns in the quiet stretches. At ngspice's default, the 1 ns print step,
* those stretches held 40 % of the run's points, and 10 ns moved no figure at tt, 1.2 V by
* more than 2e-4 of a ratio (design notes, Run times).
tran 1n 25.95u 0 10n

* pump current at 0.6 V from the held UP: DN on (SIGN high), then UP on (SIGN low)
meas tran idn avg i(vcp) from=150n to=200n > /dev/null
meas tran iup avg i(vcp) from=350n to=400n > /dev/null
let icp = (iup - idn) / 2
let scale = icp
if icp lt 45e-6
  let scale = 45e-6
end
let unit = scale * 30e-12

* charge of each period, from 50 ns before its REF edge to 50 ns before the next
let starts = vector(6)
let starts[0] = 0.95e-6
let starts[1] = 4.95e-6
let starts[2] = 8.95e-6
let starts[3] = 13.95e-6
let starts[4] = 17.95e-6
let starts[5] = 21.95e-6
let q = vector(6)
let period = 0
while period lt 6
  let from = starts[period]
  let to = from + 4e-6
  meas tran charge integ i(vcp) from=$&from to=$&to > /dev/null
* integ cuts a window short at the end of the data without a word, so a window must end inside it
  meas tran window_end find v(cpout) at=$&to > /dev/null
  let q[period] = charge
  let period = period + 1
end

* expected sign: +30 ps gives UP with SIGN low and DN with SIGN high
let icp_ua = icp * 1e6
print icp_ua
let q0_fc = q[0] * 1e15
print q0_fc
let q0_fc = q[3] * 1e15
print q0_fc
let net_ratio = q[1] / unit
print net_ratio
let net_ratio = -q[2] / unit
print net_ratio
let net_ratio = -q[4] / unit
print net_ratio
let net_ratio = q[5] / unit
print net_ratio
let gain_ratio = (q[1] - q[0]) / unit
print gain_ratio
let gain_ratio = -(q[2] - q[0]) / unit
print gain_ratio
let gain_ratio = -(q[4] - q[3]) / unit
print gain_ratio
let gain_ratio = (q[5] - q[3]) / unit
print gain_ratio
.endc
.end
