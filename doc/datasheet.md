# custom-retimer-rx datasheet

## Sources and runs

Figures are from the transistor schematics in ngspice 45 on ASAP7 unless marked model. No layout is drawn on this kit, so the layout stage doubles the wire load of the DFE slicer block: every net inside and between the four data slicers and rx_dfe_select carries 0.30 fF, and every other net of the lane keeps the estimated 0.15 fF. The load is a parameter of each instance (`cw` of rx_slicer and rx_dfe_select, `dfe_wire` of rx_lane), so both views run the same devices. Sign-off runs the doubled view, and so does every figure here that is not marked 1×. Every device of the lane, and of each block simulation that feeds the model, carries the fixed mismatch seed heron (`delvtrand`, σ = 12 mV a device, drawn from the seed's name and the device's instance path in the lane); the slicer bench uses its own 20 named seeds.

Runs are named as follows.

- **sign-off**: `.ci/run` (`make test`) on a clean clone with an empty HOME and nothing else running, 22 December 2026, which runs `signoff run signoff/rx.toml`; the bench is named in each table. Simulations are deterministic, so its figures are those of the same benches run outside it; only CPU times differ with the machine's load.
- **lane run**: `make lane` (and `CORNER=ss make lane`), the same script as sign-off's `lane` bench, run outside sign-off. The eye plots and bathtubs are drawn from sign-off's own raw files and trainings (`benches/lane.py --measure-only --plot`, with `--stage model` for the bathtubs).
- **jtol run**: `make jtol` at tt, 22 December 2026, on the present circuits: the block simulations and the model's training at tt that the eye-scan run made (`--parameters build/eyescan/tt/parameters.json`), the same as those of the `lane` bench at tt. 92.7 CPU s.
- **crossed run**: `make crossed`, each block's shortest bench at the crossed corners.
- **eye-scan run**: `make eyescan`, the eye scan on the seeded transistor lane at tt, 22 December 2026, on the present lane (thermometer interpolators, summer eye at the slicers' thresholds), beside a sign-off run on three processes.
- **1× run**: `make view-1x`, the specification benches of sign-off on the 1× view (`RX_WIRE_VIEW=1x signoff run signoff/rx.toml --only spec`), 22 December 2026, on the present circuits, on three processes (`-j 3`) beside the eye-scan run.
- **release run**: `signoff run signoff/rx.toml --release` on a clone of 4d4b9bb, 22 December 2026, the whole sign-off with the release bars, beside the end of the 1× run (see Release below).

Model figures are estimates. The model adds 1.5 mV rms noise at every slicer input and 0.5 ps rms random jitter on every sampling clock edge, from the fixed seeds noise-wren and jitter-finch, and takes the channel's pulse, the CTLE, gain and summer responses, the h2 weight, the DAC step and settling, every slicer's offset and step, the front-end offset and trim step, the interpolator's phase table and the clock-path delays from block simulations at the corner, inside the same bench.

## Results

| Figure | Limit | tt | ss | ff | Source, sign-off bench |
|---|---|---|---|---|---|
| PRBS7 bits counted, transistor lane through pads and channel | at least 127 | 128 | 128 | 128 | transistors, doubled, `lane` |
| PRBS7 errors over those bits | 0 | 0 | 0 | 0 | transistors, doubled, `lane` |
| Summer eye height at the slicers' thresholds, conditioned on the previous bit | at least 40 mV at ss | 201.5 mV | 155.5 mV | 230.0 mV | transistors, doubled, `lane` |
| Summer eye width, the same eye | at least 0.35 UI at ss | 0.883 UI | 0.816 UI | 0.892 UI | transistors, doubled, `lane` |
| Summer eye free of thresholds (printed beside): height, width | | 208.1 mV, 1.260 UI | 159.5 mV, 1.238 UI | 226.6 mV, 1.230 UI | transistors, doubled, `lane` |
| Model against transistors: eye height, eye width | at most 20 %, 20 % | 5.0 %, 0.8 % | 2.9 %, 0.6 % | 0.4 %, 0.7 % | model and transistors, doubled, `lane` |
| Model against transistors: data sampling instant | at most 0.1 UI | 0.031 UI | 0.014 UI | 0.057 UI | model and transistors, doubled, `lane` |
| Median data crossing at the replica summer against the edge clock | at most 0.1 UI | −0.017 UI | +0.034 UI | +0.017 UI | transistors, doubled, on the model's codes, `lane` |
| Latency, a bit at the pad to the word register that holds it | at most 10 ns | 3.98 ns | 4.00 ns | 3.97 ns | transistors, doubled, and rx_gearbox in Icarus, `lane` |
| Energy, clock buffers and interpolators included | at most 1.0 pJ/bit at tt | 0.415 pJ/bit | 0.298 pJ/bit | 0.584 pJ/bit | transistors, doubled, `lane` |
| Drift of the mean die supply over the counted window | at most 3 mV | 0.039 mV | 0.060 mV | 0.027 mV | transistors, doubled, `lane` |
| Both DFE taps active (CTLE code 0, h1 code 7, h2 code 3): bits, errors | at least 127, 0 | | 128, 0 | | transistors, doubled, `lane_dfe` |
| Both DFE taps active: h1 at the summer output | at least 20 mV | | 26.3 mV | | transistors, doubled, `lane_dfe` |
| Both DFE taps active: summer eye height at the slicers' thresholds, conditioned | at least 40 mV | | 67.3 mV | | transistors, doubled, `lane_dfe` |
| Both DFE taps active, model against transistors: eye height, eye width, sampling instant | at most 20 %, 20 %, 0.1 UI | | 0.7 %, 10.4 %, 0.064 UI | | model and transistors, doubled, `lane_dfe` |
| Supply-induced jitter of the data clock, rising edges of `clk` (the even half), seven aggressors, peak to peak | at most 3 ps | | 0.30 ps | | transistors, doubled, `psij` |
| Data slicer clock to latch output, 5 mV in | at most 48 ps | 29.8 ps | 43.7 ps | 21.5 ps | transistors, doubled, `dfe_timing` |
| Summer tap-2 and input-step settling to 90 % | at most 35 ps | 7.6, 5.5 ps | 10.2, 5.9 ps | 6.1, 5.2 ps | transistors, doubled, `dfe_timing` |
| Unrolled loop: hold latch setup and hold slack at the slicer's delay | at least 0 | 89, 24.5 ps | 70, 35 ps | 98.5, 19 ps | transistors, doubled, `dfe_timing` |
| Tap-2 loop margin; wrong held decisions | at least 0; 0 | 36.4 ps; 0 | 25.8 ps; 0 | 41.9 ps; 0 | transistors, doubled, `dfe_timing` |
| Errors on the model after rx_core reports ready | 0 | 0 in 100032 bits | 0 in 100032 bits | 0 in 100032 bits | model, `model` |
| Reset release to ready | at most 10 µs | 5.60 µs | 5.60 µs | 5.60 µs | model, `model` |
| Sinusoidal jitter tolerated at 4 MHz | at least 0.6 UIpp | 1.5 UIpp | 1.5 UIpp | 1.5 UIpp | model, `model` |
| Sinusoidal jitter tolerated at 100 MHz | at least 0.1 UIpp | 0.6 UIpp | 0.45 UIpp | 0.6 UIpp | model, `model` |
| Frequency offset tracked, either sign | at least 300 ppm | 600 ppm | 600 ppm | 600 ppm | model, `model` |
| Estimated timing margin at 1e-12, twice the smaller side of the phases where rx_core locked (stretch) | at least 0.15 UI | 0.646 UI | 0.514 UI | 0.510 UI | model, `model` |
| Slicer offset after trim, worst of dp0, dn0, e0 and the monitor over 20 seeds | at most 8 mV | 6.0 mV | 4.0 mV | 5.0 mV | transistors, doubled, `slicer` |
| Residual searches (±32 mV) ending at their window's edge | 0 | 0 | 0 | 0 | transistors, doubled, `slicer` |
| Trim range over σ of the offset it cancels, smallest part | at least 4 | 5.11 | 4.62 | 5.59 | transistors, doubled, `slicer` |
| Slicer offset before trim, worst (stretch) | | 138 mV | 117 mV | 152 mV | transistors, doubled, `slicer` |
| Interpolator codes a period, backward steps, INL, the worse of rising `clk` and `clkb` | 64, 0, at most 15° | 64, 0, 5.3° | 64, 0, 5.1° | 64, 0, 9.5° | transistors, doubled, `pi` |
| Interpolator phase change between consecutive edges of `clk` and `clkb` while stepping | at most 4 ps | 3.20 ps | 3.63 ps | 3.80 ps | transistors, doubled, `pi` |
| rx_core bench: failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 10, 0 | | | RTL, `logic` |
| Slicer residual after calibration with the far end transmitting | at most 8 mV | 1.0 mV | | | RTL and model, `logic` |
| Largest interpolator code change between two `clk_2g` cycles | at most 1 code | 1 | | | RTL, `logic` |
| Routed rx_core, worst setup and hold slack of the slow and fast Liberty corners, each alone, 5 % derate | at least 0 | 0.0172 ns, 0.0022 ns | | | OpenROAD flow and OpenSTA, `flow` |
| Derate applied; Liberty corners timed | at least 5 %; at least 2 | 5 %; 2 | | | OpenROAD flow and OpenSTA, `flow` |
| Detailed-route and antenna violations of the routed rx_core | 0; 0 | 0; 0 | | | OpenROAD flow, `flow` |
| Demux output changes off a fall of `clk_2g`; word errors | 0; 0 | 0; 0 | 0; 0 | 0; 0 | transistors, `demux` |
| DFE slicer block nets off the doubled 0.30 fF; other lane nets off 0.15 fF; nets without wire | 0; 0; 0 | 0; 0; 0 (163 block nets) | | | lane netlist, `wire_view` |
| Anti-resonance error; peak reduction | at most 1 %; at least 50 % | 0.067 %; 87.7 % | 0.046 %; 85.2 % | 0.056 %; 89.0 % | supply model, `pdn` |
| Channel loss at 8 GHz | 14.0 ± 0.3 dB | 14.00 dB | | | channel model, `make channel` |

## Transistor lane with the trained codes

The `lane` bench runs the block simulations and rx_core's training on the model at the corner, then the whole transistor lane with seed heron on every device, through the transmitter, channel and supply model with seven aggressors, on the codes that rx_core reached. It counts 128 bits at the demux outputs. The counted window follows the channel: the first counted word holds bits sent at least the summer pulse's tail (down to 1 % of its peak, 19 UI at tt and ss and 15 UI at ff) after the first bit, so the run is 225 to 228 UI long (14.05 to 14.25 ns). At ff the lane takes a largest time step of 1.5 ps and at tt and ss 2 ps (lane time step failure note). Figures are from sign-off.

The summer eye is conditioned on the previous bit and taken at each data slicer's effective threshold, its trained code times its own DAC step plus its own offset (from the model's block simulations), one level for every phase and each half at its own dn and dp slicers. Its height is twice the smaller margin of the ones and the zeros from that threshold at the best phase, and its width is the span around that phase where every condition stays open. The model's eye over the same bits is taken by the same function. The threshold-free eye, which opens at each phase from the highest zero to the lowest one, is printed beside it. The edge figure is the median, over the 64 counted transitions, of the edge slicer's clock edge less the instant the replica summer output crosses that slicer's threshold, positive where the clock is late: a bang-bang loop on these transistors would lock at zero.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bits counted, errors | 128, 0 | 128, 0 | 128, 0 |
| Eye at the thresholds: height, width | 201.5 mV, 0.883 UI | 155.5 mV, 0.816 UI | 230.0 mV, 0.892 UI |
| The model's eye at the same codes over the same bits | 211.6 mV, 0.890 UI | 160.1 mV, 0.812 UI | 230.9 mV, 0.886 UI |
| Threshold-free eye: height, width | 208.1 mV, 1.260 UI | 159.5 mV, 1.238 UI | 226.6 mV, 1.230 UI |
| Data clock edge after the eye centre, lane and model | 0.005, 0.036 UI | 0.047, 0.061 UI | 0.051, 0.108 UI |
| Edge clock after the median crossing at the replica summer | −0.017 UI | +0.034 UI | +0.017 UI |
| Share of counted edge samples that read late | 0.69 | 0.95 | 0.94 |
| h1 at the summer output (half the distance between the threshold-free eye centres) | 2.8 mV | 2.7 mV | −2.0 mV |
| Thresholds against their eye centres: dp0, dn0, dp1, dn1 | −0.1, +7.3, +2.1, +2.6 mV | +0.4, +4.1, −4.0, +4.3 mV | +5.9, −1.7, +8.6, −5.7 mV |
| Front-end offset at the even and odd summer outputs, before the trim (block simulation) | −59.5, −55.5 mV | −38.1, −36.3 mV | −69.7, −65.1 mV |
| The same after the trim (the lane's threshold-free eye centres) | −0.1, +5.6 mV | −1.3, +1.7 mV | −4.1, +1.9 mV |
| Energy; mean lane supply current | 0.415 pJ/bit; 9.50 mA | 0.298 pJ/bit; 7.19 mA | 0.584 pJ/bit; 12.75 mA |
| Drift of the mean die supply, first against last 2 ns | 0.039 mV | 0.060 mV | 0.027 mV |
| Codes: CTLE, h2, fe_trim | 4, 0, +8 | 3, 0, +8 | 7, 0, +7 |
| Codes: dp0, dn0, dp1, dn1, e0, e1, mon | −3, +3, +4, +2, +1, −6, 0 | −2, +3, +3, 0, 0, −8, 0 | −4, +1, +3, +1, 0, −7, −1 |
| Codes: interpolators data, edge, monitor (binary) | 55, 7, 55 | 14, 30, 14 | 2, 18, 2 |

128 bits show that the lane carries data on the trained codes and prove no error rate. The edge clock lands within 0.034 UI of the median crossing at every corner. The share of edge samples that read late is 0.69 to 0.95 although the clock sits on the median crossing, because a StrongARM samples a few picoseconds after its clock's mid-rail crossing; the data slicers share that delay. The data clock lands 0.005 to 0.051 UI after the eye centre on the lane and 0.036 to 0.108 UI after it on the model, within 0.06 UI of each other. The trims leave the thresholds within 8.6 mV of their threshold-free eye centres (dp1 at ff). The eye at the thresholds reads 3.4 to 6.6 mV off the threshold-free height, lower at tt and ss and higher at ff, because each half is taken at its own thresholds.

## Latency

The `lane` bench prints the latency from a bit at the pad to the word register that holds it, at each corner. The transistor lane gives the first part. The delay from a bit leaving the transmitter to the peak of its pulse at the pad is the lag at which the pad waveform correlates best with the sent bits, and the bit is taken to reach the pad half a UI before that peak. From there to the rising edge of `clk_2g` that captures its chunk into rx_core is measured for the first bit of every counted chunk, which waits longest, and the worst is kept. The second part is rx_gearbox's register stages in Icarus (`benches/gearbox_latency.sv`): from a chunk's capture to the word register that holds it, worst place in the word. The first chunk of a word is held 6 `clk_2g` cycles, 3.0 ns. Figures are from sign-off.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Source to pulse peak at the pad (channel and pads) | | 3.385 ns | 3.386 ns | 3.384 ns |
| Pad to the capture into rx_core (front end, slicers, rx_dfe_select, demux and the wait for the edge) | | 0.977 ns | 1.000 ns | 0.968 ns |
| Capture to the word register (rx_gearbox, RTL) | | 3.0 ns | 3.0 ns | 3.0 ns |
| Latency | at most 10 ns | 3.98 ns | 4.00 ns | 3.97 ns |

The RTL stages carry no gate delay, so the clock-to-output delay of the flip-flops and the word clock's tree are not in the figure. The routed rx_core balances `clk_word` against `clk_2g` to within 11 ps at the slow corner (see Logic flow).

## Lane with both DFE taps active

At ss the model chooses CTLE code 3, which leaves the first post-cursor at the summer output within 3.1 mV of zero, so no speculative pair or tap-2 loop would carry data. The `lane_dfe` bench (`make lane-dfe`) runs the same seeded lane at ss with the CTLE set to the highest code below the chosen one whose first post-cursor, at that code's best phase on the model, is at least 20 mV. That is code 0, whose boost is the CTLE's parasitic one alone (CTLE floor failure note). The model takes h1 code 7 and h2 code 3 at code 0 by the margin at 1e-12, and rx_core trains on the model with those codes, so every trim and interpolator code in the run is rx_core's own. Figures are from sign-off.

| Figure | Limit | ss |
|---|---|---|
| Bits counted, errors | at least 127, 0 | 128, 0 |
| h1 at the summer output (half the distance between the threshold-free eye centres) | at least 20 mV | 26.3 mV |
| Eye at the thresholds: height, width | at least 40 mV | 67.3 mV, 0.717 UI |
| The model's eye at the same codes over the same bits | | 67.8 mV, 0.791 UI |
| Model against transistors: height, width, data sampling instant | at most 20 %, 20 %, 0.1 UI | 0.7 %, 10.4 %, 0.064 UI |
| Threshold-free eye: height, width | | 67.2 mV, 0.881 UI |
| The model at code 0, best phase: main cursor, h1, h2 | | 53.9, 26.7, 11.1 mV |
| Data clock edge after the eye centre, lane and model | | 0.163, 0.226 UI |
| Edge clock after the median crossing at the replica summer | | +0.062 UI |
| Thresholds against their eye centres: dp0, dn0, dp1, dn1 | | +2.4, +0.1, +2.7, −7.5 mV |
| Front-end offset at the even and odd summer outputs, before and after the trim | | −37.0, −36.5 mV; −0.3, +2.3 mV |
| Codes: CTLE, h2, fe_trim; dp0, dn0, dp1, dn1; interpolators data, edge (binary) | | 0, 3, +8; +5, −4, +9, −7; 55, 7 |
| Energy | | 0.298 pJ/bit |

Each speculative threshold is the h1 code 7 away from its own slicer's trim, so the two slicers of a pair disagree on every bit that lands between them, and the held decisions drive tap 2 at code 3. The model's eye width at the thresholds is 10.4 % wider than the lane's, against the 20 % of the agreement row, and its eye height agrees within 0.7 %. With h1 at 26 mV left on the replica summer, which has no DFE, the bang-bang loop locks the data clock 0.16 UI after the eye centre on the lane and 0.23 UI after it on the model. The edge figure is printed for this run and held to nothing, because the row on the lock point is the trained lane's. In an earlier run of this bench at ss, whose count began about 12 UI after the first bit reached the slicers, the first counted bits had no history on the line and one was an error (pad pulse span failure note); the count now starts after the pulse's tail of 20 UI.

![Summer eye at ss with both DFE taps active](plots/eye_dfe_ss.png)

## DFE slicer block timing

The `dfe_timing` bench runs three decks at each corner on the doubled wire loads: a data slicer's clock to latch output with 5 mV at its input and the summer's settling (both with the next stage as load), and then rx_dfe_select with its inputs landing at that clock-to-latch delay. The unrolled loop's margin is the hold latch's setup slack (the speculative mux output settles before the latch shuts). The tap-2 loop's margin is 2 UI less the way from the data clock edge at the slicer to the last change of `d_even`, `d_odd` and their complements, less the summer's tap-2 settling to 90 %. Figures are from sign-off.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Clock to latch output, 5 mV in, rising and falling | at most 48 ps | 24.5, 29.8 ps | 35.6, 43.7 ps | 18.0, 21.5 ps |
| Summer tap-2 settling to 90 %; input-step settling to 90 % | at most 35 ps | 7.6; 5.5 ps | 10.2; 5.9 ps | 6.1; 5.2 ps |
| Unrolled loop: hold latch setup slack at that slicer delay | at least 0 | 89 ps | 70 ps | 98.5 ps |
| Hold latch hold slack | at least 0 | 24.5 ps | 35 ps | 19 ps |
| Tap-2 loop: 2 UI less decision to held output and tap settling | at least 0 | 36.4 ps | 25.8 ps | 41.9 ps |
| Wrong held decisions, disagreeing speculative pairs | 0 | 0 | 0 | 0 |
| Mux select to output | | 11 ps | 15.5 ps | 8.5 ps |

The deck's own runs at fixed slicer delays of 20, 35 and 48 ps give no wrong decision at tt and ff. At ss on the doubled loads the 48 ps run reads 4 wrong values, all on the complement outputs `d_evenb` and `d_oddb`, which are still moving at the deck's read point 30 ps after the hold latch opens and are right 0.5 ps later; at the slicer's own delay of 44 ps there is none.

On the doubled loads the slicer first took 48.6 ps from clock to a falling output at ss, against the 48 ps of the DFE loops' budget, because its unit precharge devices left the last decision's imbalance on the latch nodes. A clocked device that shorts the two latch nodes while the clock is low mended it (slicer precharge failure note).

## Supply-induced jitter

The `psij` bench runs the seeded lane at ss on its trained codes, on the supply model with the seven aggressors, and counts 64 bits. In the same deck a copy of rx_pi and rx_clkbuf with the lane's data-clock loads (four data slicers, rx_dfe_select and rx_div, every device shifted as the lane's own) runs on an ideal supply. Two more copies run on supply models of their own, one with the aggressors off and one with them in phase, each drawing the lane's current less that of the copied clock path; they drive the interpolator bench's capacitor stand-in of 8 fF a phase, to keep the run's cost down. The jitter is the peak-to-peak difference between the rising edges of each copy's `clk`, which clocks the even half's slicers, and those of the ideal copy's `clk` over the counted window. The bench does not time `clkb`, on whose rising edges the odd half samples, so the figures below are the even half's. Figures are from the `psij` bench of `.ci/run` on a clean clone of 1e9d12c, 23 December 2026, on the circuits of the sign-off run, whose 0.30 ps in the Results table they repeat.

