* Ideal mirrors for the known-answer runs of the mirror bench.
* The input is a 10 kohm resistor through a current probe; the output is a
* current-controlled source of a set gain. ideal_n sinks, ideal_p sources.

.subckt ideal_n IN OUT RAIL BULK gain=1
Vsense IN mid 0
Rin mid RAIL 10k
Fout OUT RAIL Vsense {gain}
.ends ideal_n

.subckt ideal_p IN OUT RAIL BULK gain=1
Rin RAIL mid 10k
Vsense mid IN 0
Fout RAIL OUT Vsense {gain}
.ends ideal_p

* input and output exchanged
.subckt ideal_n_swapped OUT IN RAIL BULK gain=1
Vsense IN mid 0
Rin mid RAIL 10k
Fout OUT RAIL Vsense {gain}
.ends ideal_n_swapped

* a mirror whose input needs 2 V to carry 10 uA, more than any supply gives
.subckt ideal_n_starved IN OUT RAIL BULK gain=1
Vsense IN mid 0
Rin mid RAIL 200k
Fout OUT RAIL Vsense {gain}
.ends ideal_n_starved

.subckt ideal_p_starved IN OUT RAIL BULK gain=1
Rin RAIL mid 200k
Vsense mid IN 0
Fout RAIL OUT Vsense {gain}
.ends ideal_p_starved
