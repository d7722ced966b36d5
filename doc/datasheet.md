# custom-retimer-rx datasheet

## Sources and runs

Figures are from the transistor schematics in ngspice 45 on ASAP7 unless marked model. No layout is drawn on this kit, so the layout stage doubles the wire load of the DFE slicer block: every net inside and between the four data slicers and rx_dfe_select carries 0.30 fF, and every other net of the lane keeps the estimated 0.15 fF. The load is a parameter of each instance (`cw` of rx_slicer and rx_dfe_select, `dfe_wire` of rx_lane), so both views run the same devices. Sign-off runs the doubled view, and so does every figure here that is not marked 1×. Every device of the lane, and of each block simulation that feeds the model, carries the fixed mismatch seed heron (`delvtrand`, σ = 12 mV a device, drawn from the seed's name and the device's instance path in the lane); the slicer bench uses its own 20 named seeds.

Runs are named as follows.

- **sign-off**: `make test` on a clean clone, 21 December 2026, which runs `signoff run signoff/rx.toml`; the bench is named in each table. Simulations are deterministic, so its figures are those of the same benches run outside it; only CPU times differ with the machine's load.
- **lane run**: `make lane` (and `CORNER=ss make lane`), the same script as sign-off's `lane` bench, run outside sign-off on the same circuits, with the same figures. The eye plots come from these runs.
- **jtol run**: `make jtol` at tt, and **codes run**: `make codes` at each corner, on the block simulations of the lane runs.
- **crossed run**: `make crossed`, each block's shortest bench at the crossed corners.
- **1× run**: `make view-1x`, the specification benches of sign-off on the 1× view (`RX_WIRE_VIEW=1x signoff run signoff/rx.toml --only spec`), run once on 21 December 2026 on the final circuits, before the `psij` bench was added to the configuration, so it has no supply-jitter figure.

Model figures are estimates. The model adds 1.5 mV rms noise at every slicer input and 0.5 ps rms random jitter on every sampling clock edge, from the fixed seeds noise-wren and jitter-finch, and takes the channel's pulse, the CTLE, gain and summer responses, the h2 weight, the DAC step and settling, every slicer's offset and step, the front-end offset and trim step, the interpolator's phase table and the clock-path delays from block simulations at the corner, inside the same bench.

## Results

