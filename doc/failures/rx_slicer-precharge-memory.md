# rx_slicer too slow on the doubled wire loads at ss

On the doubled wire loads of the DFE slicer block, the slicer took 48.6 ps from the clock to a falling `q` with 5 mV at its input at ss, against the 48 ps budget of the DFE loops (`python3 benches/dfe_timing.py --corner ss`). On the 1x loads it took 34.9 ps.

The unit precharge devices did not bring `op` and `on` back together within the low half of the clock. The side that had fallen last was still 4 mV lower when the clock rose, so the slicer kept a memory of its last decision. With the input alternating between +5 and −5 mV, every decision fought the one before and regenerated from a smaller difference. When the set and reset inverters were made 2 fins wide, their added load on `op` and `on` made the imbalance outweigh the 5 mV input, and `q` never rose.

We added a 1-fin PMOS between `op` and `on`, gated by the clock, which shorts the two nodes while the clock is low. They now meet within 1 mV before the edge. The same bench gives 35.6 ps rising and 43.7 ps falling at ss on the doubled loads, 29.5 and 34.4 ps at ss on the 1x loads, and 18.0 and 21.5 ps at ff on the doubled loads. The clock input grows from 0.67 to 0.73 fF at ss. At ss on the doubled loads the `slicer_dac` testbench gives a band of alternating decisions of 2.25 mV at code 0 and 3.0 mV at most, as on the 1x loads, where the slicer with the memory repeated its decisions and showed no band.
