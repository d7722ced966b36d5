# custom-retimer-rx

custom-retimer-rx is the receive half of one lane of an 8-lane backplane retimer. It takes 16 Gb/s NRZ from the pad to a 32-bit word at 500 MHz, on the ASAP7 predictive FinFET kit at 0.70 V. The receiver is clocked at half rate. A CTLE and a gain stage feed three CML summers, four StrongARM data slicers carry a loop-unrolled first DFE tap and a direct second tap, and two edge slicers on a replica summer serve the CDR. Three CMOS phase interpolators make the data, edge and monitor clocks from bench 8 GHz quadrature clocks. The lane logic, rx_core, is synthesisable SystemVerilog: gearbox, bang-bang CDR, offset calibration, PRBS7 and PRBS31 generator and checker, eye scan, sequencer and registers.

The lane is always simulated from its own supply model, with seven aggressor lanes drawing delayed copies of its supply current, and through our own 14 dB backplane channel.

## Block diagram

```
pad ── rx_term ── rx_ctle ── rx_gain ──┬── rx_summer even ──┬── rx_slicer dp0, dn0 ──┐
                                       │                    └── rx_slicer mon ───────┤
                                       ├── rx_summer odd ────── rx_slicer dp1, dn1 ──┼── rx_dfe_select ── rx_demux x5 ── words
                                       └── rx_summer edge ───── rx_slicer e0, e1 ────┘
ckin I/Q ── rx_pi data ── rx_clkbuf ── data slicers, rx_dfe_select, rx_div (by 2, by 4)
         ── rx_pi edge ── rx_clkbuf ── edge slicers
         ── rx_pi mon  ── rx_clkbuf ── monitor slicer
rx_core (rtl/): gearbox to 32-bit words on clk_word, CDR, offset calibration, PRBS, eye scan, sequencer, registers
rx_bias: termination common mode and every tail current
supply model: 8-site die mesh and decap, package decap tuned to the anti-resonance, board decap
```

## Results

Figures come from three kinds of source, named in each row. "Transistors, doubled" are simulations of the transistor schematics in ngspice 45 on ASAP7 with the DFE slicer block (the four data slicers, rx_dfe_select and the nets between them) at doubled wire loads, 0.30 fF a net, which stand in for the layout that is not drawn on this kit; this is the view that sign-off runs. "Transistors" marks a bench whose circuits hold no part of that block, at the estimated 0.15 fF a net. "Model" figures come from the link model, which takes its parameters from block simulations at the same corner and inside the same bench, with rx_core's SystemVerilog closed around it in Icarus; they are estimates with 1.5 mV rms noise at the slicer inputs and 0.5 ps rms random jitter on every sampling clock, from fixed seeds. Every device of the lane carries the fixed mismatch seed heron (threshold shift σ = 12 mV a device), and the transistor lane runs on the codes that rx_core reached on the model at its corner. The datasheet gives every margin at both wire loads.

Unless a row says otherwise, each figure is from the sign-off run of `make test` in CI on a clean clone on 22 December 2026 (`signoff run signoff/rx.toml`, bench named in the row). The summer eye is conditioned on the previous bit and taken at each data slicer's own threshold (its trained code times its DAC step plus its own offset), one level for every phase; the threshold-free eye, which opens at each phase from the highest zero to the lowest one and can pass 1 UI, is given beside it only where it is labelled so.

| Figure | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| PRBS7 bits counted, transistor lane through pads and channel | at least 127 | 128 | 128 | 128 | transistors, doubled, `lane` |
| PRBS7 errors over those bits | 0 | 0 | 0 | 0 | transistors, doubled, `lane` |
| Summer eye height at the slicers' thresholds, conditioned on the previous bit | at least 40 mV at ss | 201.5 mV | 155.5 mV | 230.0 mV | transistors, doubled, `lane` |
| Summer eye width, the same eye | at least 0.35 UI at ss | 0.883 UI | 0.816 UI | 0.892 UI | transistors, doubled, `lane` |
| Summer eye free of thresholds (printed beside): height, width | | 208.1 mV, 1.260 UI | 159.5 mV, 1.238 UI | 226.6 mV, 1.230 UI | transistors, doubled, `lane` |
| Model against transistors: eye height, eye width | at most 20 %, 20 % | 5.0 %, 0.8 % | 2.9 %, 0.6 % | 0.4 %, 0.7 % | model and transistors, doubled, `lane` |
| Model against transistors: data sampling instant | at most 0.1 UI | 0.031 UI | 0.014 UI | 0.057 UI | model and transistors, doubled, `lane` |
| Median data crossing at the replica summer against the edge clock, where a bang-bang loop on the transistors would lock | at most 0.1 UI | −0.017 UI | +0.034 UI | +0.017 UI | transistors, doubled, on the model's codes, `lane` |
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
| Eye scan on the transistor lane against its summer eye at the slicers' thresholds: height, width | | 231 mV against 202 mV, 1.125 UI against 0.857 UI (within one grid step, 77 mV and 0.375 UI) | | | transistors, doubled, `make eyescan`, 22 December 2026, 5 runs of 512 bits |

