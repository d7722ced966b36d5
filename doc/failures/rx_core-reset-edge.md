# rx_core reset without an edge

The first training run on the link model reported an unknown output at the first fall of `clk_2g` and then never ended. The harness top started `rst_n` at 0 by an initialiser, so no falling edge reached the asynchronous resets and every register stayed unknown. `clk_word` never rose, and the harness waited on it until the shell's time limit stopped the run.

The harness now leaves `rst_n` unknown until the testbench drives it low, which is an edge, and every cocotb run has a limit of simulated time that fails it with the state it reached. The reset case of the logic bench counts every rx_core output that is unknown with `clk_2g` held, and again after release (`reset_unknown_outputs = 0`).