| Figure | Limit | ss |
|---|---|---|
| Rising `clk` against its ideal-supply copy, peak to peak, seven aggressors staggered | at most 3 ps | 0.30 ps (rms 0.11 ps, 36 edges) |
| The same with the aggressors off; in phase (copies on the stand-in load) | | 0.16 ps; 0.16 ps |
| Interpolator output alone against its copy, peak to peak | | 0.05 ps |
| Lane supply ripple over the window, peak to peak; the copies' | | 0.39 mV; 0.33 mV off, 0.38 mV in phase |
| Mean supply of the copies against the lane's, off and in phase | | +2.09 mV, −0.01 mV |
| `clk` delay against the supply | | −0.158 ps/mV |
| Lane bits, errors | | 72, 0 |

![Supply-induced jitter at ss](plots/psij_ss.png)

The supply moves rising `clk` by −0.158 ps/mV, so the lane's 0.39 mV of supply ripple over the window accounts for about 0.06 ps. The rest of the difference between the lane and its ideal copy follows the clock buffer, where the lane's slicers decide on data while the copy's see a static input.

## Eye scan on the transistor lane

rx_eyescan's scan was run on the seeded transistor lane at tt (`make eyescan`, outside CI, eye-scan run). rx_core moves the monitor phase one code a word, far too slowly to simulate, so the bench runs one lane a monitor phase, with the monitor interpolator code fixed from time 0 as rx_eyescan leaves it after its move, and steps `thr_mon` inside the run to rx_core's value for each offset. Each point has one word of dwell and two counted words, 32 monitor bits against the data slicer on the matching speculative path (rx_eyescan's rule: monitor bit k against data bit 2k + align, split by the bit before). The grid is 5 phases (−24 to +24 codes, 0.375 UI apart) by 5 offsets (−154 to +154 mV, 77 mV apart), five lane runs of 611.9 UI with 512 bits each and 0 PRBS errors in each, 9829 CPU s in all.

| Figure | Scan | Summer eye at the slicers' thresholds, same runs |
|---|---|---|
| Height | 231.4 mV (open from −77 to +77 mV at phase 0, closed at ±154 mV) | 201.5 mV |
| Width | 1.125 UI (open from −0.375 to +0.375 UI at offset 0, closed at ±0.75 UI) | 0.857 UI |
| Align with the fewest disagreements | 0, so `mout[k]` is the bit of `dout[2k]` | |

The grid brackets the opening, so the scan agrees with the summer eye to within one step on each axis. Reading the summer output at the monitor clock on the bits that each point counted gives the same open or closed answer at all 50 points and conditions. At phases before the data clock the monitor decision arrives within a few picoseconds of the data clock edge, so the scan retimes it on `clkb` there (MODE.mon_edge = 1) and on `clk` from phase 0 on. rx_eyescan does not switch MODE.mon_edge itself, so software sets it to 1 before a scan moves to a negative phase and back to 0 after. The counts at every point and the clock and decision delays of each run are in the eye-scan note (`doc/eyescan.md`).

![Eye scan at tt](plots/eye_scan_tt.png)

## Margins at both wire loads

Each margin below is from the 1× run and from the release run (doubled view), both of 22 December 2026 on the present circuits and benches. The release run is sign-off's whole run on the same sources as the sign-off run in CI, and its figures are those of CI: the simulations are deterministic. In the 1× run every row of the specification was met except `dfe_wire_view`, which holds the DFE slicer block's nets at the doubled load and so counts all 163 of them off it in the 1× view, as it should.

<!-- This table is generated by `python3 -m model.margins build/views/1x <doubled run>/build/signoff/rx/spec` from the logs of the two runs; edit the generator, not the table. -->

1× view: 1× run (make view-1x), 22 December 2026, on the present circuits. Doubled view: release run (signoff run signoff/rx.toml --release), 22 December 2026, on 4d4b9bb, the same sources as the sign-off run in CI.

| Margin | Corner | Limit | 1× view | Doubled view |
|---|---|---|---|---|
| Lane eye height at the slicers' thresholds, conditioned | tt | at least 40 mV at ss | 205 mV | 202 mV |
| Lane eye height at the slicers' thresholds, conditioned | ss | at least 40 mV at ss | 152 mV | 156 mV |
| Lane eye height at the slicers' thresholds, conditioned | ff | at least 40 mV at ss | 231 mV | 230 mV |
| Lane eye width, the same eye | tt | at least 0.35 UI at ss | 0.88 UI | 0.88 UI |
| Lane eye width, the same eye | ss | at least 0.35 UI at ss | 0.81 UI | 0.82 UI |
| Lane eye width, the same eye | ff | at least 0.35 UI at ss | 0.90 UI | 0.89 UI |
| Data clock against the eye centre | tt |  | +0.005 UI | +0.005 UI |
| Data clock against the eye centre | ss |  | +0.044 UI | +0.047 UI |
| Data clock against the eye centre | ff |  | +0.047 UI | +0.051 UI |
| Data crossing against the edge clock, where the loop would lock | tt | at most 0.1 UI either way | -0.017 UI | -0.017 UI |
| Data crossing against the edge clock, where the loop would lock | ss | at most 0.1 UI either way | +0.034 UI | +0.034 UI |
| Data crossing against the edge clock, where the loop would lock | ff | at most 0.1 UI either way | +0.017 UI | +0.017 UI |
| Lane bits counted | tt | at least 127 | 128 | 128 |
| Lane bits counted | ss | at least 127 | 128 | 128 |
| Lane bits counted | ff | at least 127 | 128 | 128 |
| Lane bit errors | tt | 0 | 0 | 0 |
| Lane bit errors | ss | 0 | 0 | 0 |
| Lane bit errors | ff | 0 | 0 | 0 |
| Lane with both DFE taps active: bit errors | ss | 0 | 0 | 0 |
| Lane with both DFE taps active: h1 at the summer output | ss | at least 20 mV | 26.4 mV | 26.3 mV |
| Lane with both DFE taps active: eye height | ss | at least 40 mV | 64 mV | 67 mV |
| Supply-induced jitter of the data clock, rising `clk`, peak to peak | ss | at most 3 ps | 0.34 ps | 0.30 ps |
| Interpolator phase change while stepping | tt | at most 4 ps | 3.20 ps | 3.20 ps |
| Interpolator phase change while stepping | ss | at most 4 ps | 3.63 ps | 3.63 ps |
| Interpolator phase change while stepping | ff | at most 4 ps | 3.80 ps | 3.80 ps |
| Slicer clock to latch output, 5 mV in | ss | at most 48 ps | 34.4 ps | 43.7 ps |
| Unrolled loop: mux settled before the hold latch shuts | ss | at least 0 ps | 82.5 ps | 70.0 ps |
| Unrolled loop: mux settled before the hold latch shuts | ff | at least 0 ps | 102.5 ps | 98.5 ps |
| Tap-2 loop: summer settled before the next decision | ss | at least 0 ps | 29.8 ps | 25.8 ps |
| Tap-2 loop: summer settled before the next decision | ff | at least 0 ps | 42.9 ps | 41.9 ps |
| Slicer offset after trim, worst of 20 seeds | tt | at most 8 mV | 6.00 mV | 6.00 mV |
| Slicer offset after trim, worst of 20 seeds | ss | at most 8 mV | 4.00 mV | 4.00 mV |
| Slicer offset after trim, worst of 20 seeds | ff | at most 8 mV | 5.00 mV | 5.00 mV |
| Jitter tolerance at 4 MHz (model) | tt | at least 0.6 UIpp | 1.50 UIpp | 1.50 UIpp |
| Jitter tolerance at 4 MHz (model) | ss | at least 0.6 UIpp | 1.50 UIpp | 1.50 UIpp |
| Jitter tolerance at 4 MHz (model) | ff | at least 0.6 UIpp | 1.50 UIpp | 1.50 UIpp |
| Jitter tolerance at 100 MHz (model) | tt | at least 0.1 UIpp | 0.45 UIpp | 0.60 UIpp |
| Jitter tolerance at 100 MHz (model) | ss | at least 0.1 UIpp | 0.45 UIpp | 0.45 UIpp |
| Jitter tolerance at 100 MHz (model) | ff | at least 0.1 UIpp | 0.60 UIpp | 0.60 UIpp |
| Timing margin at 1e-12 (model) | tt | at least 0.15 UI | 0.654 UI | 0.646 UI |
| Timing margin at 1e-12 (model) | ss | at least 0.15 UI | 0.519 UI | 0.514 UI |
| Timing margin at 1e-12 (model) | ff | at least 0.15 UI | 0.517 UI | 0.510 UI |
| Energy | tt | at most 1.0 pJ/bit | 0.414 pJ/bit | 0.415 pJ/bit |

No margin falls below its limit in either view. On the doubled loads the slicer's clock to latch at ss grows by 9.3 ps, and the unrolled and tap-2 loops lose 12.5 and 4 ps at ss and 4 and 1 ps at ff. The lane's eye at the thresholds moves by at most 4 mV and 0.01 UI, its data clock lands up to 0.004 UI later against the eye centre, and the edge phase does not move. The eye with both taps active gains 3 mV and the supply-induced jitter falls by 0.04 ps. The interpolator bench and the slicer bench print the same figures in both views. The model's tolerance at 100 MHz at tt moves by one ladder point, and its margin at 1e-12 by at most 0.008 UI; the two runs differ only in the wire load of the DFE slicer block, which reaches the model through its block simulations at the corner.

## Link model and rx_core

rx_core runs in Icarus with the link model at each corner, in the sign-off bench `model`. The CTLE code and the taps are the model's choice by the estimated margin at 1e-12, with every data slicer taken 8 mV (the specification's limit) off its condition's centre; rx_core then calibrates with the far end transmitting and acquires lock. After training the margin at 1e-12 is read left and right of the phases where rx_core locked, the even and the odd half's, with each data slicer's residual from its trim, and the figure is twice the smaller side. Each tolerance point counts 100000 bits after lock, and a ladder stops at its first point with an error. The margin is an estimate with 1.5 mV rms noise and 0.5 ps rms random jitter.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| CTLE code; h1 and h2 codes | | 4; 0, 0 | 3; 0, 0 | 7; 0, 0 |
| Pulse at the summer output: pre-cursor, main, h1, h2 | | 3.9, 130.2, −1.0, −3.3 mV | 4.0, 102.3, +3.1, −4.0 mV | 3.4, 139.0, −6.4, −5.7 mV |
| Estimated timing margin at 1e-12 at the locked phases (stretch row) | at least 0.15 UI | 0.646 UI | 0.514 UI | 0.510 UI |
| The same, left and right of the locked phases | | 0.390, 0.323 UI | 0.375, 0.257 UI | 0.471, 0.255 UI |
| Locked phases against the pulse peak, even and odd half | | +0.018, +0.009 UI | +0.082, −0.006 UI | +0.083, +0.087 UI |
| Residuals of dn0, dp0, dn1, dp1 from their trims | | +3.8, +2.5, +2.1, +3.8 mV | +1.1, +2.9, −0.2, +2.4 mV | +0.9, +2.6, +0.4, +2.8 mV |
| Bathtub width around its own optimum, every slicer 8 mV off | | 0.698 UI | 0.674 UI | 0.700 UI |
| Reset release to ready | at most 10 µs | 5.60 µs | 5.60 µs | 5.60 µs |
| Errors after ready | 0 | 0 in 100032 bits | 0 in 100032 bits | 0 in 100032 bits |
| Frequency offset of either sign (ladder 300, 600, 900 ppm) | at least 300 ppm | 600 ppm | 600 ppm | 600 ppm |
| Sinusoidal jitter at 4 MHz (ladder 0.6, 1.0, 1.5, 2.0 UIpp) | at least 0.6 UIpp | 1.5 UIpp | 1.5 UIpp | 1.5 UIpp |
| Sinusoidal jitter at 100 MHz (ladder 0.1, 0.2, 0.3, 0.45, 0.6 UIpp) | at least 0.1 UIpp | 0.6 UIpp (top of ladder) | 0.45 UIpp | 0.6 UIpp (top of ladder) |

