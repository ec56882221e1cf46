* Ideal cascode mirrors for the known-answer runs of the mirror bench.
* Each is the ideal mirror of ideal_mirrors.spice with a set conductance from OUT to RAIL,
* and CASC loaded by 1 Gohm. The mirrored current only sinks (n) or only sources (p), as a
* transistor's would, so a cell entered with the wrong polarity mirrors nothing.

.subckt ideal_cascode_n IN OUT CASC RAIL BULK gain=1 conductance=0
Vsense IN mid 0
Rin mid RAIL 10k
Bout OUT RAIL I = {gain} * max(v(mid, RAIL), 0) / 10e3
Gout OUT RAIL OUT RAIL {conductance}
Rcasc CASC RAIL 1G
.ends ideal_cascode_n

.subckt ideal_cascode_p IN OUT CASC RAIL BULK gain=1 conductance=0
Rin RAIL mid 10k
Vsense mid IN 0
Bout RAIL OUT I = {gain} * max(v(RAIL, mid), 0) / 10e3
Gout RAIL OUT RAIL OUT {conductance}
Rcasc RAIL CASC 1G
.ends ideal_cascode_p

* Output scaled by the cascode gate voltage from RAIL over the expected bias, so the ratio
* error reads how far the bench put CASC from where it should be
.subckt ideal_gate_probe_n IN OUT CASC RAIL BULK gain=1 bias=1
Vsense IN mid 0
Rin mid RAIL 10k
Bout OUT RAIL I = {gain} * max(v(mid, RAIL), 0) / 10e3 * max(v(CASC, RAIL), 0) / {bias}
.ends ideal_gate_probe_n

.subckt ideal_gate_probe_p IN OUT CASC RAIL BULK gain=1 bias=1
Rin RAIL mid 10k
Vsense mid IN 0
Bout RAIL OUT I = {gain} * max(v(RAIL, mid), 0) / 10e3 * max(v(RAIL, CASC), 0) / {bias}
.ends ideal_gate_probe_p