| Figure | Limit | tt | ss | ff | Source, sign-off bench |
|---|---|---|---|---|---|
| PRBS7 bits counted, transistor lane through pads and channel | at least 127 | 128 | 128 | 128 | transistors, `lane` |
| PRBS7 errors over those bits | 0 | 0 | 0 | 0 | transistors, `lane` |
| Summer eye height, conditioned on the previous bit, free of thresholds | at least 40 mV at ss | 211 mV | 159 mV | 230 mV | transistors, `lane` |
| Summer eye width, the same eye | at least 0.35 UI at ss | 1.26 UI | 1.23 UI | 1.27 UI | transistors, `lane` |
| Model against transistors: eye height, eye width | at most 20 %, 20 % | 2.8 %, 1.3 % | 6.7 %, 5.2 % | 0.7 %, 4.6 % | model and transistors, `lane` |
| Model against transistors: data sampling instant | at most 0.1 UI | 0.016 UI | 0.054 UI | 0.006 UI | model and transistors, `lane` |
| Energy, clock buffers and interpolators included | at most 1.0 pJ/bit at tt | 0.412 pJ/bit | 0.296 pJ/bit | 0.579 pJ/bit | transistors, `lane` |
| Drift of the mean die supply over the counted window | at most 3 mV | 0.19 mV | 0.23 mV | 0.19 mV | transistors, `lane` |
| Errors on the model after rx_core reports ready | 0 | 0 in 100032 bits | 0 in 100032 bits | 0 in 100032 bits | model, `model` |
| Reset release to ready | at most 10 µs | 5.60 µs | 5.60 µs | 5.60 µs | model, `model` |
| Sinusoidal jitter tolerated at 4 MHz | at least 0.6 UIpp | 1.5 UIpp | 1.5 UIpp | 1.5 UIpp | model, `model` |
| Sinusoidal jitter tolerated at 100 MHz | at least 0.1 UIpp | 0.45 UIpp | 0.6 UIpp | 0.6 UIpp | model, `model` |
| Frequency offset tracked, either sign | at least 300 ppm | 600 ppm | 600 ppm | 600 ppm | model, `model` |
| Estimated timing margin at 1e-12 (stretch) | at least 0.15 UI | 0.729 UI | 0.722 UI | 0.729 UI | model, `model` |
| Slicer offset after trim, worst of 20 seeds | at most 8 mV | 6.0 mV | 6.0 mV | 6.25 mV | transistors, `slicer` |
| Trim range over σ of the offset it cancels | at least 4 | 5.24 | 4.49 | 5.78 | transistors, `slicer` |
| Slicer offset before trim, worst (stretch) | | 151 mV | 125 mV | 168 mV | transistors, `slicer` |
| Interpolator codes a period, backward steps, INL | 64, 0, at most 15° | 64, 0, 5.5° | 64, 0, 4.0° | 64, 0, 9.7° | transistors, `pi` |
| Interpolator phase change between consecutive edges while stepping | at most 4 ps | 3.31 ps | 3.33 ps | **5.38 ps, missed** | transistors, `pi` |
| rx_core bench: failures, cases, unknown outputs after reset | 0, at least 6, 0 | 0, 10, 0 | | | RTL, `logic` |
| Slicer residual after calibration with the far end transmitting | at most 8 mV | 1.0 mV | | | RTL and model, `logic` |
| Largest interpolator code change between two `clk_2g` cycles | at most 1 code | 1 | | | RTL, `logic` |
| Demux output changes off a fall of `clk_2g`; word errors | 0; 0 | 0; 0 | 0; 0 | 0; 0 | transistors, `demux` |
| Anti-resonance error; peak reduction | at most 1 %; at least 50 % | 0.067 %; 87.7 % | 0.046 %; 85.2 % | 0.056 %; 89.0 % | supply model, `pdn` |
| Channel loss at 8 GHz | 14.0 ± 0.3 dB | 14.00 dB | | | channel model, `make channel` |

## Transistor lane with the trained codes

The `lane` bench runs the block simulations and rx_core's training on the model at the corner, then the whole transistor lane with seed heron on every device, through the transmitter, channel and supply model with seven aggressors, on the codes that rx_core reached. It runs 208.8 UI (13.05 ns) and counts 128 bits at the demux outputs after a 16-bit lead-in. The conditioned eye is taken free of thresholds (each half's summer output against the sent bits, conditioned on the previous bit); each data slicer's effective threshold (its code times its own step plus its own offset, from the model's block simulations) is given against its condition's eye centre. Figures are from sign-off.