Training time is set mostly by the sequencer's dwell and count lengths, which are counted in words, not by the analog figures. The locked phases lie −0.01 to +0.09 UI from the pulse peak, where the bang-bang loop balances its edge votes, and the margin to the right is the smaller at every corner. The chosen CTLE codes leave both post-cursors within 6.4 mV of zero, so the model keeps h1 and h2 at 0 and the speculative pairs share one threshold. The run with both taps active is described above.

The jitter tolerance sweep at tt (jtol run, 22 December 2026, on the present circuits; its own ladders at each frequency, from 0.5 to 2.5 times a rough expected limit) tolerated 5, 3, 1.5, 0.8, 0.6, 0.6, 0.5 and 0.6 UIpp at 1, 2, 4, 10, 20, 50, 100 and 200 MHz, each with zero errors in 100000 bits, and failed at the next ladder point each time. These are estimates with 1.5 mV rms noise and 0.5 ps rms random jitter. At 100 MHz the sweep failed at 0.6 UIpp where the `model` bench at tt passed it: the two runs train and count through different ladders, so the noise and jitter draws at 0.6 UIpp differ, and 0.6 UIpp at 100 MHz lies at the edge of what the loop tolerates at tt. Both are far above the 0.1 UIpp limit.

## Slicer offsets and trims

