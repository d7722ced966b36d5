# rx_slicer threshold DAC settling

A full-scale threshold step (code −63 to +63) took 12.9 ns at tt to come within 1 mV of its final value in a 30 ns run, and the slicer_settling testbench on that DAC failed at tt because the threshold was still moving at the end of its segments. The offset calibration changes a code every few words, so most of its searches would have counted decisions against a threshold that had not arrived.

Each auxiliary gate saw the 57 kΩ source resistance of the resistive DAC into 40 fF, a time constant of 2.3 ns at tt and 3.3 ns at ss, and a 504 mV step needs 6.2 time constants to reach 1 mV.

We divided every DAC resistor by 12.5, which leaves 4.6 kΩ at each node, and kept the 40 fF so the kickback ripple stays near 2 mV. The sign switches went from 1 to 8 fins so their resistance stays well below the source at ss, and the code drivers now have fins in proportion to their leg's conductance. The step now settles in 1.56 ns at tt, 2.31 ns at ss and 1.06 ns at ff (slicer_settling), the step is 4.00 mV with every measured code within 0.3 mV of the line (slicer_dac, tt), and clock to q at ss stays at 30.0 ps rising and 34.9 ps falling (slicer_clkq). The DAC now draws about 50 µA a slicer at tt instead of 4 µA, 0.25 mW for the seven slicers.
