# Slicer bench over its CPU budget

The slicer bench trims dp0, dn0, the monitor and e0 for 20 seeds as rx_offset_cal trims them and reads each residual in mission mode over ±32 mV in seven halvings. Its budget is 15 CPU minutes a corner. With dp0 and the monitor alone and a ±8 mV residual search, two sign-off runs in CI took 20.2 to 34.8 CPU minutes a corner, in 878 to 974 ngspice runs of about a CPU second each. Almost all of a run is the evaluation of the BSIM-CMG devices. The largest step is 1 ps, because 2 ps moved slicer thresholds at ff by up to 3 codes (bench time step note).

Adding dn0, e0 and the edge replica made each run dearer and added runs. A calibration probe with all four slicers and the replica (442 devices) took 1.01 CPU s, where the same probe with dp0 and the monitor (260 devices) took 0.55 CPU s, both for seed alder at tt with the machine's load near 2.5. dn0's own pass adds 14 runs a seed, and the wider mission search two.

What was tried:

1. KLU in place of the default sparse solver, `.options bypass=1` and Gear integration, on a front-end probe of the two-slicer bench beside four other simulations. They took 1.83, 1.59 and 1.88 CPU s against 1.27 CPU s, and none is taken. On a four-slicer probe bypass changed nothing, at 0.76 to 0.81 CPU s with and without it.
2. A run stops as soon as the decisions it reads can no longer change, and the others' decisions are not awaited. That is checked 30, 35, 40 and 45 ps after the last edge (each StrongARM regenerated and its q at the rail it drives) and at 80 ps (q at a rail, the clock low). A calibration probe at 2 ps fell from 162 to about 105 time points. At 1 ps, with every SR latch starting from q low, seeds hazel, spruce, juniper, pine, cedar and quince at ff gave the same decisions in all 294 decks as the same decks run to 115 ps without stored operating points and at ngspice's default options, and seeds alder, birch, fir and ginkgo at tt in all 196.
3. The clock starts rising at 0 ps instead of 10 ps, which leaves out 10 ps in which nothing moves.
4. A run starts Newton from the operating point of the first run of its seed, blocks and register setting, with every slicer's threshold DAC nodes set for its own code. It then takes 6 to 10 iterations where source stepping takes 76. In the 20-seed runs at tt and ff 617 and 620 runs started so, and 8 of each fell back to stepping. The comparison of item 2 covers this too: 180 of the ff decks and 120 of the tt decks started from a stored point. Every SR latch is held at q low at the operating point, because a free latch took its state from the stored point and that changed decisions within a slicer's band. Starting from a stored point with stale DAC nodes, or from one with another front-end code, took 178 iterations (Newton failed, then source stepping), so the front-end search keeps source stepping.
5. The summer outputs at the operating point are read from the first point of a transient with the same register setting, and an operating-point run simulates only the summer it needs.
6. The replica and e0 are simulated only in the decks where e0 is searched or measured. Elsewhere the replica's inputs load the gain stage as 1.5 fF a side. Trimming seeds alder to dogwood with the replica in every deck gave the same front-end and dn0 trims.
7. Source stepping with a fixed number of steps (`srcsteps` 2, 4 and 8) did not converge (35454 iterations), and gmin stepping took 517 and 640 iterations on two seeds, so the operating point of a new setting keeps dynamic source stepping.

No seed, search step or window was cut. At a 2 ps step the 20-seed run at tt (`benches/slicer.py --corner tt`) made 1172 ngspice runs in 811 CPU s, and at ff 1368 runs in 1451 CPU s, 212 of them run again after their time step collapsed at ctlep. At 1 ps no run collapsed. The run at ff made 1158 ngspice runs in 1499 CPU s (25.0 minutes) and 438 s of wall time, and the run at tt 1156 runs in 1319 CPU s (22.0 minutes) and 384 s, with other benches' simulations beside them and the load between 3.2 and 3.7 on 8 cores. The budget is missed at both corners. The bench was not run at ss at 1 ps, nor in CI.

A 0.5 ps step moved residuals by up to 2 mV (bench time step note) and cost 1.75 times as much on six seeds at ff.

In the sign-off run in CI of 22 December 2026, on a clean clone with nothing else running but with sign-off's own eight benches beside it (a load of 15 to 17 on 8 cores while the three slicer benches ran), the bench took 1413, 1611 and 1352 CPU s at tt, ss and ff in 1156 to 1158 ngspice runs, with no run needing a second try. That is over the 15 minutes at every corner, and the budget stays open in `signoff/pending`.
