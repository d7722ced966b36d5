# Lane time step collapsed at ff

After the model's clock paths were mended, rx_core trained the lane at ff onto interpolator codes 0, 16 and 0 (data, edge, monitor) in place of 1, 17 and 1. The seeded lane at those codes stopped at 2.797 ns with "Timestep too small", trouble with node `xsupply.site4`, as the edge buffer, the edge interpolator's divider and the monitor interpolator switched together.

Runs of the same deck showed:

- KLU or the default solver: the same stop at 2.797 ns. Gear integration: a stop at 2.766 ns. Damped trapezoidal integration (xmu 0.3): a stop at 2.100 ns. 100 iterations a time point in place of 10: the same stop.
- Codes 1, 16, 0 and 0, 16, 1 stopped at 2.797 ns, and 0, 17, 0 at 3.016 ns. Codes 1, 17, 1 ran through.
- A largest step of 1.5 ps ran through, with 622 CPU s of transient against 540 at 2 ps at tt, and 1 ps ran through with 838 CPU s.

The lane now takes a largest step of 1.5 ps at ff and 2 ps at tt and ss, and a run whose time step collapses all the same runs once more at 1 ps. The lane log of the first attempt is kept as `lane_collapsed.log`, and the CPU time of both runs is counted.
