# custom-retimer-rx

custom-retimer-rx is the receive half of one lane of an 8-lane backplane retimer. It takes 16 Gb/s NRZ from the pad and delivers demux words to the lane logic, on the ASAP7 predictive FinFET kit at 0.70 V. The receiver is clocked at half rate. A CTLE and a gain stage feed three CML summers, four StrongARM data slicers carry a loop-unrolled first DFE tap and a direct second tap, and two edge slicers on a replica summer serve the CDR. Three CMOS phase interpolators make the data, edge and monitor clocks from bench 8 GHz quadrature clocks.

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
rx_bias: termination common mode and every tail current
supply model: 8-site die mesh and decap, package decap tuned to the anti-resonance, board decap
```

## Results

Every figure below is from a simulation of the transistor schematics (no layout is drawn on this kit) unless it says model. Runs are named by the command that makes them. The lane figures at ss and ff come from the `lane` bench of `signoff run signoff/rx.toml` (inside `make test`), with the codes chosen at tt.

| Figure | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| PRBS7 bits counted | at least 127 | 168 | 168 | 168 | transistors, `make lane` and `signoff run` |
| PRBS7 errors | 0 | 0 | 0 | 0 | transistors, `make lane` and `signoff run` |
| Summer eye height, conditioned on the previous bit | at least 40 mV at ss | 257 mV | 185 mV | 247 mV | transistors, `make lane` and `signoff run` |
| Summer eye width, conditioned on the previous bit | at least 0.35 UI at ss | 0.79 UI | 0.71 UI | 0.88 UI | transistors, `make lane` and `signoff run` |
| Data clock edge against the summer-eye centre | | −0.07 UI | +0.21 UI | −0.31 UI | transistors, `make lane` and `signoff run` |
| Energy | at most 1.0 pJ/bit at tt | 0.375 pJ/bit | 0.270 pJ/bit | 0.534 pJ/bit | transistors, `make lane` and `signoff run` |
| Drift of the mean die supply over the counted window | at most 3 mV | 0.03 mV | 0.03 mV | 0.01 mV | transistors, `make lane` and `signoff run` |
| Anti-resonance against the analytic value | at most 1 % | 0.067 % | 0.046 % | 0.056 % | supply model, `pdn` bench |
| Anti-resonance peak reduction by the package decap | at least 50 % | 87.7 % | 85.2 % | 89.0 % | supply model, `pdn` bench |
| Channel loss at 8 GHz | 14.0 ± 0.3 dB | 14.00 dB | | | channel model, `make channel` |

Each lane run counts 168 bits, so it shows that the lane carries data and proves no error rate. The interpolator codes were placed at tt, and the clock path moves the sampling instant by +0.21 UI at ss and −0.31 UI at ff. Every other row of the specification is still open and is listed, with its reason, in `signoff/pending`. The datasheet (`doc/datasheet.md`) has the block figures and plots.

## Tools

The project needs these on the machine:

- ngspice 45 with the OSDI BSIM-CMG model of ASAP7 under `$PDK_ROOT/asap7`.
- Python 3.11. The packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, cocotb, pytest) are installed from PyPI into `build/venv` by the commands below.
- `signoff`, the sign-off command. It runs the project's benches at the typical, slow and fast corners and holds each figure to the specification's limits in `signoff/rx.limits.toml`. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Commands

Both commands do their own set-up on a fresh machine.

```
make lane     # the whole transistor lane at tt, with its figures (about 20 CPU minutes)
make test     # unit tests, then signoff run on every configuration in signoff/, then the open items
```

`CORNER=ss make lane` runs another corner. `make bench-<name>` runs one block bench from `benches/` at `CORNER`, `make codes` runs the link model that chooses the CTLE code, taps and data phase, and `make plots` redraws the channel and supply plots.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, `rx_lane.sp` at the top |
| `benches/` | block benches, the lane bench, channel, transmitter, clock source and supply model |
| `model/` | link model, channel and supply analysis, measurements, ngspice runner |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, interfaces, design review, failure notes and plots |
