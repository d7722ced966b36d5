# Regulator current understated the supply step

The pdn bench first took the size of the in-phase step from the regulator current, 30 ns after the step. It read 36 mA for a 70 mA step, and the check on the step failed.

The board decap Cp still supplies the rest at that time, because it recharges through the regulator resistance with a time constant of about 70 ns. We now sum the currents of the eight supply paths (L1), which carry the whole die current once the die and package decaps have settled. The sum reads 69.99 mA. Note that an inductor's branch current in ngspice is positive from its first node to its second, so the paths are summed with a minus sign.
