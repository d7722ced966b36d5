# Edge clock deck lost at ff

The characterisation at ff stopped in the edge clock deck (xlane.xpi_e, xlane.xbuf_e and the two edge slicers under seed heron): ngspice reported a time step too small 0.6 ns into the run, with the trouble put on the interpolator's code buffer. The same deck ran at tt and ss, and without KLU it failed at the same instant.

A largest step of 1 ps or Gear integration each carried the run through. Gear with the 2 ps step cost 27 CPU s against 37 s for the trapezoidal rule at 1 ps, and the two gave delays 0.3 ps apart (52.75 ps and 52.42 ps from cki to clk_e).

Every clock deck of the characterisation now uses Gear integration. The 0.3 ps it may move a delay against the lane's trapezoidal runs is small beside the 6 ps allowed between the model's and the lane's sampling phase.
