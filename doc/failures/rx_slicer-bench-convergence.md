# rx_slicer bench runs that stopped at ss and ff

Two 20-seed runs of the slicer bench stopped early. At ss the operating point of seed oak failed ("source stepping failed", trouble at the clock buffer's middle node), and at ff the first clock edge of seed dogwood collapsed the time step at the same node. Once that buffer was gone, one ff run in seven still collapsed its time step near 30 ps at ctlep or vdd.

The bench had driven the slicers through a two-inverter clock buffer of its own, whose 0.15 fF middle node switches in a fraction of a picosecond, and the trapezoidal rule rang at the CTLE outputs at ff, where the boost bank's large capacitors sit behind fast switches.

The clock is now an ideal 10 ps edge at the slicers. The trapezoidal rule was then damped (xmu 0.3), with which the failing ff runs that we tried again finished at a 2 ps step, but a 2 ps step later proved to move slicer thresholds at ff by up to 3 codes, and the damping moved decisions near a threshold (bench time step note). The bench now runs every transient at a 1 ps largest step on the undamped rule, where no run has collapsed its time step. A run that still fails its operating point or its time step runs once more with ngspice's full operating-point search, and the bench prints how many runs needed that.
