# Interpolator bench over its CPU budget

The project's budget for the pi bench is 5 CPU minutes a corner. In the sign-off runs in CI it takes 5.6, 5.5 and 7.9 CPU minutes at tt, ss and ff. Almost all of it is one transient: the interpolator, its clock buffer and the slicer loads through 128 code updates, every code both ways across the wrap, about 73 ns at tt. At ff the bench runs a largest step of 3 ps, which costs more points.

The sweep deck at tt (`build/pi/tt/sweep.sp`) was run three ways side by side on the same machine, with about four other simulations running:

1. As sign-off runs it (KLU): 310 CPU s, 14638 time points, 60781 iterations.
2. Without KLU: 312 CPU s, the same points and iterations.
3. KLU with `.options bypass=1`: 299 CPU s, the same points and iterations, 3.5 % less, within what the machine's load moves from run to run.

The cost is the device evaluation at about four iterations a time point. The 128 updates are what the pi_code_step row needs, so the sweep is not shortened and the budget stays open in `signoff/pending`.
