# Lane: no operating point with every device shifted

With the mismatch seed on every device, the lane's operating point did not converge at ss. The direct Newton solve, gmin stepping and source stepping all failed. The first lane without shifts had converged at every corner.

The cause is in the clocked blocks. Before the bench clocks start, each interpolator's output buffer sits at mid-rail and is biased at its own switching threshold, and the flip-flops of rx_div, rx_demux and rx_dfe_select are at metastable points. With every threshold shifted, these high-gain nodes no longer have one well-conditioned solution for the solver to find.

Three ways were tried:

1. Node sets on the clocked nodes from the lane without shifts. These still failed at ss.
2. ngspice's `optran` (a short transient from zero supplies that stands in for the operating point). The lane then started with the supply model at about 0.36 V instead of its DC level, so the counted window began while the mesh was still charging.
3. `.ic` on the clocked nodes only, with their values from the operating point of the lane without shifts. The seeded lane's operating point then converges for the analog blocks and the supply model, and the clocked nodes are released at time 0 and settle before the bench clocks start.

The lane bench now uses the third. `clocked_start()` in the lane bench first runs the operating point of the same deck without shifts, and its `CLOCKED` pattern chooses the nodes that get an `.ic`. The bench fails if fewer than 1000 node voltages are found. The front end, summers and supply model are never held, so the seeded offsets and the supply level come from the seeded lane's own operating point.
