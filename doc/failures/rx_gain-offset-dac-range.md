# rx_gain: offset DAC short of its range

The first DAC had its six binary weights on one node, with one 48-fin cascode to each input, and a 3/2 mirror from `vbn` into a 2-fin diode. At full scale that node fell to 0.22 V, so the one-fin unit carried 12 µA instead of 18 µA, and its current drifted with the code. The gain_dac testbench at tt gave ±153 mV at the output, against 4.5 σ = 184 mV of the 41 mV front-end offset that fe_offset measures.

Each bit now has its own cascode pair, one fin per unit, so every weight drain sits at the same voltage at any code. The diode sits below a replica of those cascodes, so the weights copy its current density at every corner, and the mirror is 5/3 into 2-fin units. The same testbench gives ±210 mV at tt (5.1 σ), ±160 mV at ss (5.3 σ of 30 mV) and ±247 mV at ff (5.4 σ of 46 mV), with 0.06 LSB of step error at the gain input.