The `slicer` bench runs 20 named seeds at each corner. For each seed the front end, the even summer with dp0, dn0 and the monitor, and an edge replica summer with e0 (wired as in rx_lane, tap off) are simulated with every device seeded, and the trims are found under `cal_en` as rx_offset_cal finds them: the front-end trim against dp0, then dp0, e0 and the monitor and after them dn0, each at both `cal_sign` values at full-scale h2, each trim midway between the 75 % and 25 % crossings. The residual is then read in mission mode with d[n−2] toggling, by a bench level at the slicer input searched over ±32 mV (four times the 8 mV limit) in seven halvings, to 0.5 mV; a search that ends at its window's edge counts as a hit. Every transient runs at a 1 ps largest step, because a 2 ps step moved thresholds at ff by up to 3 codes (bench time step failure note). Figures are from sign-off.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Slicer offset after trim, worst of 80 slicers (dp0, dn0, e0, monitor) | at most 8 mV | 6.0 mV | 4.0 mV | 5.0 mV |
| Residual searches ending at their window's edge | 0 | 0 | 0 | 0 |
| Slicer offset before trim, worst (reported) | | 137.7 mV | 117.1 mV | 151.7 mV |
| Trim range over σ, the smallest of the three parts | at least 4 | 5.11 | 4.62 | 5.59 |
| Data and monitor part: range left after the largest h1 (64 mV), σ of the offsets they trim | | 214.6 mV, 36.9 mV (5.81) | 182.1 mV, 36.7 mV (4.96) | 248.7 mV, 37.8 mV (6.58) |
| Edge part: the whole range, σ of what e0's trim cancels | | 310.9 mV, 60.8 mV (5.11) | 278.2 mV, 60.2 mV (4.62) | 349.9 mV, 62.6 mV (5.59) |
| Front-end part: 63 steps at the summer output, σ of the offset the trim cancels | | 252.3 mV, 44.3 mV (5.69) | 173.3 mV, 35.6 mV (4.87) | 310.3 mV, 50.2 mV (6.18) |
| Threshold DAC step, data and monitor slicers; edge slicer (blocks without mismatch) | | 4.42; 4.93 mV | 3.91; 4.42 mV | 4.96; 5.55 mV |
| Front-end trim step at the summer output, smallest over the seeds | | 4.01 mV | 2.75 mV | 4.93 mV |
| Summer output swing from code 0 to full scale, smallest over the seeds (reported) | | 184.3 mV | 148.4 mV | 207.5 mV |
| Full-scale threshold step, settling to within 1 mV | within the 24 ns dwell | 1.56 ns | 2.31 ns | 1.06 ns |
| Trims out of reach (slicers, front end) | | 0, 0 | 0, 0 | 0, 0 |

