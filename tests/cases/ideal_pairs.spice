* Ideal matched pairs for the known-answer runs of the pair bench.
* Each side is a resistor from its drain to S. With both drains held at one voltage
* the drain currents split as the conductances, so I1 / I2 = r2 / r1.

.subckt ideal_pair D1 D2 G1 G2 S BULK r1=10k r2=10k
R1 D1 S {r1}
R2 D2 S {r2}
.ends ideal_pair
