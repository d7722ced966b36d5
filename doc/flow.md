# rx_core through the OpenROAD flow

rx_core is taken through the kit's stock OpenROAD flow (ORFS, platform asap7) to a routed layout by one short makefile, `flow/Makefile`, which calls the flow's own makefile on `flow/config.mk` in a run folder under `build/`. The routed design is then timed by our own OpenSTA script, `flow/timing.tcl`, once at the slow and once at the fast Liberty corner, each in a session of its own. The bench `benches/flow.py` runs both and prints the figures. `make flow` runs it outside sign-off in `build/flow`, and sign-off runs it as its `flow` bench. `make flow-plot` draws the routed layout of the last run.

## Flow settings

- Synthesis reads the SystemVerilog with the slang front end built into Yosys and maps at the slow corner (CORNER = WC).
- Placement, clock tree and routing repair against both Liberty corners (CORNERS = slow fast, the kit's WC and BC NLDM libraries: 0.63 V and 100 °C, 0.77 V and 25 °C), with a setup margin of 10 ps and a hold margin of 15 ps.
- Cells are RVT and SLVT. With RVT cells alone the CDR's vote and step paths miss at the slow corner. LVT cells are not needed and are left out, so each step reads 20 Liberty files rather than 30.
- The kit's full-adder map is left out (ADDER_MAP_FILE empty), so that ABC builds the CDR's sums from gates rather than as ripple chains of full-adder cells.
- The core is placed at 50 % utilisation and 60 % density. At 35 % the detailed router's full passes cost more CPU, and both 35 % and 60 % missed hold (flow CPU budget failure note).
- The detailed router takes the pin access points that global routing stored (`-no_pin_access`), and the flow's own metrics reports are not run.
- The flow runs on eight threads with OR_SEED = 7, because sign-off starts it as the lanes end. A run beside other jobs sets NUM_CORES in the environment. Idle OpenMP threads sleep rather than spin (OMP_WAIT_POLICY = PASSIVE), which gave the same placement and less CPU time.
- The kit's M8 and M9 carry no resistance, so the flow's IR-drop analysis is not run.

## Word clock

`clk_word` is the output of a `clk_2g` register in rx_gearbox. The clock tree builder fails on a generated clock defined on a divider's own output, so synthesis puts a buffer cell after the register: rx_gearbox instantiates `rx_clock_buffer` under `SYNTHESIS`, which `flow/rx_clock_buffer.v` maps to a BUFx4 cell, and simulation keeps a plain assignment. The cell is dont_touch from the floorplan on (`flow/keep_clock_buffer.tcl`) and is connected to the supplies after the power grid (`flow/connect_clock_buffer.tcl`). Until the tree is built the generated clock (÷4) is defined on this buffer's output. From then on it is defined on the register's inverting output, so that the divider's own delay is timed at each corner.

The word clock's registers sit below the `clk_2g` tree, the divider and a second tree, so they would see several hundred ps more latency than the `clk_2g` registers and every crossing would fail. After the tree is built, `flow/balance_clocks.tcl` clocks the divider, its phase ring and the `clk_2g` reset synchroniser straight from the `clk_2g` port and puts BUFx4 cells ahead of the `clk_2g` tree's root until the mean latencies of both domains agree within about one buffer delay at the slow corner. The timing repair after the tree then runs in the flow's hook (`flow/post_cts.tcl`, SKIP_CTS_REPAIR_TIMING and POST_CTS_TCL) on the balanced clocks.

## Constraints

`flow/constraints.sdc` is in ps and fF. Every input is driven by a BUFx2 cell and every output carries 2 fF.

| Ports | Constraint | Reason |
|---|---|---|
| `clk_2g` | 500 ps | 2 GHz from rx_div |
| `clk_word` | generated, `clk_2g` ÷ 4 | see above |
| both clocks | uncertainty 10 ps setup, 5 ps hold | interpolator and divider jitter |
| every cell and net | derate 0.95 early, 1.05 late | |
| `dout`, `eout`, `mout` | input delay from the fall of `clk_2g`, 18.5 ps min, 49 ps max | the demux's fall-to-output delay simulated at ff and ss |
| `reg_write`, `reg_addr`, `reg_wdata` | input delay from `clk_word` at its port, 50 ps min, 800 ps max | the host runs on our `clk_word` and takes up to 40 % of the period |
| `reg_rdata`, `word`, `ready` | output delay to `clk_word` at its port, 0 ps min, 800 ps max | the same host |
| threshold, trim, CTLE, h2 and calibration codes | at most 500 ps from the register's clock pin | static analog codes, which the link model applies from the next `clk_2g` edge |
| `pi_data`, `pi_edge`, `pi_mon` | at most 250 ps from the register's clock pin | Gray codes that rx_pi takes through two flip-flops on its own clock |
| `rst_n` | false path | asserted asynchronously, released through two flip-flops in each domain |

The demux window is that of the demux bench's sign-off run of 21 December 2026 (fall to output 18.5 ps at ff, 49 ps at ss), written into the constraints. The release run of 22 December 2026 on the present lane gave the same 18.5 and 49 ps. The bench does not run the demux deck itself: in the last sign-off run the deck took about two minutes of wall time at each corner, so the two runs would cost more than the two CPU minutes we allow for them.

## Timing after routing

`flow/timing.tcl` reads the final database with one corner's Liberty files alone, because a generated clock's latency mixes the corners of one session. It reads the constraints with the tree built, propagates the clocks and takes the parasitics from the flow's layer estimate (`setRC.tcl`, `estimate_parasitics -placement`). It writes the constraints back as the tool holds them, from which the bench reads the derate. The slow session also runs `check_antennas` on the final design. The bench takes the route violations from the last pass of the detailed router and checks them against its DRC report, and every figure it prints fails the bench when its report is missing or cannot be read.

## Results

Figures of trial run 2 on 22 December 2026, NUM_CORES=3, machine shared with other benches (`flow` bench, a whole run from an empty folder with the present settings).

| Figure | Value | Limit |
|---|---|---|
| `setup_slack_ns`, worst of slow (+17.2 ps) and fast (+144.7 ps) | 0.0172 ns | at least 0 |
| `hold_slack_ns`, worst of slow (+12.5 ps) and fast (+2.2 ps) | 0.0022 ns | at least 0 |
| `derate_pct`, read back from the constraints as the tool holds them | 5 | at least 5 |
| `corners_timed` | 2 | at least 2 |
| `route_violations` | 0 | 0 |
| `antenna_violations` (nets; pins 0) | 0 | 0 |
| Cells of the final design, fill, decap and tap cells aside | 13,163 | |
| Core area | 2866.6 µm² | |

Synthesis gave 10,309 cells (1439 µm²), and the word clock was balanced with 8 BUFx4 cells (`clk_2g` 494 ps against `clk_word` 505 ps mean latency at the slow corner). The worst hold path at the fast corner runs from the phase ring, clocked ahead of the `clk_2g` tree, into the CDR's `pending` registers. The flow's hold repair ends without repairing every check, and in trial runs 1 and 3 (35 % and 60 % utilisation) these paths missed by up to 19 ps, so their slack follows the layout.

The sign-off run in CI of 21 December 2026, with LVT cells as well, gave +22.8 and +143.3 ps of setup and +18.5 and +10.1 ps of hold slack at the slow and fast corners, and 13,142 cells on a 2872.4 µm² core. The first whole run, on two threads and resumed at the clock tree step after a fix of the balancing script, gave the same figures.

The parasitics are the placement estimate, so the slack after detailed routing is that after global routing. The flow's own repair, with both corners in one session, still reports hold misses at the end of the clock tree and global routing steps. They are the mixed corners of the generated clock, and neither corner alone shows them.

Trial run 2 took 2301 CPU s and 16.3 minutes of wall time against the 25 CPU minutes we budget for the bench (flow CPU budget failure note). Detailed routing took 1675 CPU s in five passes to no violation, global routing 262 s (175 s of it pin access) and the clock tree step with the balance and repair 130 s. The sign-off run in CI of 22 December 2026, with the earlier settings on eight threads, took 3366 CPU s.

![Routed rx_core, routing layers M2 to M9](plots/flow_layout.png)

The routed layout of the release run of 22 December 2026 on the present settings (RVT and SLVT cells, 13,163 cells, the same layout as the sign-off run in CI on 9b5b1c5, drawn to the same file byte for byte), routing layers only: M2 blue, M3 red, M4 green, M5 orange, M6 magenta, M7 cyan (`make flow-plot`). The power grid runs on M5 and M6.
