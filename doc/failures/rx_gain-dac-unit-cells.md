# rx_gain: unit-cell DAC too costly to simulate

We first built each weight from separate one-fin devices, 63 in all, because the mismatch draw gives every device 12 mV whatever its size, so a 32-fin weight can be off by a few LSB. With its logic the gain stage grew from 3 to 107 devices, and the ctle_cal testbench at tt, which holds two gain stages, went from 3.5 to 26.7 CPU seconds. In the lane that would have been 4 % more devices on a run already close to its 20-minute budget.

The weights are now single devices of 2 to 64 fins, and the stage has 54 devices (ctle_cal takes 6.8 s). The trim is coarse by design, because each slicer trims what is left. The fe_offset bench finds each seed's code by bisection, as a trim loop would, and leaves at most 2.2 mV at tt and 5.2 mV at the slow-cold crossing, where the step error of a seeded DAC is largest.
