# rx_pi: clock duty cycle followed the n/p ratio

With equal fins in the pull-up and pull-down stacks of the slices, `clk` had a duty cycle of 42 % at tt and `clkb` rose 12 ps off the half period. The nmos of this kit carries about 30 % more current than the pmos, and the slow mixing node turns that into time.

Two pmos enable fins a unit balanced the stacks and gave 51 % at tt, but ss still gave 57 % at code 0 and 62 % at code 8. The n/p ratio moves with the corner, and the mixing swing is smallest in mid-quadrant, where a fixed offset costs the most time. Slvt pmos in the slices was worse (59 % to 63 % at ss), because the two flavours move apart with temperature.

We kept the balanced stacks and ac coupled the first output inverter (5 fF), biased at its own threshold through 30 kΩ. The mixing waveform is then sliced at its mean. A static-code run gives 49.9 % (tt), 48.4 % (ss) and 50.3 % (ff) at codes 0 and 8 alike. A first try with 100 kΩ needed more than 1 ns to settle after a code step.
