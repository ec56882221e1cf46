* Ideal mirrors for the known-answer runs of the mirror bench.
* The input is a 50 kohm resistor through a current probe; the output is a
* current-controlled source of a set gain. ideal_n sinks, ideal_p sources.

.subckt ideal_n IN OUT RAIL BULK gain=1
Vsense IN mid 0
Rin mid RAIL 50k
Fout OUT RAIL Vsense {gain}
.ends ideal_n

.subckt ideal_p IN OUT RAIL BULK gain=1
Rin RAIL mid 50k
Vsense mid IN 0
Fout RAIL OUT Vsense {gain}
.ends ideal_p

* input and output exchanged
.subckt ideal_n_swapped OUT IN RAIL BULK gain=1
Vsense IN mid 0
Rin mid RAIL 50k
Fout OUT RAIL Vsense {gain}
.ends ideal_n_swapped
