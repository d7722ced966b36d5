# Eye scan on the transistor lane

The eye scan steps the monitor slicer's phase and offset and counts its disagreements with the data slicer on the matching speculative path. rx_eyescan does this in rx_core, and the logic bench checks it against the link model. This note covers the same scan run on the seeded transistor lane at tt (`make eyescan`, `benches/eyescan.py`), and compares the opening that it finds with the lane's own summer eye in the same simulations. The bench runs outside CI.

## The scan

The monitor slicer samples the even summer output on the monitor interpolator's clock. Its decision is retimed into the data clock domain in rx_dfe_select and demultiplexed into `mout[3:0]`, which changes after the fall of `clk_2g` like `dout`. Monitor bit k of a chunk is nominally the same even bit as `dout[2k]`.

rx_eyescan moves the monitor phase one code a word, far too slowly to simulate, but it sets the offset at once and then waits before it counts. We therefore run one lane run a monitor phase and step the offset inside the run:

- The monitor interpolator code is fixed from time 0 at the data code plus the phase, as it stands after rx_eyescan's move.
- At each point `thr_mon` is set to rx_core's mission value, sign-magnitude of offset plus the monitor's trim. Bench PWL sources behind the same 10 kΩ resistors as the other register bits drive it, with 20 ps edges.
- The points start 6 ns apart from 4.55 ns, the end of the lane's lead-in, on the 2 ns grid of `clk_word`. Each point has one word of dwell, in which the threshold DAC settles to 1 mV (1.6 ns at tt), and then two counted words.
- `dout` and `mout` are sampled 30 ps before each rise of `clk_2g`, and the chunks are joined into one data stream and one monitor stream.
- Monitor bit j is compared with data bit 2j + align, and the data bit before that one gives the condition, as in rx_eyescan. Disagreements and compared bits are kept for a previous bit of 0 and of 1.
- A monitor bit belongs to a point when its sampling instant lies in the point's counted words. That instant is the data clock edge of its matched bit plus the monitor phase. The data clock edge of each bit is found by rebuilding the slicer decisions from the summer outputs and matching them to the data stream.
- The align is the one in rx_core's range (−8 to 7) with the fewest disagreements at phase 0 and offset 0.
- The opening is read from the counts with the project's scan measurement: open points have no disagreement, and each condition's region is grown from phase 0 at its data slicer's threshold.

The monitor is retimed on `clk` for phases of 0 and later and on `clkb` for earlier phases (`mon_edge` 1), where the trained codes leave `mon_edge` at 0. The monitor slicer decides 11 to 31 ps after its clock. Retimed on `clk`, a decision from 12 codes early (−23 ps) arrives within a few picoseconds of the data clock edge, and one from 24 codes early arrives before it, so it would leave the lane one even bit early and disagree with its matched data bit on half the bits. Retimed on `clkb`, both arrive 57 ps or more ahead of the retiming edge and keep the latency of phase 0. rx_eyescan does not set `mon_edge`, so a scan of early phases must set MODE.mon_edge first (see Monitor retiming below).

Moving `thr_mon` does not touch the data path. The monitor slicer does load the even summer, and its kickback moves with the monitor phase, so each run measures the summer eye again.

## Grid and runs

| Setting | Value |
|---|---|
| Corner | tt (0.70 V, 25 °C), seed heron on every device, doubled DFE wire loads |
| Codes | rx_core trained on the model at tt, the same training as the `lane` bench's (the bench trains when no `make lane` run at tt is there to reuse, as in this run) |
| Monitor phase, codes from the data code (32 a UI) | −24, −12, 0, +12, +24 |
| Monitor offset, DAC steps from the trim | −36, −18, 0, +18, +36 |
| DAC step at the summer output (block simulation) | 4.29 mV |
| Trained h1 code, monitor trim | 0, 0 |
| Dwell, counted words a point | 1, 2 (32 monitor bits) |
| One run | 611.9 UI (38.24 ns) |
| Runs | one a phase, five at once, each ngspice run on one thread |
| Command | `make eyescan` (`python3 benches/eyescan.py --corner tt --reuse build/lane/tt --plot doc/plots/eye_scan_tt.png`) |
| CPU time | 1904 to 2048 s a run, 9829 s (2.7 hours) in all, 38 minutes of wall time beside a sign-off run on three processes |

A run costs 3.1 to 3.3 CPU s a simulated UI with five runs side by side. Each point compares 32 monitor bits, 13 to 19 of them in each condition. The codes are those of the `lane` bench at tt: CTLE 4, h2 0, fe_trim +8, data interpolator code 44.

## Results

The figures below are from the transistor lane at tt, `make eyescan` on 22 December 2026, on the thermometer interpolators of the present lane. Each cell gives the disagreements over the compared bits after a 0 and after a 1.

| Offset (mV) | −24 | −12 | 0 | +12 | +24 |
|---|---|---|---|---|---|
| +36 (+154) | 9/15, 7/17 | 10/15, 5/17 | 10/15, 9/17 | 8/15, 9/17 | 10/15, 9/17 |
| +18 (+77) | 10/19, 7/13 | 4/18, 0/14 | 0/18, 0/14 | 5/18, 3/14 | 7/18, 6/14 |
| 0 | 3/15, 9/17 | 0/14, 0/18 | 0/14, 0/18 | 0/14, 0/18 | 10/14, 8/18 |
| −18 (−77) | 8/16, 7/16 | 0/16, 6/16 | 0/16, 0/16 | 4/16, 4/16 | 9/16, 9/16 |
| −36 (−154) | 6/13, 9/19 | 6/13, 9/19 | 6/13, 9/19 | 6/13, 9/19 | 6/13, 9/19 |

