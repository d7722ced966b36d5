# custom-retimer-rx datasheet

## Results

Figures are from the transistor schematics in ngspice 45 on ASAP7 unless marked model. No layout is drawn, and the doubled-load stand-in of the DFE slicer block is not built yet, so no figure is at doubled load. Runs are named by their command.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| PRBS7 bits counted | at least 127 | 168 | 168 | 168 | transistors, lane |
| PRBS7 errors | 0 | 0 | 0 | 0 | transistors, lane |
| Summer eye height, conditioned on the previous bit | at least 40 mV at ss | 257 mV | 185 mV | 247 mV | transistors, lane |
| Summer eye width, conditioned on the previous bit | at least 0.35 UI at ss | 0.79 UI | 0.71 UI | 0.88 UI | transistors, lane |
| Data clock edge against the summer-eye centre | | −0.07 UI | +0.21 UI | −0.31 UI | transistors, lane |
| Energy, clock buffers and interpolators included | at most 1.0 pJ/bit at tt | 0.375 pJ/bit | 0.270 pJ/bit | 0.534 pJ/bit | transistors, lane |
| Mean lane supply current | | 8.6 mA | 6.5 mA | 11.7 mA | transistors, lane |
| Drift of the mean die supply, first against last 2 ns | at most 3 mV | 0.03 mV | 0.03 mV | 0.01 mV | transistors, lane |
| Summer output common mode, calibration against mission | under 10 mV | 1.3 mV | | | transistors, `make bench-cal_cm` |
| Link model eye at the summer output | | 268 mV, 0.80 UI | | | model, `make codes` |

The lane figures at tt are from `make lane`, and those at ss and ff from the `lane` bench of `signoff run signoff/rx.toml`, which gave the same figures at tt. Every corner runs with the codes chosen at tt.

The lane ran 272 UI of simulated time (17 ns) for its 168 counted bits, in 1010 CPU seconds at tt (990 at ss, 1150 at ff): 3.7 CPU seconds per simulated UI, or 6.0 per counted bit. 168 bits show that the lane carries data and prove no error rate. The model's eye is an estimate with no noise and no jitter, on 254 bits.

| Supply model | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| Anti-resonance found, analytic | | 251.48, 251.65 MHz | 229.62, 229.72 MHz | 281.19, 281.35 MHz | `make bench-pdn` |
| Anti-resonance error | at most 1 % | 0.067 % | 0.046 % | 0.056 % | `make bench-pdn` |
| Peak without and with the package decap | | 3.07, 0.377 Ω | 2.47, 0.366 Ω | 3.98, 0.437 Ω | `make bench-pdn` |
| Peak reduction | at least 50 % | 87.7 % | 85.2 % | 89.0 % | `make bench-pdn` |
| Droop, eight lanes stepping 8.75 mA in phase | | 18.8 mV | 17.4 mV | 20.7 mV | `make bench-pdn` |
| Settling to 1 mV after that step, no pre-bias | | 5.6 ns | 5.9 ns | 5.3 ns | `make bench-pdn` |

![Channel loss](plots/channel_loss.png)

![Supply impedance](plots/pdn_impedance.png)

![Summer eye at tt](plots/lane_eye_tt.png)

## Channel and transmitter

The backplane is our own model, with no claim of compliance to any standard. Each side runs a 75 mm line-card trace, a 45 Ω connector with a 1 mm via stub, a 343 mm backplane trace, a second connector and stub, and a second line card. Traces are RLGC sections fitted to skin-effect and loss-tangent loss, with their bulk delay in lossless lines. The differential loss between 100 Ω ports is 14.00 dB at 8 GHz, and the transient pulse matches the FFT of its S21 within 0.003 % of its peak (`tests/test_channel.py`).

The bench transmitter sends PRBS7 from the all-ones state, 800 mVppd into a matched load behind 50 Ω a side, with linear 15 ps (20 to 80 %) edges and 150 fF of pad. At the receiver pads the pulse has a main cursor of 164 mV, h1 of 69 mV and h2 of 30 mV at tt, 3.42 ns after the bit leaves the source.

## Blocks at tt

Block figures are from each block's own bench with its real next stage or a stated stand-in. ss figures are from one run each and are not corner sign-off.

| Block | Figure | tt | ss | Bench |
|---|---|---|---|---|
| rx_ctle | peaking at 8 GHz over DC, codes 0 to 7 | 3.8 to 12.6 dB | 5.4 to 12.1 dB | `ctle_ac` |
| rx_ctle | DC gain from the pads | −11.5 dB | | `ctle_ac` |
| rx_ctle, rx_gain | supply current | 3.0, 2.0 mA | 2.2, 1.5 mA | `ctle_ac` |
| rx_gain | gain, bandwidth | 5.9 dB, 61 GHz | 4.2 dB | `ctle_ac` |
| rx_summer | gain, supply current | 0.8, 0.89 mA | 0.7, 0.64 mA | `summer_step` |
| rx_summer | h2 step, full scale | 4.0, 58 mV | 3.6, 51 mV | `summer_step` |
| rx_summer | tap-2 settling, decision to 90 % | 7.7 ps | 10.2 ps | `summer_step` |
| rx_slicer | clock to latch output, ±5 mV in | 21.3, 24.3 ps | 30.2, 34.7 ps | `slicer_clkq` |
| rx_slicer | threshold step, range | 3.98 mV, ±251 mV | 3.89 mV, ±245 mV | `slicer_dac` |
| rx_dfe_select | mux select to output | 9.5 ps | 12.5 ps | `dfe_select_tt` |
| rx_dfe_select | wrong decisions with slicer delays of 20, 35 and 48 ps | 0 | 0 | `dfe_select_tt` |
| rx_div | rst_n rising to first clk2g edge | 366 ps | 388 ps | `div_reset` |
| rx_demux | word errors, divider and five demuxes | 0 | 0 | `demux` |
| rx_pi, rx_clkbuf | codes per 125 ps, backward steps, INL | 63.8, 0, 5.8° | 63.9, 0, 4.1° | `pi_codes` |
| rx_pi, rx_clkbuf | delay from cki to clk at code 0 | 77.8 ps | 107.6 ps | `pi_codes` |
| rx_pi, rx_clkbuf | power a copy | 185 µW | 162 µW | `clkbuf_load` |

INL is taken against the best line of slope 125 ps/64. The interpolator steps are not equal within a quadrant (2.6 ps early, 1.1 to 1.4 ps late).

## Operation

The link model chose the strongest CTLE code at tt. That boost leaves h1 and h2 at the summer output below one DAC step, so both taps are 0 in this lane and the speculative pairs share one threshold. The data clock is placed by interpolator code on the model's sampling instant, using the interpolator's delay table at tt. The lane measured its eye centre 0.07 UI after that instant.

Register bits reach the lane from the bench through 10 kΩ, and `rst_n` alone starts the divider from its operating point. A pre-bias source at each mesh site carries the lane's clocked current (0.9 mA at tt) until the clocks start.

## Open items

Every figure not met yet, and every part not built, is listed with its reason in `signoff/pending`. In particular the lane runs without mismatch, with constant codes chosen on the behavioural model at tt and without the logic. The sampling instant is not yet placed per corner, which leaves it 0.31 UI early at ff.
