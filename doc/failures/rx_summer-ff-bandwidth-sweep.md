# rx_summer testbench: bandwidth out of the sweep at ff

The summer_step testbench failed at ff before any transient ran, because its ac sweep stopped at 200 GHz and the summer's −3 dB point lies above that at ff. The measure found no crossing and ngspice reported it as an error. The old testbench fails the same way at ff.

The sweep now runs to 500 GHz. The summer gives 227 GHz at ff and 299 GHz at the slow-corner crossing with low resistors (ss models, 100 °C, rscale 0.8).
