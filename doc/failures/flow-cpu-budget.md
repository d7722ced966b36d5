# Flow bench over its CPU budget

The budget for the flow bench is 15 CPU minutes. Its first whole run took about 129: 7696 CPU s in the flow's steps and 71 s in the two timing sessions. The run in sign-off in CI, on eight threads, took 8458 CPU s (141 minutes) and 35 minutes of wall time. Detailed routing took 5589 s over five passes to no violation, global routing 921 s (most of it pin access), and the clock tree step with its timing repair 438 s. Every OpenROAD step also reads the 30 Liberty files (three threshold voltages at two corners) in about 25 s.

rx_core maps to 10369 cells in synthesis and 13142 after placement, the clock tree and repair, on a 2872 µm² core at 50 % utilisation. ASAP7 is slow to route at that size: on this machine 5000 cells had taken 3 to 15 minutes on 8 cores.

No cut has been tried yet. Those that could help are a lower utilisation, so that detailed routing needs fewer passes, fewer threshold-voltage flavours (fewer Liberty files a step and a smaller repair space) and fewer repair passes. The budget stays open in `signoff/pending`.

The plan's budget for the flow is now 25 CPU minutes. In the sign-off run in CI of 22 December 2026 on a clean clone with nothing else running, the flow bench took 3366 CPU s (56.1 minutes), on the same sources as before.
