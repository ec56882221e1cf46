* lock: in-lock step of CPOUT of pfd_cp on 20 pF, started at 0.35, 0.6 and 0.85 V
Vdd vdd 0 {vdd}
Vsign sign 0 0

* Three copies of the block share the zero-offset stimulus, one for each start, and .ic sets
* each output only for the operating point.
Vref ref 0 PWL(0 0
+ 1u 0 1.001u {vdd} 1.016u {vdd} 1.017u 0
+ 5u 0 5.001u {vdd} 5.016u {vdd} 5.017u 0)
Vdiv div 0 PWL(0 0
+ 1u 0 1.001u {vdd} 1.016u {vdd} 1.017u 0
+ 5u 0 5.001u {vdd} 5.016u {vdd} 5.017u 0)

Iref1 vdd iref1 10u
Iref2 vdd iref2 10u
Iref3 vdd iref3 10u
Xlow ref div sign iref1 cplow vdd 0 pfd_cp
Xmid ref div sign iref2 cpmid vdd 0 pfd_cp
Xhigh ref div sign iref3 cphigh vdd 0 pfd_cp
Clow cplow 0 20p
Cmid cpmid 0 20p
Chigh cphigh 0 20p
.ic v(cplow)=0.35 v(cpmid)=0.6 v(cphigh)=0.85

.control
* The step may reach 10 ns in the quiet stretches, as in the dead-zone deck.
tran 1n 8.95u 0 10n

* CPOUT 50 ns before the REF edges at 5 and 9 us; the cycle from 1 us is the first and is
* not read
foreach node cplow cpmid cphigh
  meas tran before find v($node) at=4.95u > /dev/null
  meas tran after find v($node) at=8.95u > /dev/null
  let step_mv = abs(after - before) * 1e3
  print step_mv
end
.endc
.end