An edge slicer trims its own offset, dp0's, which the front-end trim follows, and the replica summer's against the even summer's, so what it cancels spreads over 60 mV σ against 37 mV for the data and monitor slicers. The edge thresholds carry no h1, and the edge slicers take a threshold DAC step 1.15 times the data slicers' (edge trim range failure note). Each decision is read where it can no longer change, after the StrongARM has regenerated and q has reached its rail, and at the latest 115 ps after its clock edge, where rx_dfe_select's hold latch shuts on the lane. The front-end range is taken where the trim works, at the summer's balance; the swing from code 0 to full scale stops growing where the summer compresses, and is printed for reference only.

## Interpolator

The `pi` bench steps every code both ways across the wrap through the Gray-code path, from a register on a 1.82 GHz clock unrelated to the interpolator's own divided clock, with the clock buffers and slicer loads in place. The even half samples on rising `clk` and the odd half on rising `clkb`, so every row figure is taken on both and the worse is the figure. Figures are from sign-off.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Codes in one 125 ps period, `clk` and `clkb` | 64 | 64, 64 | 64, 64 | 64, 64 |
| Steps that move backwards, `clk` and `clkb` | 0 | 0, 0 | 0, 0 | 0, 0 |
| Integral nonlinearity, `clk` and `clkb` | at most 15° | 5.09°, 5.25° | 4.24°, 5.10° | 9.45°, 9.14° |
| Largest phase change between consecutive edges while the code steps, `clk` and `clkb` (rising and falling edges) | at most 4 ps | 3.20, 3.13 ps | 3.63, 3.50 ps | 3.76, 3.80 ps |
| Smallest and largest code step, both edges | | 1.00, 2.72 ps | 0.78, 2.71 ps | 0.77, 3.58 ps |
| Delay from cki to the slicer clock at code 0 | | 79.3 ps | 109.3 ps | 57.6 ps |
| Rising `clkb` after rising `clk` less half a period, over the codes (read 550 ps after each code change, before it has settled) | | −2.0 to −1.2 ps | −4.4 to −3.2 ps | −1.0 to −0.6 ps |

Each bank holds 16 unit slices. Fifteen follow a thermometer decode of the folded weight and the sixteenth moves between the banks at a quadrant boundary, so every code step moves exactly one slice, on the rising edge of the interpolator's divided clock. Each slice's enable pair switches together and crosses near mid-rail, so both halves of the slice turn the arriving bank on before they turn the leaving bank off. With binary weights the row read 5.38 ps at ff, because a falling edge first moved the wrong way where all four weight bits changed (interpolator fast-corner failure note). What is left at ff is the bow of the phase curve: mid-quadrant steps of up to 3.58 ps where the steps near a quadrant boundary are 0.8 ps. At ss the first falling edge after a step overshoots by about 1.1 ps and comes back on the next edge. At ff the sweep runs at a 3 ps largest step, because 5 ps read the largest code step 0.3 ps high.

## Logic

The `logic` bench runs rx_core's SystemVerilog in Icarus with cocotb, closed around the link model (sign-off; no corner applies).

| Case | Result |
|---|---|
| reset, with `clk_2g` held while `rst_n` is low | pass; 0 unknown outputs after reset |
| registers, unused addresses and codes beyond a field | pass |
| calibration with the far end transmitting | pass; residuals within ±1.0 mV of the model's true offsets, ready after 5.60 µs |
| calibration that can't succeed (a slicer offset beyond the trim range) | pass; that slicer's time-out flag (dn1, trim −63) |
| threshold DAC dwell shorter than the settling | pass; the short dwell leaves 35 mV, the default 1 mV |
| CDR acquisition from 5, 9 and 13 codes off, and ±300 ppm | pass; within 2 codes in 9 to 25 ns, 0 errors in 100032 bits at ±300 ppm |
| CDR sample-to-code latency | 1.20 to 2.73 ns over 12 trials |
| PRBS7 and PRBS31 lock with injected errors | pass; 5 of 5 and 7 of 7 counted |
| eye scan on a model eye of known opening | pass; 256 mV and 1.000 UI against 272 mV and 1.000 UI |
| interpolator code steps | pass; at most one code between two `clk_2g` cycles over every case |

failures 0, cases 10.

## Logic flow

rx_core goes through the kit's stock OpenROAD flow (platform asap7) by `flow/Makefile`, and the `flow` bench times the routed design with our own OpenSTA script, once with the slow and once with the fast Liberty corner loaded alone, with a 5 % derate early and late on every cell and net. Synthesis uses the slang front end built into Yosys and maps at the slow corner. Placement, clock tree and routing repair against both corners. The constraints are in ps. `dout`, `eout` and `mout` arrive from the fall of `clk_2g` within the demux's fall-to-output window simulated at ff and ss (18.5 to 49 ps, demux bench in sign-off). The word clock leaves its divider register through a kit buffer, because the clock tree builder fails on a generated clock defined on a register's own output, and after the tree is built the `clk_2g` tree is delayed until both domains' mean latencies agree. Figures are from the `flow` bench of `.ci/run` on a clean clone of 1e9d12c, 23 December 2026, read from its two timing sessions' reports and the flow's logs. That run's sign-off ended in SIGNOFF FAIL on its lock check alone, because the project's copy of the specification's limits file was older than the locked one; its 59 rows and 4 faults passed. The design and the flow settings are those of the sign-off run in the Results table, whose worst slack of 0.0172 and 0.0022 ns they repeat.

