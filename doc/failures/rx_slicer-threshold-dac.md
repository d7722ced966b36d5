# rx_slicer threshold DAC

The first threshold DAC injected current into the integration nodes from binary-weighted tail segments, with their gates switched between `vbn` and ground. Code 16 moved the threshold by about 1 mV.
The segment gates followed the tail and drain swing through their own capacitance and fell from 0.42 V to 0.17 V during evaluation. With capacitors on the gates and wider switches the threshold was still far from linear (code 1 at 12 mV, code 63 at 130 mV), because the injected current and the input pair's current decay differently as `xp` and `xn` fall.
We changed to an auxiliary pair equal to the input pair, on the same foot, with its gates at a constant common mode near the summer output level. The threshold is then `auxn − auxp` whatever the pair's large-signal curve, and a resistive DAC with a sign swap sets that difference.
The slicer_dac testbench gives a 3.98 mV step over ±63 codes at tt, and every code measured lies within 1 mV of its ideal value.
