# Slicer bench over its CPU budget

The project's budget for the slicer bench is 10 CPU minutes a corner. In the sign-off runs in CI it takes 20.2, 20.3 and 29.4 CPU minutes at tt, ss and ff. The bench makes 878 to 974 ngspice runs a corner: 20 seeds, a search of seven halvings for the front-end trim and for each slicer at both calibration signs, the summer operating points and the mission residuals. The halvings of one seed depend on each other, so they can't be merged, and 20 seeds are what the offset_range row needs for its spread.

One front-end probe of seed alder at tt (`build/slicer/tt/front0-01/alder/run.sp`, with `rusage all`) shows where a run goes. It takes 1.27 CPU s, of which 1.22 s is the transient and 1.11 s of that is the evaluation of the BSIM-CMG devices: 162 time points, 495 iterations. Reading the deck and the model takes 0.03 s. The transient runs 260 ps at a largest step of 2 ps, which sets about 130 of the 162 points, and 3 ps aborts with a time step too small.

What was tried on that deck, on the same machine with about four other simulations running:

1. KLU in place of the default sparse solver: 1.83 CPU s, slower.
2. `.options bypass=1`: 1.59 CPU s, slower.
3. Gear integration in place of the damped trapezoidal rule: 1.88 CPU s, slower.

None of these is taken. A cheaper bench would need fewer devices a run (the CTLE, gain stage and summer are in every run, because the trims are found through the whole front end as rx_offset_cal finds them) or fewer seeds, and neither is taken, so the budget stays open in `signoff/pending`.