| Figure | tt | ss | ff |
|---|---|---|---|
| Bits counted, errors | 128, 0 | 128, 0 | 128, 0 |
| Eye height, width | 211.1 mV, 1.257 UI | 159.3 mV, 1.225 UI | 230.0 mV, 1.267 UI |
| The model's eye at the same codes over the same bits | 217.0 mV, 1.241 UI | 169.9 mV, 1.289 UI | 231.6 mV, 1.209 UI |
| Data clock edge before the eye centre, lane and model | 0.184, 0.200 UI | 0.195, 0.249 UI | 0.172, 0.178 UI |
| h1 at the summer output (half the distance between the conditioned eye centres) | 0.8 mV | 2.9 mV | −3.4 mV |
| Share of counted edge samples that read late | 0.91 | 0.73 | 0.67 |
| Thresholds against their eye centres: dp0, dn0, dp1, dn1 | +5.0, −0.6, −0.4, +4.4 mV | −1.0, +4.0, −3.9, −2.1 mV | +6.4, −6.8, +4.4, −1.1 mV |
| Front-end offset at the even and odd summer outputs, before the trim (block simulation) | −59.5, −55.5 mV | −38.1, −36.3 mV | −69.7, −65.1 mV |
| The same after the trim (the lane's eye centres) | +1.4, +3.8 mV | −1.7, +3.8 mV | −1.1, +0.6 mV |
| Energy; mean lane supply current | 0.412 pJ/bit; 9.44 mA | 0.296 pJ/bit; 7.14 mA | 0.579 pJ/bit; 12.66 mA |
| Drift of the mean die supply, first against last 2 ns | 0.19 mV | 0.23 mV | 0.19 mV |
| Codes: CTLE, h2, fe_trim | 3, 0, +8 | 2, 0, +8 | 6, 0, +7 |
| Codes: dp0, dn0, dp1, dn1, e0, e1, mon | −2, +4, +4, +1, +1, −7, 0 | −2, +4, +3, −1, 0, −9, 0 | −3, +2, +3, 0, −1, −8, 0 |
| Codes: interpolators data, edge, monitor (Gray) | 56, 8, 56 | 14, 30, 14 | 1, 17, 1 |

128 bits show that the lane carries data on the trained codes and prove no error rate. The sampling instant is where rx_core's bang-bang CDR locked on the model, before the eye centre because the edge samples balance there; the lane lands within 0.054 UI of the model's instant at every corner. The trims leave the thresholds within 6.8 mV of their eye centres.

## Link model and rx_core

rx_core runs in Icarus with the link model at each corner, in the sign-off bench `model`. The CTLE code and the taps are the model's choice by the estimated margin at 1e-12; rx_core then calibrates with the far end transmitting and acquires lock. Each tolerance point counts 100000 bits after lock, and a ladder stops at its first point with an error.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| CTLE code; h1 and h2 codes | | 3; 0, 0 | 2; 0, 0 | 6; 0, 0 |
| Pulse at the summer output: pre-cursor, main, h1, h2 | | 3.6, 129.3, −1.4, −2.8 mV | 3.9, 103.2, +1.9, −3.7 mV | 3.3, 136.6, −5.5, −4.4 mV |
| Estimated timing margin at 1e-12 (stretch row) | at least 0.15 UI | 0.729 UI | 0.722 UI | 0.729 UI |
| Reset release to ready | at most 10 µs | 5.60 µs | 5.60 µs | 5.60 µs |
| Errors after ready | 0 | 0 in 100032 bits | 0 in 100032 bits | 0 in 100032 bits |
| Frequency offset of either sign (ladder 300, 600, 900 ppm) | at least 300 ppm | 600 ppm | 600 ppm | 600 ppm |
| Sinusoidal jitter at 4 MHz (ladder 0.6, 1.0, 1.5, 2.0 UIpp) | at least 0.6 UIpp | 1.5 UIpp | 1.5 UIpp | 1.5 UIpp |
| Sinusoidal jitter at 100 MHz (ladder 0.1, 0.2, 0.3, 0.45, 0.6 UIpp) | at least 0.1 UIpp | 0.45 UIpp | 0.6 UIpp (top of ladder) | 0.6 UIpp (top of ladder) |

Training takes the same time at every corner because its steps are counted in words: the sequencer's dwell and count lengths, not the analog figures, set it. The chosen CTLE codes leave both post-cursors within 5.5 mV of zero, so the model keeps h1 and h2 at 0 and the speculative pairs share one threshold.

The jitter tolerance sweep at tt (jtol run, on the block simulations of the tt lane run, its own ladders at each frequency) tolerated 5, 3, 1.5, 0.8, 0.6, 0.6, 0.5 and 0.6 UIpp at 1, 2, 4, 10, 20, 50, 100 and 200 MHz, each with zero errors in 100000 bits, and failed at the next ladder point each time.

## Slicer offsets and trims

The `slicer` bench runs 20 named seeds at each corner. For each seed the front end, the even summer and three slicers (dp0, dn0, mon) are simulated with every device seeded, and the trims are found under `cal_en` as rx_offset_cal finds them: the front-end trim against dp0, then each slicer at both `cal_sign` values at full-scale h2, each trim midway between the 75 % and 25 % crossings. The residual is then read in mission mode with d[n−2] toggling. Figures are from sign-off.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Slicer offset after trim, worst of 40 slicers | at most 8 mV | 6.0 mV | 6.0 mV | 6.25 mV |
| Slicer offset before trim, worst (reported) | | 151.0 mV | 124.9 mV | 168.4 mV |
| Trim range over σ, the smaller of the two parts | at least 4 | 5.24 | 4.49 | 5.78 |
| Slicer part: range left after the largest h1, σ of the slicers' own offsets | | 205.9 mV, 39.3 mV (5.24) | 180.5 mV, 36.5 mV (4.95) | 243.1 mV, 42.0 mV (5.78) |
| Front-end part: 63 steps at the summer output, σ of the offset the trim cancels | | 263.6 mV, 48.5 mV (5.43) | 164.9 mV, 36.7 mV (4.49) | 310.4 mV, 50.4 mV (6.16) |
| Front-end trim step at the summer output, smallest over the seeds | | 4.18 mV | 2.62 mV | 4.93 mV |
| Summer output swing from code 0 to full scale, smallest over the seeds (reported) | | 184.3 mV | 148.4 mV | 207.5 mV |
| Threshold DAC step, blocks without mismatch driven by the summer | | 4.28 mV | 3.88 mV | 4.87 mV |
| Full-scale threshold step, settling to within 1 mV | within the 24 ns dwell | 1.56 ns | 2.31 ns | 1.06 ns |
| Trims out of reach (slicers, front end) | | 0, 0 | 0, 0 | 0, 0 |

The front-end range is taken where the trim works, at the summer's balance; the swing from code 0 to full scale stops growing where the summer compresses, and is printed for reference only.

## Interpolator

The `pi` bench steps every code both ways across the wrap through the Gray-code path, from a register on a 1.82 GHz clock unrelated to the interpolator's own divided clock, with the clock buffers and slicer loads in place. Figures are from sign-off.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Codes in one 125 ps period | 64 | 64 | 64 | 64 |
| Steps that move backwards | 0 | 0 | 0 | 0 |
| Integral nonlinearity | at most 15° | 5.52° | 3.97° | 9.68° |
| Largest phase change between consecutive edges while the code steps | at most 4 ps | 3.31 ps | 3.33 ps | **5.38 ps, missed** |
| Smallest and largest code step | | 1.06, 2.74 ps | 1.04, 2.43 ps | 0.82, 3.79 ps |
| Delay from cki to the slicer clock at code 0 | | 77.0 ps | 106.3 ps | 56.3 ps |

At ff the largest phase change is 5.38 ps against 4. Three attempts are recorded in the interpolator's fast-corner failure note, and the row stays open in `signoff/pending` with this figure.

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

The specification's ranges (0.70 V ± 5 %, 0 to 100 °C, passives ± 20 %) allow crossings that the three locked corners do not cover. Each block's shortest bench ran once at four of them, outside CI (crossed run, `make crossed`; `model/corners.py` defines them): ss_cold (ss, 0.665 V, 0 °C, passives +20 %), ff_hot_low (ff, 0.665 V, 100 °C, passives −20 %), ss_rc_low (ss, 0.665 V, 100 °C, passives −20 %) and ff_rc_high (ff, 0.735 V, 0 °C, passives +20 %). Nominal devices; the front-end offset σ is from the 20-seed front-end offset bench (`benches/fe_offset.py`) at the same crossings.

| Block, bench | Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| rx_ctle, rx_gain, `ctle_ac` | pads to gain output at 8 GHz, CTLE code 7 | +7.3 dB | +3.0 dB | −1.5 dB | +12.9 dB |
| rx_ctle, `ctle_ac` | CTLE output common mode against vdd − 150 mV (band ±40 mV) | +19 mV | +11 mV | +38 mV | −36 mV |
| rx_gain, `gain_dac` | offset cancelled at full scale; front-end σ, at the gain output | ±343 mV; 40.2 mV | ±303 mV; 30.6 mV | ±180 mV; 19.3 mV | ±687 mV; 78.1 mV |
| rx_ctle, `ctle_cal` | line signal left by the input short at the gain output | 46.6 mV | 23.7 mV | 21.9 mV | 52.4 mV |
| rx_summer, `summer_step` | h2 at full scale; settling to 90 %; tap settling to 90 % | 51.3 mV; 5.8 ps; 9.2 ps | 52.8 mV; 5.3 ps; 7.2 ps | 42.0 mV; 5.2 ps; 9.6 ps | 69.9 mV; 6.0 ps; 6.7 ps |
| rx_slicer, `slicer_clkq` | clock to latch output, rising and falling | 28.1, 33.0 ps | 19.7, 22.3 ps | 27.2, 30.4 ps | 17.3, 20.5 ps |
| rx_slicer, `slicer_dac` | threshold step; widest band of alternating decisions | 3.96 mV; 1.5 mV | 3.95 mV; 7.5 mV | 3.94 mV; 6.0 mV | 4.05 mV; 2.6 mV |
| rx_dfe_select, `dfe_select` | wrong decisions; latch setup and hold slack at 48 ps | 0; 71, 25.5 ps | 0; 72, 19.5 ps | 0; 71, 24.5 ps | 0; 72.5, 18 ps |
| rx_div, `div_reset` | wrong starts; moves in reset | 0; 0 | 0; 0 | 0; 0 | 0; 0 |
| rx_demux, `demux` | word errors; changes off the fall; fall to output | 0; 0; 33.5 to 46 ps | 0; 0; 22.5 to 32 ps | 0; 0; 32.5 to 45 ps | 0; 0; 20 to 29 ps |
| rx_pi, rx_clkbuf, `pi` bench | codes a period; backward steps; INL; largest phase change while stepping (limit 4 ps) | 64; 0; 3.7°; 3.29 ps | 64; 0; 7.8°; **4.28 ps** | 64; 0; 5.6°; 3.24 ps | 64; 0; 6.2°; **6.06 ps** |

No block stopped working at a crossing. One row is missed there: the interpolator's largest phase change while stepping is 4.28 ps at ff_hot_low and 6.06 ps at ff_rc_high against 4 ps, as at ff (5.38 ps), where the row `pi_code_step` stays open with three recorded attempts; the fast crossings are listed with it in `signoff/pending`. Three more things are recorded and not acted on:

- The front end is weakest at ss_rc_low: at the strongest CTLE code the pads-to-gain-output response is −1.5 dB at 8 GHz, against +3.0 to +12.9 dB elsewhere, because hot slow devices on 20 % lower loads give the least gain. The lane was not run at the crossings.
- The CML common mode sits 2 mV inside its ±40 mV band at ss_rc_low and 4 mV inside at ff_rc_high.
- Near its threshold a slicer alternates its decisions over a band up to 7.5 mV wide at ff_hot_low (1.5 mV at ss_cold, 2 mV at the locked corners); rx_offset_cal's trim takes the middle of such a band from its 75 % and 25 % points.

The gain-stage trim covers 8.5 to 9.9 σ of the front-end offset at the gain output at every crossing. The interpolator row is from the `pi` bench (`python3 benches/pi.py --corner <crossing>`), which steps every code both ways through the Gray-code path.

## Channel and transmitter

The backplane is our own model, with no claim of compliance to any standard. Each side runs a 75 mm line-card trace, a 45 Ω connector with a 1 mm via stub, a 343 mm backplane trace, a second connector and stub, and a second line card. Traces are RLGC sections fitted to skin-effect and loss-tangent loss, with their bulk delay in lossless lines. The differential loss between 100 Ω ports is 14.00 dB at 8 GHz, and the transient pulse matches the FFT of its S21 within 0.003 % of its peak (`tests/test_channel.py`).

The bench transmitter sends PRBS7 from the all-ones state, 800 mVppd into a matched load behind 50 Ω a side, with linear 15 ps (20 to 80 %) edges and 150 fF of pad. At the receiver pads the pulse has a main cursor of 164 mV, h1 of 69 mV and h2 of 30 mV at tt, 3.42 ns after the bit leaves the source.

## Blocks at tt and ss

Block figures are from each block's own bench with its real next stage or a stated stand-in, one run at each corner with nominal devices (`make bench-<name>`).

| Block | Figure | tt | ss | Bench |
|---|---|---|---|---|
| rx_ctle | peaking at 8 GHz over DC, codes 0 to 7 | 3.8 to 12.6 dB | 5.4 to 12.1 dB | `ctle_ac` |
| rx_ctle | DC gain from the pads | −11.5 dB | | `ctle_ac` |
| rx_ctle, rx_gain | supply current | 3.0, 2.0 mA | 2.2, 1.5 mA | `ctle_ac` |
| rx_gain | gain, bandwidth | 5.9 dB, 61 GHz | 4.2 dB | `ctle_ac` |
| rx_gain | offset trim step at balance, at the gain output | 6.30 mV | 4.65 mV | `gain_dac` |
| rx_gain | offset cancelled at full scale, at the gain output | ±397 mV | ±293 mV | `gain_dac` |
| rx_gain | trim current at full scale; input common-mode shift | 1.97 mA; −103 mV | 1.46 mA; −92 mV | `gain_dac` |
| rx_summer | gain, supply current | 0.8, 0.89 mA | 0.7, 0.64 mA | `summer_step` |
| rx_summer | h2 step, full scale | 4.0, 58 mV | 3.6, 51 mV | `summer_step` |
| rx_summer | tap-2 settling, decision to 90 % | 7.7 ps | 10.2 ps | `summer_step` |
| rx_slicer | clock to latch output, ±5 mV in | 21.3, 24.3 ps | 30.2, 34.7 ps | `slicer_clkq` |
| rx_slicer | threshold step, range | 3.98 mV, ±251 mV | 3.89 mV, ±245 mV | `slicer_dac` |
| rx_dfe_select | mux select to output | 9.5 ps | 12.5 ps | `dfe_select` |
| rx_dfe_select | wrong decisions with slicer delays of 20, 35 and 48 ps | 0 | 0 | `dfe_select` |
| rx_div | rst_n rising to first clk2g edge | 366 ps | 388 ps | `div_reset` |
| rx_pi, rx_clkbuf | delay from cki to clk at code 0 | 77.8 ps | 107.6 ps | `pi_codes` |
| rx_pi, rx_clkbuf | power a copy | 185 µW | 162 µW | `clkbuf_load` |

At ff the `gain_dac` bench gives a step of 7.46 mV and ±470 mV cancelled, with 2.72 mA at full scale.

## Operation

rx_core trains the lane on the model at each corner: it holds the CTLE and h2 codes that the model chose by the margin at 1e-12, trims the gain stage and then each slicer under `cal_en` with the far end transmitting, and then acquires lock with the bang-bang CDR. The transistor lane takes every code that rx_core reached: CTLE, h1 (the speculative thresholds), h2, every trim, the front-end trim and the data, edge and monitor interpolator codes. At every corner the model chose h1 = h2 = 0: at the CTLE codes it picked (3, 2 and 6 at tt, ss and ff) the post-cursors at the summer output lie within 5.5 mV of zero, and the estimated margin at 1e-12 was largest with no tap. The run that sets the CTLE lower so that both taps carry data is not built yet.

Register bits reach the lane from the bench through 10 kΩ, and `rst_n` alone starts the divider from its operating point. A pre-bias source at each mesh site carries the lane's clocked current until the clocks start.

## CPU time and CI wall time

CPU seconds of each sign-off bench, from the sign-off run, in which sign-off runs eight benches at a time on 8 cores, the lane-length runs at normal priority and the block benches (`slicer`, `pi`, `model`) at a lower one. CPU time under that load runs up to 1.8 times that of the same run on an idle machine (the first lane at tt took 3.7 CPU s a UI on an idle machine, the seeded lane 6.2 under sign-off). Budgets are the project's own.

| Bench | Budget a corner | tt | ss | ff |
|---|---|---|---|---|
| `lane`: block simulations and training | | 246 s | 258 s | 273 s |
| `lane`: the lane-length run | at most 20 min | 1294 s (21.6 min, **over**) | 913 s (15.2 min) | 1471 s (24.5 min, **over**) |
| `lane` in all | at most 25 min | 1540 s (25.7 min, **over**) | 1171 s (19.5 min) | 1744 s (29.1 min, **over**) |
| `model` | at most 10 min | 337 s | 345 s | 345 s |
| `slicer` | at most 10 min | 1005 s (**over**) | 976 s (**over**) | 1415 s (**over**) |
| `pi` | at most 5 min | 266 s | 252 s | 387 s (**over**) |
| `logic` (no corner) | | 76 s | | |

The whole of CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1871 s, 31.2 minutes, against the 30-minute budget, which is **missed**: 50 s of set-up (the Python packages), 1664 s of sign-off's specification checks, whose longest run is the lane at ff (3.2 minutes of block simulations, training and the unshifted operating point, then 24.5 minutes of lane), with the unit tests beside them, and 157 s of planted faults. The run before the unshifted operating point was made to run once took 1814 s, and a later run of the same circuits and benches (only a blank line of code changed) took 1835 s, 30.6 minutes, with the same figures.

The lane-length run costs 4.4 to 7.0 CPU s a simulated UI under sign-off's load. A larger largest time step (3 and 4 ps against 2 ps) and merging breakpoints closer than 6 ps each ended the run at ff with a time step too small where the bench clocks start (lane failure note on the CPU budget). The slicer bench makes 878 to 982 ngspice runs a corner of about one CPU second each (20 seeds, a search of seven halvings for the front end and for the slicers at each calibration sign, the summer operating points and the mission residuals), and at ff 104 of them run again at a 1 ps step after a time step too small. These budgets are listed as open in `signoff/pending`.

## Plots

![Channel loss](plots/channel_loss.png)

![Supply impedance](plots/pdn_impedance.png)

![Summer eye at tt](plots/lane_eye_tt.png)

![Summer eye at ss](plots/lane_eye_ss.png)

The eyes are from the lane runs at tt and ss (`make lane`, the same figures as sign-off's).

![Bathtub at tt](plots/bathtub_tt.png)

![Bathtub at ss](plots/bathtub_ss.png)

![Bathtub at ff](plots/bathtub_ff.png)

The bathtubs are the model's estimate at the chosen codes, with 1.5 mV rms noise and 0.5 ps rms random jitter (codes runs on the block simulations of the tt and ss lane runs and of sign-off's lane bench at ff).

![Jitter tolerance at tt](plots/jtol_tt.png)

![Training trace at tt](plots/training_tt.png)

Jitter tolerance and the training trace are from the jtol run at tt: the model with rx_core in Icarus, 100000 bits a point, with the noise and jitter above.

## Open items

Every figure not met yet, and every part not built, is listed with its reason in `signoff/pending`, which `make test` prints after sign-off.
