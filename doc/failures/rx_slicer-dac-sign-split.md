# rx_slicer threshold split between the signs

In the first DAC with lower resistances (9.1 kΩ at each node) slicer_dac read every negative code about 1.3 mV below the line through code 0 and the positive codes (code −1 at −4.84 mV, code 0 at +0.47 mV, code +1 at +4.53 mV, tt).

The code drivers' resistance sits in series with each leg. At code 0 every leg pulls upper down through an NMOS and lower up through a PMOS, so both nodes lose part of their leg conductance and upper sat 0.72 mV above lower in the operating point. The sign switches swap which node reaches auxn, so the two signs differed by twice that.

The driver fins now follow the leg conductance (16, 8, 4, 2, 1 and 1 fins), so every leg loses the same share and the bits stay binary. The two end resistors that pull the nodes towards vdd are trimmed by 0.2 % against that share, which puts upper within 0.01 mV of lower at code 0 at tt, 0.14 mV at ss and 0.02 mV at ff (operating point).