Each transistor lane counts 128 bits through pads, channel, slicers and demux, so it shows that the lane carries data on its codes and proves no error rate. Error rates are the model's: zero errors in 100032 bits after training, and zero in 100000 bits at each tolerance point. The datasheet (`doc/datasheet.md`) has the figures behind these rows, the margins at both wire loads, the block figures, the crossed corners, the CPU time of each bench and the plots. The 59 specification rows that the lane was built to are met, and sign-off with the release bars on those rows (`signoff run signoff/rx.toml --release`, 22 December 2026) ended in SIGNOFF PASS. The specification's 17 rows for a data clock centred on the summer eye, the second tap's weight, the link model's slicer thresholds against the slicer bench, rx_core's own adaptation and the 28 dB reach are not built yet, so sign-off now ends in SIGNOFF OPEN. The same benches on the estimated 1× wire load meet every row but the one that checks the doubled view (`make view-1x`); the datasheet gives the margins at both loads. Every figure not met is listed with its reason in `signoff/pending`, which `make test` prints, with those 17 rows and the project's own budgets, each budget with its best figure and the failure note that records its attempts: CI took 39.7 and 40.8 minutes on 8 cores in its last two runs against 30, the flow bench 38 CPU minutes against 25, the slicer bench 22.2 to 26.3 CPU minutes a corner against 15, the lane-length runs 13.4 to 20.2 CPU minutes and the supply-jitter run 19.3 against 12, and the interpolator bench 6.1 CPU minutes at ff against 5. The eye scan on the transistor lane, the routed layout and the latency are described in the datasheet.

## Tools

The project needs these on the machine:

- ngspice 45 with the OSDI BSIM-CMG model of ASAP7 under `$PDK_ROOT/asap7`.
- Icarus Verilog 13 (`iverilog`, `vvp`), for rx_core in the logic bench and the model benches.
- OpenROAD-flow-scripts with its asap7 platform in `$FLOW_HOME` (`/opt/orfs/flow` when unset), with OpenROAD and Yosys, whose built-in slang front end reads the SystemVerilog. The `flow` bench takes rx_core through it.
- The `klayout` Python module in `$PYTHON_EXE`, for the plot of the routed layout (`make flow-plot`).
- Python 3.11. The packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, cocotb, pytest) are installed from PyPI into `build/venv` by the commands below.
- `signoff`, the sign-off command. It runs the project's benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/rx.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

Both commands do their own set-up on a fresh machine.

```
make lane     # rx_core trained on the model at tt, then the whole seeded transistor lane on its codes (about 20 CPU minutes)
make test     # unit tests beside signoff run on every configuration in signoff/, then the open items
```

`CORNER=ss make lane` runs another corner, and `make lane-dfe` runs the lane at ss with the CTLE set lower so that both DFE taps carry data. `make view-1x` runs sign-off's specification benches with the DFE slicer block at the estimated 1× wire load and keeps their figures in `build/views/1x` whatever the verdict; `make margins` prints the margins of that run beside those of the last sign-off run. `make bench-<name>` runs one block bench from `benches/` at `CORNER`. `make codes` runs the block simulations and the link model's choice of CTLE code, h1 and h2, trains rx_core on the model and draws the bathtub with the phases where it locked; `make jtol` sweeps jitter tolerance against frequency on the model and draws the training trace; `make crossed` runs each block's shortest bench at the crossed corners; `make plots` redraws the channel and supply plots. `make flow` takes rx_core through the OpenROAD flow and times it (about an hour of CPU time), and `make flow-plot` draws the routed layout. `make eyescan` runs the eye scan on the transistor lane at tt (about five CPU hours, five runs at once). These run outside CI, and their last results are in the datasheet.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, `rx_lane.sp` at the top |
| `rtl/` | rx_core, one SystemVerilog module a file |
| `flow/` | rx_core's OpenROAD flow: configuration, constraints, clock balancing, timing script and layout plot |
| `benches/` | block benches, the lane bench, channel, transmitter, clock source and supply model |
| `model/` | link model, block characterisation, cosimulation of rx_core, channel and supply analysis, measurements |
| `tests/` | unit tests, the cocotb cases of the logic bench, the planted faults in `tests/faults/`, test inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, interfaces, design review, failure notes and plots |
