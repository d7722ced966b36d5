# Flow bench over its CPU budget

The plan's budget for the flow bench is 25 CPU minutes (1500 s). The first whole run took about 129 CPU minutes (7696 CPU s in the flow's steps and 71 s in the two timing sessions), and the sign-off run in CI of 22 December 2026, on a clean clone with nothing else running, took 3366 CPU s (56.1 minutes) on eight threads. In that run detailed routing took 2242 CPU s, global routing 424 s and the clock tree step 173 s.

## Cause

Detailed routing of rx_core's 13,000 cells costs 600 to 700 CPU s a pass, and the router's first three passes route again every clip that holds a violation. The first pass leaves 2500 to 3000 violations spread over the core, most of them end-of-line keep-out and recheck markers on M2. The second pass therefore costs as much as the first, and the third 30 to 60 % of it, whatever the placement. With pin access, the first two passes alone come close to the whole budget.

A lower utilisation does not shorten the passes. At 35 % the first pass took 703 CPU s against 632 s at 50 %, because the larger core holds more clips, and it left about as many violations (2485 against 2684). At 60 % the first pass cost the same as at 50 % but left 3002 violations, so the next passes cost more. Router probes on 22 December 2026 (three threads, machine shared with other benches) took the globally routed design of the CI run. Routed on M2 to M5 only, its first pass took 616 CPU s against 621 s on M2 to M7.

The layouts of trial runs 1 and 3 also missed hold at the fast corner, by 19.4 and 10.3 ps, on paths from the phase ring (clocked ahead of the `clk_2g` tree) into the CDR's `pending` registers. The flow's hold repair ends with RSZ-0064 (not all hold checks repaired) while its worst endpoints are word clock registers, which it times with mixed corners, so the slack of these paths follows the layout.

## Changes

- Cells are RVT and SLVT. LVT is not needed for timing, and leaving it out takes 10 of the 30 Liberty files from every step and cuts the router's unique instances from 440 to 360.
- The detailed router takes the pin access points that global routing stored (`-no_pin_access` in DETAILED_ROUTE_ARGS), which saves about 200 CPU s. On the CI run's design the first pass gave the same 2714 violations with and without it.
- The flow's metrics reports after each step are not run (SKIP_REPORT_METRICS), since no row reads them.
- Idle OpenMP threads sleep (OMP_WAIT_POLICY = PASSIVE in `flow/Makefile`). On three threads the global placement of trial run 1 took 45 instead of 54 CPU s, with the same placement. The CI run's placement without I/O took 125 CPU s on eight threads against 15 s on three in trial run 1, so the saving should be larger there, but it has not been measured on eight threads.
- Utilisation stays at 50 % and placement density at 0.60.
- NUM_CORES stays at 8 for sign-off, and a run beside other jobs can set it in the environment.

## Trial runs

Every trial ran the whole bench from an empty folder (`benches/flow.py` with SIGNOFF_DIR set), and each is named as "trial run n on 22 December 2026, NUM_CORES=3, machine shared with other benches".

| Trial run | Settings | Total CPU s | Wall time | Setup slack | Hold slack | Route and antenna violations | Cells |
|---|---|---|---|---|---|---|---|
| 1 | 35 % utilisation, density 0.45, RVT and SLVT | 2773 | 19.5 min | +19.6 ps | −19.4 ps | 0, 0 | 13,250 |
| 2 | 50 %, 0.60, RVT and SLVT, stored pin access, no metrics reports, sleeping threads | 2301 | 16.3 min | +17.2 ps | +2.2 ps | 0, 0 | 13,163 |
| 3 | as trial run 2 at 60 % and 0.70 | 2650 | 18.7 min | +15.7 ps | −10.3 ps | 0, 0 | 13,011 |

The derate read back was 5 % and both corners were timed in each run.

CPU seconds of the steps, from the flow's logs. The rest of each total is the two timing sessions and the bench itself.

| Step | Trial run 1 | Trial run 2 | Trial run 3 |
|---|---|---|---|
| Synthesis | 38 | 31 | 41 |
| Floorplan | 38 | 35 | 41 |
| Placement | 139 | 82 | 84 |
| Clock tree and repair | 188 | 130 | 106 |
| Global routing (pin access) | 283 (165) | 262 (175) | 326 (211) |
| Detailed routing | 1966 | 1675 | 1955 |
| Routing passes | 703, 709, 199, 38, 1, 90 | 632, 654, 272, 80, 2 | 623, 776, 374, 135, 4 |
| Violations after the first three passes | 2485, 148, 75 | 2684, 220, 124 | 3002, 270, 117 |
| Fill and final report | 72 | 38 | 48 |

The settings of trial run 2 are now in the flow. Its 2301 CPU s still miss the budget, and its detailed routing alone took 1675 CPU s, more than the whole budget. On eight threads the router's first pass on the CI run's design took 678 CPU s against 609 s on three, so a sign-off run on eight threads will take more CPU than trial run 2. The budget stays open.

A whole run of the bench with these settings on eight threads (22 December 2026, machine shared with two lane runs) gave the figures of trial run 2 to the last digit (+17.2 ps setup, +2.2 ps hold, 13,163 cells) and took 2542 CPU s.
