# rx_gain: offset DAC short of its range

The first DAC had its six binary weights on one node, with one 48-fin cascode to each input, and a 3/2 mirror from `vbn` into a 2-fin diode. At full scale that node fell to 0.22 V, so the one-fin unit carried 12 µA instead of 18 µA, and its current drifted with the code. The gain_dac testbench at tt gave ±153 mV at the output, against 4.5 σ = 184 mV of the 41 mV front-end offset that fe_offset measures.

Each bit now has its own cascode pair, one fin per unit, so every weight drain sits at the same voltage at any code. The diode sits below a replica of those cascodes, so the weights copy its current density at every corner, and the mirror is 5/3 into 2-fin units. The same testbench gives ±210 mV at tt (5.1 σ), ±160 mV at ss (5.3 σ of 30 mV) and ±247 mV at ff (5.4 σ of 46 mV), with 0.06 LSB of step error at the gain input.

## Short again at the summer output

The slicer bench measures the offset that the front-end trim must cancel where the slicers see it, at the even summer output with the summer's own devices seeded, and it gave a front-end part of `trim_range_sigma` of 3.10 at tt, 2.72 at ss and 3.62 at ff against the specification's 4 (one run at each corner, 20 seeds). Two causes were found.

The first was in the bench. It took the DAC's range as the swing of the summer output from code 0 to full scale, the smallest over the seeds. The summer compresses beyond about ±170 mV at ss, so that swing stops growing whatever the DAC does, while a trim works near balance, where the summer is linear. The bench now takes the range as 63 times the step at the summer output, the step being what each seed's trim moved the output over its code, the smallest over the seeds trimmed 8 codes or more. It still prints the compressed swing, as `front_end_swing_mv`.

The second was the DAC. The summer's own pair and tap add to the chain's offset, so at ss the offset to cancel is 37.9 mV σ at the summer output, where the gain stage's output alone has 30 mV σ and the summer's gain is about 0.66. Three sizes were tried, each with the `gain_dac` bench at every corner:

1. The first sizing (mirror 5/3 into a 4-fin diode, 2-fin units): step 2.74 mV at the gain output at ss, full scale cancels ±172 mV there.
2. The mirror to 5/2 into the same diode: the weights ran at 14 µA a fin and the pmos mirror lost headroom at ss, so the current rose by 1.29 instead of 1.5. Step 3.51 mV at ss (4.94 at tt, 5.85 at ff). The slicer bench at ss gave a front-end step of 2.31 mV at the summer output, a range of 146 mV and 3.84 σ.
3. The mirror to 3 into an 8-fin diode, with 4-fin units and two cascode fins a unit, so the weights run at the first sizing's 8.5 µA a fin. Step 4.65 mV at the gain output at ss (6.30 at tt, 7.46 at ff), full scale cancels ±293 mV at ss (±397 at tt, ±470 at ff), and the gain at full scale is that at code 0 within 0.02 dB. Full scale draws 2.0 mA at tt and lowers the gain stage's input common mode by 103 mV.

The third is the design. The slicer bench at ss then gave a front-end step of 2.62 mV at the summer output (the smallest over the seeds; the summer compresses the larger trims), a range of 165 mV against 36.7 mV σ, so 4.49 σ, with the slicers' own part at 4.95 σ (one run, 20 seeds, 878 ngspice runs).
