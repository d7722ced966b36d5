# rx_core logic depth at 2 GHz

The first CDR decided each step from a vote sum, an integral count and the follower targets in one `clk_2g` cycle. Taken through the ORFS flow to placement at the slow corner (ASAP7 RVT, ideal clocks, no derate, then repair_timing), its worst `clk_2g` path missed by 227 ps, and the eye-scan count path on `clk_word` took 1.84 ns of its 2 ns.

Each ASAP7 gate costs 35 to 65 ps at the slow corner, and the flow maps adders to ripple chains of full-adder cells, so a 500 ps cycle holds about eight gates after the clock-to-q. The step path held two small adders, the step itself, the follower adders and the Gray code.

We cut it into pieces that fit a cycle:

- the early and late bits are formed from the inputs in the half cycle before capture, and the next cycle counts them,
- the gathered votes are a thermometer and the waiting integral requests carry sign flags, so the decision is a few gates of logic,
- each code keeps its neighbours in registers, so a step only picks among registers,
- the follower gaps are registered in two steps and the corrections in a third,
- on `clk_word` the popcounts of calibration and eye scan are registered before they are added, and the PRBS counters saturate on their top bits.

The same run then gave −124 ps with RVT cells only, −2 ps with RVT and LVT (0 after repair_timing) and +16 ps with RVT, LVT and SLVT, and every `clk_word` path kept more than 240 ps. The two paths left at the edge are the chunk vote (popcount and compare) and the step into the code registers.
