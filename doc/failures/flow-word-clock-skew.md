# Flow: the word clock ran a clk_2g period late

The first run of rx_core through the flow built the `clk_word` tree below the divider register, which itself sat on a leaf of the `clk_2g` tree. At the slow corner after the clock tree (`make -f flow/Makefile all`, placement estimate), the `clk_2g` registers saw 135 to 180 ps of latency and the `clk_word` registers 580 ps or more: the `clk_2g` tree, the divider's clock to output, its output inverter, the word clock buffer and a second tree. A `clk_word` register therefore changed about when the next `clk_2g` edge captured it, so the worst setup slack after the tree's repair was −496 ps (an eye-scan phase into the CDR's monitor gap), and the repair put 610 hold buffers on the paths the other way and still missed hold.

The crossings are synchronous in the RTL, so the clocks must be balanced, not excepted. After the tree is built, `flow/balance_clocks.tcl` moves the divider, the phase ring that feeds it and the `clk_2g` reset synchroniser onto the `clk_2g` port net, ahead of the tree, and puts BUFx4 cells between the port and the tree's root until the mean latency of the other `clk_2g` registers is within about one buffer's delay of that of the `clk_word` registers. In the last run it took eight cells, which moved the `clk_2g` registers from 234 ps to 502 ps against 523 ps for `clk_word` at the slow corner. The timing repair then runs in the flow's hook after the tree (SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL), on the balanced clocks.

With both Liberty corners in the flow's session, a generated clock carries the slow corner's delay up to its definition into the fast corner too, and the repair saw hold misses of about 300 ps on `clk_word` to `clk_2g` paths that a session with one corner does not. Once the tree is built, the word clock is therefore defined on the divider register's inverting output rather than on the buffer after it.

The same run measured the interpolator and static code budgets from the ideal clock edge, so the balanced tree's latency counted against them. They are now bounded from the register's clock pin (`set_max_delay -ignore_clock_latency`).

The ripple adders of the kit's full-adder map also made the CDR's monitor gap path a chain of eight full-adder cells, so the flow leaves the adders to ABC (ADDER_MAP_FILE empty) and may use SLVT cells as well as RVT.