| Figure | Scan | Summer eye at the slicers' thresholds (run at phase 0) | Scan over summer |
|---|---|---|---|
| Height | 231.4 mV | 201.5 mV | 1.15 |
| Width | 1.125 UI | 0.857 UI | 1.31 |
| Centre after a 0, after a 1 | 0, 0 mV | | |

| Figure | −24 | −12 | 0 | +12 | +24 |
|---|---|---|---|---|---|
| Monitor clock after the data clock, measured | −48.5 ps | −23.3 ps | −0.6 ps | +20.8 ps | +45.2 ps |
| `mon_edge` | 1 | 1 | 0 | 0 | 0 |
| Monitor decision after its clock, least and most | 11.4, 25.4 ps | 11.4, 28.8 ps | 11.5, 30.5 ps | 11.3, 21.8 ps | 11.3, 20.9 ps |
| Align with the fewest disagreements at offset 0 | −1 | 0 | 0 | 0 | +1 |
| Summer eye height, width, at the slicers' thresholds | 201.4 mV, 0.856 UI | 201.3 mV, 0.855 UI | 201.5 mV, 0.857 UI | 201.5 mV, 0.857 UI | 201.5 mV, 0.856 UI |
| PRBS7 errors | 0 in 512 bits | 0 in 512 | 0 in 512 | 0 in 512 | 0 in 512 |

The align is 0 at phase 0, the one of rx_core's range with the fewest disagreements there, so `mout[k]` carries the same even bit as `dout[2k]`, as in the model. The open region holds offset 0 at phases −12 to +12 and offsets −18 to +18 at phase 0, and it is closed all round, so the grid did not need widening. At ±24 codes the monitor samples 0.75 UI from the data clock edge, where the summer output already carries the neighbouring odd bit, and the best align there moves to −1 and +1.

![Eye scan at tt](plots/eye_scan_tt.png)

## Comparison with the summer eye

The scan and the summer eye agree within one grid step in height and in width. The grid brackets them and gives no finer answer. At phase 0, offsets ±18 (±77 mV) are open and ±36 (±154 mV) closed, so the height lies between 154 and 309 mV, and the scan measurement gives the count of open offsets times the step, 231 mV. At offset 0, phases ±12 are open and ±24 closed, so the width lies between 0.75 and 1.5 UI, and the measurement gives 1.125 UI. The summer eye's 201.5 mV and 0.857 UI, both taken at the data slicers' thresholds, lie inside both brackets.

To check the map point by point, the bench also reads the even summer output at the monitor clock (the data clock edge of each counted bit plus the measured monitor clock delay) against each point's threshold, on exactly the bits that the point counted. That prediction is open or closed like the scan at all 50 points and conditions (`points_open_as_summer = 50`). Where both are closed, the counts differ by a few bits at the edge of the eye, where the monitor slicer's noise, its aperture and its own DAC step decide.

The differences that remain have plain causes:

- The eye leans with phase, as on the model. At −12 the region after a 1 moves up (0 and +18 open, −18 closed) and the one after a 0 moves down (0 and −18 open, +18 closed), because the previous bit's pulse grows as the monitor moves early. At +12 both ±18 close in both conditions. The summer eye takes the height at its best phase and one centre for each condition, so it does not show the lean.
- A point counts only its own 32 bits, while the summer eye takes all 512 bits of the run, both halves, so a point can stay open on bits that miss the run's worst patterns. The summer output read on each point's own bits gives the same answer as the scan at every point.
- The monitor clock sits 0.6 ps ahead of the data clock at the same code, and the steps of ±12 codes came out 22.7 and 21.4 ps against 23.4 ps nominal, because the monitor interpolator and its buffer carry their own mismatch draw.
- The runs' summer eye is 0.857 UI wide against the 0.883 UI of the `lane` bench at tt, at the same 201.5 mV height. These runs count 512 bits against 128 and meet more patterns.

## Monitor retiming

The decision delays above show why the retiming edge follows the phase. At −12 the monitor decision lands 12 ps before to 6 ps after the data clock edge, so retimed on `clk` the monitor bit would leave in one of two chunks, depending on the decision's speed. On `clkb` it has 57 ps to the retiming edge. At −24 the decision lands 23 to 37 ps before the data clock edge, and on `clkb` it has 85 ps. At 0 the decision lands 11 to 30 ps after the data clock edge and is retimed on the next one, and at +24 it lands 59 ps before the next edge. A scan from rx_core must set MODE.mon_edge to 1 before it moves to an early phase, and back to 0 for phase 0 and later. rx_eyescan moves the phase one code a word, so the bit can be switched as the phase changes sign.

## Pilot

Before the first full runs, on the lane of 21 December 2026 (before the thermometer interpolators, with the threshold-free summer eye), a pilot ran phase 0 alone with offsets 0 and +36 (`python3 benches/eyescan.py --pilot --reuse build/lane/tt`, 304.8 UI, 1591 CPU s). The align came out as 0, as on the model, with every other align between 41 % and 56 % disagreement. Offset 0 gave 0 of 15 bits after a 0 and 0 of 17 after a 1, and +36 (148 mV) gave 13 of 19 and 6 of 13. The run's summer eye was 207.9 mV and 1.265 UI, and its 224 bits had no PRBS error.
