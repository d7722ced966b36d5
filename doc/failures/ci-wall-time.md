# CI over its 30-minute budget

CI aims at 30 minutes on 8 cores. It took 40.2 and 47.5 minutes in two runs of the same sources before the flow was added, and 79.3 minutes in the last run, which adds the `flow` bench.

Two things set the wall time, and neither can be brought under 30 minutes without dropping a check.

- The longest chain. A `lane` bench runs the block simulations and rx_core's training on the model (about 4 CPU minutes) and then a lane-length run of 18 to 22 CPU minutes on one thread, and the 128 counted bits are the least that the PRBS rows accept. Sign-off runs the four planted faults after the specification checks, and the fault on the gain-stage DAC runs the `model` bench again at every corner (about 7 minutes). That is over 30 minutes before any waiting.
- The total work. The specification checks held about 256 CPU minutes before the flow, 32 minutes on 8 cores with no processor ever idle, and the flow bench adds about 141 CPU minutes.

Sign-off starts its runs eight at a time in the order of the rows that need them, which the locked limits fix: the lanes, the supply-jitter run and the slicer bench first, and the flow, whose rows come last, only as the lanes end. The order of the `[[bench]]` entries does not change it. The flow therefore runs on eight threads.

What was tried:

1. The block simulations in front of each lane run four at a time, and the block benches run at a lower priority than the lane-length runs, so the lanes get whole processors (lane CPU budget failure note).
2. The lane's operating point without shifts runs once instead of twice.
3. A larger largest time step and merged breakpoints in the lane-length run, which both ended the run with a time step too small.
4. Solver options on the slicer and interpolator benches (KLU, bypass, Gear), none faster (their CPU budget failure notes).

The budget stays open in `signoff/pending`.

The sign-off run in CI of 22 December 2026, on a clean clone with an empty HOME and nothing else running, took 41.2 minutes and 16407 CPU s, with the slicer bench now trimming four slicers a seed at a 1 ps step, lane-length runs that follow the channel's tail and a 1.5 ps step at ff. The longest chain is the lane at ff: 295 CPU s of block simulations and training and 1096 CPU s of lane-length run.

The sign-off run in CI on b588d2c, the same benches on the same circuits, took 40.8 minutes (2447 s) on a clean clone with nothing else running, and the release run on the same sources passed too. The budget stays open.