| Figure | Limit | Value |
|---|---|---|
| Worst setup slack, slow and fast corner | at least 0 | +17.2 ps, +144.7 ps |
| Worst hold slack, slow and fast corner | at least 0 | +12.5 ps, +2.2 ps |
| Derate; corners timed | at least 5 %; at least 2 | 5 %; 2 |
| Detailed-route violations; antenna violations (nets, pins) | 0; 0 | 0; 0, 0 |
| Cells of the routed design (fill, decap and tap cells aside); core area | | 13,163; 2866.6 µm² |
| Mean `clk_2g` and `clk_word` register latency at the slow corner after the balance (clock tree step) | | 494.2 ps, 504.7 ps |

The parasitics are the flow's estimate from placement, so the slack after detailed routing equals that after global routing. The flow's own repair, with both corners loaded in one session, still reports hold misses at the word clock's registers that neither corner shows alone: a generated clock's latency mixes the corners of one session.

![Routed rx_core](plots/flow_layout.png)

The routed layout of the sign-off run, routing layers only: M2 blue, M3 red, M4 green, M5 orange, M6 magenta, M7 cyan (`make flow-plot`). The power grid runs on M5 and M6.

## Supply model

| Supply model | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Anti-resonance found, analytic | | 251.48, 251.65 MHz | 229.62, 229.72 MHz | 281.19, 281.35 MHz | `make bench-pdn` |
| Anti-resonance error | at most 1 % | 0.067 % | 0.046 % | 0.056 % | `make bench-pdn`, sign-off `pdn` |
| Peak without and with the package decap | | 3.07, 0.377 Ω | 2.47, 0.366 Ω | 3.98, 0.437 Ω | `make bench-pdn` |
| Peak reduction | at least 50 % | 87.7 % | 85.2 % | 89.0 % | `make bench-pdn`, sign-off `pdn` |
| Droop, eight lanes stepping 8.75 mA in phase | | 18.8 mV | 17.4 mV | 20.7 mV | `make bench-pdn` |
| Settling to 1 mV after that step, no pre-bias | | 5.6 ns | 5.9 ns | 5.3 ns | `make bench-pdn` |

## Crossed corners

The specification's ranges (0.70 V ± 5 %, 0 to 100 °C, passives ± 20 %) allow crossings that the three locked corners do not cover. Each block's shortest bench ran once at four of them, outside CI (crossed run, `make crossed`; `model/corners.py` defines them): ss_cold (ss, 0.665 V, 0 °C, passives +20 %), ff_hot_low (ff, 0.665 V, 100 °C, passives −20 %), ss_rc_low (ss, 0.665 V, 100 °C, passives −20 %) and ff_rc_high (ff, 0.735 V, 0 °C, passives +20 %). Nominal devices; the front-end offset σ is from the 20-seed front-end offset bench (`benches/fe_offset.py`) at the same crossings. The CTLE, summer, slicer and rx_dfe_select rows were run again on the final circuits, with the slicer and rx_dfe_select at doubled wire loads (`python3 -m model.crossed --bench ctle_ac ctle_cal slicer_clkq summer_step slicer_dac dfe_select`). The rows of rx_gain, rx_div and rx_demux are from the crossed run before the CTLE's fixed boost was removed and the slicer gained its equalising device, and were not run again. The interpolator row was run again on the thermometer interpolator.

| Block, bench | Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| rx_ctle, rx_gain, `ctle_ac` | pads to gain output at 8 GHz, CTLE code 7 | +7.1 dB | +2.6 dB | −1.8 dB | +12.6 dB |
| rx_ctle, `ctle_ac` | CTLE output common mode against vdd − 150 mV (band ±40 mV) | +19 mV | +11 mV | +38 mV | −36 mV |
| rx_gain, `gain_dac` | offset cancelled at full scale; front-end σ, at the gain output | ±343 mV; 40.2 mV | ±303 mV; 30.6 mV | ±180 mV; 19.3 mV | ±687 mV; 78.1 mV |
| rx_ctle, `ctle_cal` | line signal left by the input short at the gain output | 40.0 mV | 20.1 mV | 19.0 mV | 44.0 mV |
| rx_summer, `summer_step` | h2 at full scale; settling to 90 %; tap settling to 90 %, doubled loads | 51.3 mV; 5.8 ps; 9.2 ps | 52.8 mV; 5.3 ps; 7.2 ps | 42.0 mV; 5.2 ps; 9.6 ps | 69.9 mV; 5.9 ps; 6.7 ps |
| rx_slicer, `slicer_clkq` | clock to latch output, rising and falling, doubled loads | 33.3, 41.3 ps | 22.2, 26.2 ps | 31.1, 36.4 ps | 20.2, 25.1 ps |
| rx_slicer, `slicer_dac` | threshold step; widest band of alternating decisions, doubled loads | 3.95 mV; 0.75 mV | 3.94 mV; 4.1 mV | 3.93 mV; 4.1 mV | 4.06 mV; 1.1 mV |
| rx_dfe_select, `dfe_select` | wrong decisions; latch setup and hold slack at 48 ps, doubled loads | 0; 66, 32.5 ps | 0; 70, 23 ps | 0; 67.5, 29.5 ps | 0; 70, 22 ps |
| rx_div, `div_reset` | wrong starts; moves in reset | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| rx_demux, `demux` | word errors; changes off the fall; fall to output | 0; 0; 33.5 to 46 ps | 0; 0; 22.5 to 32 ps | 0; 0; 32.5 to 45 ps | 0; 0; 20 to 29 ps |
| rx_pi, rx_clkbuf, `pi` bench | codes a period; backward steps; INL; largest phase change while stepping (limit 4 ps) | 64; 0; 4.6°; 3.10 ps | 64; 0; 7.2°; 3.54 ps | 64; 0; 5.1°; 3.15 ps | 64; 0; 5.7°; 3.21 ps |

No block stopped working at a crossing, and no row is missed there. With binary weights the interpolator's largest phase change while stepping was 4.28 ps at ff_hot_low and 6.06 ps at ff_rc_high; with the thermometer banks it is 3.54 and 3.21 ps. Three things are recorded and not acted on:

- The front end is weakest at ss_rc_low: at the strongest CTLE code the pads-to-gain-output response is −1.8 dB at 8 GHz, against +2.6 to +12.6 dB elsewhere, because hot slow devices on 20 % lower loads give the least gain. The lane was not run at the crossings.
- The CML common mode sits 2 mV inside its ±40 mV band at ss_rc_low and 4 mV inside at ff_rc_high.
- Near its threshold a slicer alternates its decisions over a band up to 4.1 mV wide at ff_hot_low and ss_rc_low (0.75 mV at ss_cold); rx_offset_cal's trim takes the middle of such a band from its 75 % and 25 % points.

The gain-stage trim covers 8.5 to 9.9 σ of the front-end offset at the gain output at every crossing. The interpolator row is from the `pi` bench (`python3 benches/pi.py --corner <crossing> --no-paths`, 22 December 2026, on the thermometer interpolator, one crossing at a time beside other benches), which steps every code both ways through the Gray-code path.

## Channel and transmitter

The backplane is our own model, with no claim of compliance to any standard. Each side runs a 75 mm line-card trace, a 45 Ω connector with a 1 mm via stub, a 343 mm backplane trace, a second connector and stub, and a second line card. Traces are RLGC sections fitted to skin-effect and loss-tangent loss, with their bulk delay in lossless lines. The differential loss between 100 Ω ports is 14.00 dB at 8 GHz, and the transient pulse matches the FFT of its S21 within 0.003 % of its peak (`tests/test_channel.py`).

The bench transmitter sends PRBS7 from the all-ones state, 800 mVppd into a matched load behind 50 Ω a side, with linear 15 ps (20 to 80 %) edges and 150 fF of pad. At the receiver pads the pulse has a main cursor of 164 mV, h1 of 69 mV and h2 of 30 mV at tt, 3.42 ns after the bit leaves the source.

## Blocks at tt and ss

Block figures are from each block's own bench with its real next stage or a stated stand-in, one run at each corner with nominal devices (`make bench-<name>`). The CTLE rows are from runs on the final circuits; the slicer, summer and rx_dfe_select rows are from sign-off's `dfe_timing` bench on the doubled loads; the other rows are from runs before the CTLE's fixed boost was removed and the slicer gained its equalising device, which leave those blocks as they were.

