# rx_slicer bench read a decision too early at ss

The slicer bench at ss stopped in its front-end search on seed cedar: dp0's q stood at 0.29 V when the bench read it, 60 ps after the nominal clock edge.

At ss the clock reaches the slicer a few picoseconds later than at tt, and a decision whose input lies within a fraction of a millivolt of the threshold regenerates slowly. A bisection probes such inputs on purpose, so one of them was still moving q when it was read.

Each decision is now read 80 ps after its edge. The clock is low again by then and the SR latch holds whatever the StrongARM resolved, as it does for rx_dfe_select in the lane.
