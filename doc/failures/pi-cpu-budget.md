# Interpolator bench over its CPU budget

The project's budget for the pi bench is 5 CPU minutes a corner. In the sign-off runs in CI it took 5.6, 5.5 and 7.9 CPU minutes at tt, ss and ff, and 6.1, 5.9 and 9.0 in the last one. Almost all of it is one transient: the interpolator, its clock buffer and the slicer loads through 128 code updates, every code both ways across the wrap, about 73 ns at tt. At ff the bench runs a largest step of 3 ps, which costs more points.

The sweep deck at tt (`build/pi/tt/sweep.sp`) was run three ways side by side on the same machine, with about four other simulations running:

1. As sign-off runs it (KLU): 310 CPU s, 14638 time points, 60781 iterations.
2. Without KLU: 312 CPU s, the same points and iterations.
3. KLU with `.options bypass=1`: 299 CPU s, the same points and iterations, 3.5 % less, within what the machine's load moves from run to run.

The cost is the device evaluation at about four iterations a time point. The 128 updates are what the pi_code_step row needs, so the sweep is not shortened.

## Load

The whole bench was run at tt (`python3 benches/pi.py --corner tt`) twice on the same deck beside one to three other jobs on the 8-core machine (load average 1.8 to 3.3). It took 117.8 and 127.0 CPU s, of which the sweep took 106.2 and 113.9 s and the paths deck 9.9 and 11.4 s. The sweep held the same 14638 time points and 60781 iterations as the loaded runs above, so the sweep's 2.7 to 2.9 times longer CPU time there is the cost of an iteration under load, not a longer run.

The rows on rising `clkb` are read from the same sweep file as those on rising `clk`, so they add no simulation and about a second of measurement.

## Cuts looked for

Every time step of the sweep is the largest step (5 ps at tt), so the cost is the simulated time over that step, times about 4.2 iterations a point. We looked for simulated time that no figure needs and found none:

- The 2 ns lead is the start-up. At tt the phase of `clk` settles within 0.05 ps at 1.36 ns, but the ac-coupled output stage settles through its bias (150 ps at tt, 1.44 times that at ss), and ss was not run here, so the lead is kept.
- The 1.25 ns tail holds the last code's latency (up to 702 ps on `clkb` at tt) and the four edges that its dwell reads.
- A code dwells 550 ps, so a code caught one divided cycle late still shows for two cycles. At 505 ps it showed for one.
- The paths deck is 9 % of the bench and gives the data and edge path delays.

The budget stays open in `signoff/pending`. At tt the bench stays within it with little else running, and ff, at its 3 ps step, was not run again.
