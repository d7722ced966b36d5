# Lane: lane-length runs over their CPU budget under sign-off's load

The project's budget is 20 CPU minutes for a lane-length run and 25 for the whole `lane` bench a corner. In the sign-off run that ran the lane at every corner with the trained codes, the lane-length run took 1294 CPU s at tt (21.6 min), 913 s at ss and 1471 s at ff (24.5 min), and the bench 1540, 1171 and 1744 s. The first lane at tt, without the seed, took about 3.7 CPU s a simulated UI on an otherwise idle machine; the seeded lane at tt took 6.2 under sign-off, where eight benches run at once on 8 cores: the CPU time of one run rises with the machine's load.

What was tried:

1. The block simulations in front of the lane run four at a time, and the block benches run at a lower priority, so the lanes get whole processors. This shortened sign-off's wall time but left each run's CPU time as it was.
2. The operating point of the lane without shifts (which gives the clocked blocks their start) ran twice, once from the control block and once more from its `.op` card in batch mode, printing 13 MB of node voltages. It now runs once, in 60 CPU s at ff, where the two had taken about two minutes.
3. A largest time step of 3 ps and of 4 ps instead of 2 ps, at ff. Both runs stopped with a time step too small at 2.1 ns, where the bench clocks start, after about 16 CPU minutes each. The step stays at 2 ps: a run holds about 8800 time points over 13 ns, so the largest step is seldom the one that limits it.
4. Breakpoints closer than 6 ps merged (`.option minbreak=6p`, which cut the interpolator bench's iterations by 40 %), at ff. The run stopped with a time step too small at the same instant, on the supply model's mesh site 4, after 17 CPU minutes.

The CI wall time stays open in `signoff/pending`.

In the sign-off run in CI on the final circuits (doubled wire loads of the DFE slicer block, the slicer's equalising device, CTLE codes 4, 3 and 7) the lane-length run took 1080, 974 and 1103 CPU s at tt, ss and ff, and the bench 1329, 1229 and 1378 s, so both budgets were met in that run. The next CI run of the same sources took 1258, 1136 and 1339 CPU s for the lane-length run, over 20 minutes at tt and ff, so the budget stays open. An earlier run at ff on the doubled loads, with the slicer still carrying its memory of the last decision, had taken 1873 CPU s for the same 8798 time points.

The plan's budget for a lane-length run is now 12 CPU minutes on a quiet machine. In the sign-off run in CI of 22 December 2026, on a clean clone with nothing else running, the lane-length run took 724, 665 and 1096 CPU s at tt, ss and ff and 707 s for `lane_dfe`. The runs are 225 to 228 UI long, against 208.8 UI before, because the first counted word now holds bits sent a whole pulse tail after the first (pad pulse span failure note), and at ff the largest step is 1.5 ps (lane time step failure note). tt and ff are over 12 minutes, and the budget stays open in `signoff/pending`.
