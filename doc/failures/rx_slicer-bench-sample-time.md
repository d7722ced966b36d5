# rx_slicer bench read a decision too early at ss

The slicer bench at ss stopped in its front-end search on seed cedar: dp0's q stood at 0.29 V when the bench read it, 60 ps after the nominal clock edge.

At ss the clock reaches the slicer a few picoseconds later than at tt, and a decision whose input lies within a fraction of a millivolt of the threshold regenerates slowly. A bisection probes such inputs on purpose, so one of them was still moving q when it was read.

Each decision is now read 80 ps after its edge. The clock is low again by then and the SR latch holds whatever the StrongARM resolved, as it does for rx_dfe_select in the lane.

On the doubled wire loads, with the equalising device that removed the slicer's memory of its last decision, the bench stopped again at ss in the mission search: seed teak's dp0 stood at 0.20 V at 80 ps and settled low only about 100 ps after its edge, held by the SR latch's keepers. A slicer without that memory regenerates from a smaller difference when the bisection probes an input at its threshold. Each decision is now read 115 ps after its edge, just before the next one, which is where rx_dfe_select's hold latch shuts on the lane.