| Block | Figure | tt | ss | Bench |
|---|---|---|---|---|
| rx_ctle | peaking at 8 GHz over DC, codes 0 to 7 | 0.0 to 12.3 dB | 0.0 to 11.8 dB | `ctle_ac` |
| rx_ctle | DC gain from the pads | −11.5 dB | | `ctle_ac` |
| rx_ctle, rx_gain | supply current | 3.0, 2.0 mA | 2.2, 1.5 mA | `ctle_ac` |
| rx_gain | gain, bandwidth | 5.9 dB, 61 GHz | 4.2 dB | `ctle_ac` |
| rx_gain | offset trim step at balance, at the gain output | 6.30 mV | 4.65 mV | `gain_dac` |
| rx_gain | offset cancelled at full scale, at the gain output | ±397 mV | ±293 mV | `gain_dac` |
| rx_gain | trim current at full scale; input common-mode shift | 1.97 mA; −103 mV | 1.46 mA; −92 mV | `gain_dac` |
| rx_summer | gain, supply current | 0.8, 0.89 mA | 0.7, 0.64 mA | `summer_step` |
| rx_summer | h2 step, full scale | 4.0, 58 mV | 3.6, 51 mV | `summer_step` |
| rx_summer | tap-2 settling, decision to 90 %, doubled loads | 7.6 ps | 10.2 ps | `dfe_timing` |
| rx_slicer | clock to latch output, ±5 mV in, doubled loads (1×) | 24.5, 29.8 ps | 35.6, 43.7 ps (29.5, 34.4 ps) | `dfe_timing` |
| rx_slicer | threshold step, range (the data slicers' DAC; the edge slicers' step is 1.15 times as large) | 3.98 mV, ±251 mV | 3.89 mV, ±245 mV | `slicer_dac` |
| rx_dfe_select | mux select to output, doubled loads | 11 ps | 15.5 ps | `dfe_timing` |
| rx_dfe_select | wrong decisions at the slicer's own delay; at 20, 35 and 48 ps, doubled loads | 0; 0 | 0; 4 (complements read 0.5 ps early at 48 ps) | `dfe_timing` |
| rx_div | rst_n rising to first clk2g edge | 366 ps | 388 ps | `div_reset` |
| rx_pi, rx_clkbuf | delay from cki to clk at code 0 | 77.8 ps | 107.6 ps | `pi_codes` |
| rx_pi, rx_clkbuf | power a copy | 185 µW | 162 µW | `clkbuf_load` |

At ff the `gain_dac` bench gives a step of 7.46 mV and ±470 mV cancelled, with 2.72 mA at full scale.

## Operation

rx_core trains the lane on the model at each corner: it holds the CTLE and h2 codes that the model chose by the margin at 1e-12, trims the gain stage and then each slicer under `cal_en` with the far end transmitting, and then acquires lock with the bang-bang CDR. The transistor lane takes every code that rx_core reached: CTLE, h1 (the speculative thresholds), h2, every trim, the front-end trim and the data, edge and monitor interpolator codes. At every corner the model chose h1 = h2 = 0: at the CTLE codes it picked (4, 3 and 7 at tt, ss and ff) the post-cursors at the summer output lie within 6.4 mV of zero, and the estimated margin at 1e-12 was largest with no tap. The `lane_dfe` run sets the CTLE to code 0 at ss, where both taps carry data.

Register bits reach the lane from the bench through 10 kΩ, and `rst_n` alone starts the divider from its operating point. A pre-bias source at each mesh site carries the lane's clocked current until the clocks start.

## Ports and registers

The analog lane, `rx_lane` (circuits/rx_lane.sp), runs from `vdd` and takes its settings as static register bits from rx_core. Buses are single-ended CMOS levels, bit 0 least significant.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| padp, padn | in | 1 | line, AC coupled on the board, terminated 2 × 50 Ω on die |
| ckin_i, ckin_ib, ckin_q, ckin_qb | in | 1 | 8 GHz quadrature clocks |
| vdd, vss | supply | | 0.70 V ± 5 % from the supply model |
| rst_n | in | 1 | lane reset, which also resets `rx_div` through its own synchroniser |
| ctle_code | in | 3 | CTLE boost, higher is more |
| h2_code | in | 4 | tap-2 weight, 0 is off |
| thr_dp0, thr_dn0, thr_dp1, thr_dn1, thr_e0, thr_e1, thr_mon | in | 7 | sign-magnitude slicer thresholds (bit 6 set is negative), about 4 mV a step |
| pi_data, pi_edge, pi_mon | in | 6 | interpolator codes, reflected Gray code, 125 ps / 64 a code |
| fe_trim | in | 7 | sign-magnitude gain-stage offset trim |
| cal_en, cal_sign | in | 1 | input short and static tap-2 sign for calibration |
| sel_force | in | 2 | 0x in mission, 11 pins both muxes to the dp slicers, 10 to the dn slicers |
| mon_edge | in | 1 | monitor retime edge |
| dout, eout | out | 8 | data and edge chunks, bit 0 earliest, changing after the fall of `clk_2g` |
| mout | out | 4 | monitor chunk, bit k an even bit |
| clk_2g | out | 1 | 2 GHz from `rx_div` |

rx_core (rtl/rx_core.sv) sits between the demux and the word interface.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_2g | in | 1 | from `rx_div`, 2 GHz |
| rst_n | in | 1 | lane reset, asserted asynchronously |
| dout, eout | in | 8 | data and edge chunk, bit 0 earliest, captured on the rise of `clk_2g` |
| mout | in | 4 | monitor chunk, bit k the same even bit as `dout[2k]` |
| ctle_code | out | 3 | register CTLE |
| h2_code | out | 4 | register H2 |
| thr_dp0, thr_dn0, thr_dp1, thr_dn1, thr_e0, thr_e1, thr_mon | out | 7 | sign-magnitude thresholds: ±H1 (dp, dn), 0 (edge) or the scan offset (monitor), plus the slicer's trim |
| fe_trim | out | 7 | sign-magnitude gain-stage trim |
| pi_data, pi_edge, pi_mon | out | 6 | interpolator codes, Gray |
| cal_en, cal_sign | out | 1 | calibration controls |
| sel_force | out | 2 | 00 in mission, 11 and 10 during calibration |
| mon_edge | out | 1 | register MODE |
| clk_word | out | 1 | `clk_2g` / 4, high for two `clk_2g` cycles |
| word | out | 32 | received data, bit 0 earliest, changes on the rise of `clk_word` |
| ready | out | 1 | the sequencer has reached ready |
| reg_write, reg_addr, reg_wdata | in | 1, 6, 16 | register write, sampled on the rise of `clk_word` |
| reg_rdata | out | 16 | the register at `reg_addr`, registered, so it follows an address one `clk_word` cycle later |

Every output of rx_core comes straight from a flip-flop. The thresholds and `fe_trim` are registered on `clk_word`, the interpolator codes on `clk_2g`.

Writes to an address that is not in the table, or to a read-only register, change nothing, and such an address reads 0. Unsigned fields saturate at their largest value and signed fields at both ends. Other bits are ignored.

