# Aggressor delay lines stalled a transistor run

A 3 ns run of a clocked inverter pair on the supply model did not finish in 10 minutes. The time step collapsed to about 1e-16 s near 94 ps and 109 ps, which are the delays of the sixth and seventh aggressor lines.

With the default `rel=1`, a lossless T line sets a breakpoint one delay after every slope change of its input. The lane current from transistors changes slope at nearly every step, so the seven lines kept feeding breakpoints to each other.

We set `rel=10` on every delay line. The same run then took 0.7 s, and the delayed copies matched the sensed current shifted by k × 15.625 ps within 0.6 % of its peak. The pdn bench figures did not move.
