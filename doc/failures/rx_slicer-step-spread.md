# rx_slicer threshold step with mismatch

The first 20-seed run of the slicer bench stopped at its DAC step measurement: the monitor slicer of seed alder flipped more than 12 mV away from where the nominal step put it at code −31. Its step came out 4.66 mV, and dp0 of the same seed 4.18 mV, against 4.00 mV for a slicer without mismatch in slicer_dac at tt.

The threshold is the DAC difference scaled by the gain of the threshold pair over that of the input pair. Each of the four devices carries its own threshold shift, and a 12 mV shift moves a device's gain by several per cent at the StrongARM's small overdrive. The same ratio follows the input common mode: with the summer output at 0.542 V instead of 0.550 V, slicer_dac reads a 4.16 mV step.

The bench now measures the step on the same blocks without mismatch, driven by the summer, and reads every slicer's trim in those nominal steps. The residual after trim is read in millivolts at the slicer input and does not depend on the step.