| Address | Name | Access | Fields | Reset | Out of range |
|---|---|---|---|---|---|
| 0x00 | CONTROL | write | bit 0 restart, 1 clear counters, 2 snapshot counters, 3 PRBS resync, 4 scan start; each acts once | 0 | |
| 0x01 | MODE | read, write | bit 0 cdr_hold, 1 skip_calibration, 2 PRBS31 (else PRBS7), 3 loopback, 4 mon_edge | 0 | other bits ignored |
| 0x02 | CTLE | read, write | ctle_code, 0 to 7 | 0 | saturates at 7 |
| 0x03 | H1 | read, write | h1 magnitude in threshold codes, 0 to 63 | 0 | saturates at 63 |
| 0x04 | H2 | read, write | h2_code, 0 to 15 | 0 | saturates at 15 |
| 0x05 | SKEW | read, write | signed, −16 to 15 codes | 0 | saturates |
| 0x06 | PI_MANUAL | read, write | binary data code under cdr_hold, 0 to 63 | 0 | bits above 5 ignored |
| 0x07 | CDR_GAIN | read, write | integral step 2^value, 0 to 7 | 2 | saturates at 7 |
| 0x08 | CAL_DWELL | read, write | words, 0 to 255 | 12 | saturates at 255 |
| 0x09 | CAL_BITS | read, write | bits a slicer at each code, 16 to 4080 in steps of 16 | 128 | rounded down to a step, saturates at both ends |
| 0x0A | SCAN_PHASE | read, write | signed, −32 to 31 codes | 0 | saturates |
| 0x0B | SCAN_OFFSET | read, write | signed, −63 to 63 codes | 0 | saturates |
| 0x0C | SCAN_BITS | read, write | bits a scan point, 16 to 65520 in steps of 16 | 256 | rounded down to a step, 16 at least |
| 0x0D | SCAN_ALIGN | read, write | signed, −8 to 7 bits | 0 | saturates |
| 0x0E | BIAS_WAIT | read, write | words, 0 to 1023 | 128 | saturates at 1023 |
| 0x0F | TIMEOUT | read, write | blocks of 64 words, 1 to 255 | 64 | saturates at both ends |
| 0x10 | STATUS | read | bits 2:0 state, 3 ready, 4 timed_out, 7:5 state that timed out, 8 calibration done, 9 CDR locked, 10 PRBS locked, 11 scan done, 12 scan busy | 0 | |
| 0x11 | CAL_FLAGS | read | bit 0 fe_trim, 1 dp0, 2 dn0, 3 dp1, 4 dn1, 5 e0, 6 e1, 7 mon | 0 | |
| 0x12 | FE_TRIM | read | signed gain-stage trim | 0 | |
| 0x13 to 0x19 | TRIM_DP0, TRIM_DN0, TRIM_DP1, TRIM_DN1, TRIM_E0, TRIM_E1, TRIM_MON | read | signed slicer trims | 0 | |
| 0x1A | PI_CODES | read | bits 5:0 pi_data, 13:8 pi_edge, binary | 0, 16 | |
| 0x1B | PI_MONITOR | read | bits 5:0 pi_mon, binary, 13:8 monitor phase, signed | 0 | |
| 0x1C | FREQUENCY | read | signed integrator, 1/4096 code a word | 0 | |
| 0x1D, 0x1E | ERRORS_LOW, ERRORS_HIGH | read | PRBS errors at the last snapshot | 0 | |
| 0x1F, 0x20 | BITS_LOW, BITS_HIGH | read | bits checked at the last snapshot | 0 | |
| 0x21 to 0x24 | SCAN_D0, SCAN_D1, SCAN_C0, SCAN_C1 | read | disagreements and compared bits after a 0 and after a 1 | 0 | |

Signed fields read back sign-extended to 16 bits. The error and bit counters are 32 bits wide, saturate, start from zero when the checker locks or on a clear, and are read through a snapshot so that both halves belong together.

## CPU time and CI wall time

CPU seconds of each sign-off bench, from the sign-off run in CI of 22 December 2026 on b588d2c, with those of the run in CI on 9b5b1c5 the same day in brackets, the same benches on the same circuits. Both ran on a clean clone with an empty HOME and nothing else running, in which sign-off runs eight benches at a time on 8 cores, the lane-length runs at normal priority and the block benches (`slicer`, `pi`, `model`, `dfe_timing`) at a lower one. The slicer bench runs four seeds at a time and the flow eight threads, so the machine holds more simulations than cores (a load of 15 to 17 while the slicer benches ran), and CPU time under that load runs up to 1.8 times that of the same run on an idle machine. Budgets are the project's own.

| Bench | Budget a corner | tt | ss | ff |
|---|---|---|---|---|
| `lane`: block simulations and training | | 315 s (325 s) | 310 s (317 s) | 352 s (360 s) |
| `lane`: the lane-length run | at most 12 min | 894 s, 14.9 min, **over** (872 s) | 800 s, 13.3 min, **over** (805 s) | 1217 s, 20.3 min, **over** (1213 s) |
| `lane_dfe`: training; the lane-length run | at most 12 min | | 308 s; 844 s, 14.1 min, **over** (319 s; 864 s) | |
| `psij`: in all; the lane-length run | at most 12 min | | 1504 s; 1186 s, 19.8 min, **over** (1483 s; 1156 s) | |
| `model` | at most 10 min | 420 s (369 s) | 424 s (363 s) | 468 s (383 s) |
| `slicer` | at most 15 min | 1460 s, 24.3 min, **over** (1403 s) | 1658 s, 27.6 min, **over** (1578 s) | 1389 s, 23.1 min, **over** (1333 s) |
| `pi` | at most 5 min | 294 s (246 s) | 281 s (239 s) | 424 s, 7.1 min, **over** (364 s) |
| `dfe_timing` | | 138 s (112 s) | 126 s (109 s) | 134 s (113 s) |
| `logic` (one run, RTL in Icarus) | | 34 s (34 s) | | |
| `flow` (one run, eight threads) | at most 25 min | 2518 s, 42.0 min, **over** (2299 s) | | |

The `demux` and `pdn` decks and the `wire_view` bench print no CPU time. The whole of CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 2447 s, 40.8 minutes, on b588d2c and 2384 s, 39.7 minutes, on 9b5b1c5, against the 30-minute budget, which is **missed** (CI wall time failure note). The run of `.ci/run` on a clean clone of 775ad1c, 23 December 2026, beside a copy of the locked limits with nothing else running, took 61.2 minutes of wall time and 442.8 CPU minutes (438.8 user, 4.1 system) on 8 cores, over the 200 CPU minutes that a 2-core machine has in two hours; on that machine every bench took 1.2 to 1.6 times its CPU time in the table (flow 3982 s, slicer 2151, 2433 and 2063 s at tt, ss and ff, `psij` 2370 s, lane-length runs 1206, 1149 and 1688 s). Both ended in SIGNOFF PASS with 59 of 59 rows, 4 of 4 faults and 492 unit tests passing, and every figure of the run on b588d2c equals that of the release run. The lane-length run at ff takes a 1.5 ps largest step, against 2 ps at tt and ss, and every lane-length run is 225 to 228 UI long against 208.8 before its window followed the channel. The slicer bench now trims and measures four slicers a seed at a 1 ps largest step, where it trimmed two at 2 ps (slicer CPU budget failure note). These budgets are listed as open in `signoff/pending`.

The eye scan on the transistor lane (`make eyescan`, outside CI, eye-scan run) took 9829 CPU s for five lane runs of 611.9 UI, 38 minutes of wall time, five runs at once beside a sign-off run on three processes. The jitter tolerance sweep (`make jtol`, jtol run) took 92.7 CPU s.

## Plots

![Channel loss](plots/channel_loss.png)

![Supply impedance](plots/pdn_impedance.png)

![Summer eye at tt](plots/lane_eye_tt.png)

![Summer eye at ss](plots/lane_eye_ss.png)

![Summer eye at ff](plots/lane_eye_ff.png)

The eyes are drawn from the raw files of sign-off's `lane` bench (`benches/lane.py --corner C --measure-only --plot`), with each data slicer's threshold and the span of the eye at the thresholds. The eye with both DFE taps active, the supply-jitter plot, the eye scan and the routed layout are in their sections above.

![Bathtub at tt](plots/bathtub_tt.png)

![Bathtub at ss](plots/bathtub_ss.png)

![Bathtub at ff](plots/bathtub_ff.png)

The bathtubs are the model's estimate at the chosen codes with each data slicer's residual from its trim, with 1.5 mV rms noise and 0.5 ps rms random jitter, and they mark the phases where rx_core locked and the margin either side. They are drawn from the block simulations and training of sign-off's `model` bench (`benches/lane.py --stage model --corner C --measure-only --plot`).

![Jitter tolerance at tt](plots/jtol_tt.png)

![Training trace at tt](plots/training_tt.png)

Jitter tolerance and the training trace are from the jtol run at tt: the model with rx_core in Icarus, 100000 bits a point, with the noise and jitter above.

## Release

The release run (`signoff run signoff/rx.toml --release`, on a clone of 4d4b9bb, 22 December 2026) ended in SIGNOFF PASS: the lock's 2 items, all 59 specification rows at every corner they name, and the 4 planted faults, each caught, with logic, liberty, arcs, reference, rebuilt and goals not applicable to a configuration of kind models with no Liberty and no goal. It took 44.2 minutes of wall time beside the end of the 1× run. Its figures are those of the sign-off run in CI on the same sources.

## Open items

Every figure not met yet is listed with its reason in `signoff/pending`, which `make test` prints after sign-off. The 59 rows that the lane above was built to are met, at the release bars too. The specification's 17 rows for a data clock centred on the summer eye, the second tap's weight, the link model's slicer thresholds against the slicer bench, rx_core's own adaptation and the 28 dB reach are not built yet and stand there as open, so sign-off ends in SIGNOFF OPEN until they are. The project's own budgets also stand open: CI wall time, and the CPU time of the lane-length and supply-jitter runs, the slicer bench, the flow and the interpolator bench at ff. Each row there gives its best figure and names the failure note where its attempts are recorded: four for the CI wall time and the lane runs, three for the supply-jitter run and the flow, seven for the slicer bench and three solver variants and the cuts looked for on the interpolator bench. No budget is a row of the specification, and no check, seed, window or step was cut to meet one.
