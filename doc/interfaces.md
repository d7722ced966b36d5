# Block interfaces

Every block is one `.subckt` in `circuits/<block>.sp`, with its ports in exactly the order below. Private subcircuits inside a file carry the block's name as a prefix (`rx_div_dff`), because all files are read into one netlist. `rx_lane.sp` wires the blocks together.

## Conventions

- Supplies are `vdd` and `vss`. NMOS bodies go to `vss`, PMOS bodies to `vdd`.
- Devices are ASAP7 BSIM-CMG FinFETs named `N...`, with `l=20n` and an `nfin`, and a short reason for the size beside each one.
- Every resistor is `{value*rscale}` and every capacitor `{value*cscale}`. Every internal net of a block carries `{0.15f*cscale}` to `vss`, named `cw...`.
- rx_slicer and rx_dfe_select take their wire load as the parameter `cw` (default `0.15f`), and rx_lane passes them its own `dfe_wire` (default `0.30f`, the doubled view of the DFE slicer block). The nets between the four data slicers and rx_dfe_select carry `dfe_wire` too.
- rx_slicer's threshold DAC resistors are parameters (`rleg`, `rup1`, `rup2`, `rlow1`, `rlow2`) with the data slicers' values as defaults. rx_lane gives the edge slicers e0 and e1 `rleg=43.48k rup2=654.2k rlow1=7.860k`, a step 1.15 times as large at the same node resistance and code-0 level, because an edge trim also cancels the replica summer's offset.
- Nothing inside a block is an ideal source, switch, delay or controlled source.
- Static register bits (codes, `cal_en`, `sel_force`, `mon_edge`) arrive as CMOS levels through a bench resistor of 10 kΩ. A block buffers them before use.
- Bus bits are separate ports, most significant first (`code2 code1 code0`).

## Signal levels

| Signal | Level |
|---|---|
| CML outputs (`rx_ctle`, `rx_gain`, `rx_summer`) | common mode vdd − 150 mV ± 40 mV at every corner; every CML input is designed for it |
| `vcm` | termination common mode from `rx_bias`, vdd − 140 mV at tt |
| `vbn` | tail bias from `rx_bias`: an `nmos_lvt` with nfin=4 as a diode carries 50 µA at tt (0.417 V) |
| clocks, decisions, demux outputs | CMOS, rail to rail |

`rx_bias` sets its reference current as (vdd − Vgs)/R, so every tail current scales as 1/rscale and every CML swing I·R holds over corners. Tails are sized as multiples of the 12.5 µA-per-fin unit at their own drain voltage.

## Timing

UI is 62.5 ps. The data clock `clk` runs at 8 GHz: even slicers decide on its rising edge and odd slicers on the rising edge of `clkb`. The edge clock sits 16 interpolator codes (0.5 UI) after the data clock, so `e0` samples the crossing after an even bit and `e1` the crossing after an odd bit.

A StrongARM slicer resolves within 35 ps at tt and 48 ps at ss after its clock, with 5 mV at its input. Its SR latch then holds the decision until the next resolution, 2 UI later.

`rx_dfe_select` resolves the speculative pairs (even by the previous odd decision and back) and holds each resolved decision for 2 UI. The held `d_even` and `d_odd` drive the tap-2 pairs of their own half's summer (they are d[n−2] for that half's next sample) and the even and odd demuxes.

`rx_div` divides `clk` by 2 (four phases at 4 GHz, I and Q) and by 4 (`clk2g`). It is reset by the lane's `rst_n` through a synchroniser on `clk`. While `rst_n` is low, its outputs stand still.

Each `rx_demux` turns one 8 Gb/s half-rate stream into 4 bits that change on the falling edge of `clk2g`, and rx_core captures them on the next rising edge, half a period later. `q0` is the earliest bit. The delays below, from the fall of `clk2g` to any output's change with 1 fF on each output, are the input delays of rx_core.

| Corner | Fall to output, least | Fall to output, most |
|---|---|---|
| ss | 36.0 ps | 49.0 ps |
| ff | 18.5 ps | 27.0 ps |

## Ports

| Block | Ports |
|---|---|
| rx_term | `padp padn vcm vss` |
| rx_bias | `vdd vss vcm vbn` |
| rx_ctle | `inp inn outp outn code2 code1 code0 cal_en vbn vdd vss` |
| rx_gain | `inp inn outp outn t6 t5 t4 t3 t2 t1 t0 vbn vdd vss` |
| rx_summer | `inp inn d2 d2b h2c3 h2c2 h2c1 h2c0 cal_en cal_sign outp outn vbn vdd vss` |
| rx_slicer | `inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vbn vdd vss` |
| rx_dfe_select | `dp0 dn0 dp1 dn1 clk clkb sel_force1 sel_force0 mon mon_edge d_even d_evenb d_odd d_oddb mon_rt vdd vss` |
| rx_pi | `cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd vss` |
| rx_clkbuf | `in clk clkb vdd vss` |
| rx_div | `clk clkb rst_n ck4i ck4ib ck4q ck4qb clk2g clk2gb vdd vss` |
| rx_demux | `din ck4 ck4b clk2g q0 q1 q2 q3 vdd vss` |

## Port meaning

- `rx_ctle`: a higher `code` switches in more degeneration capacitance and more boost at 8 GHz. `cal_en` high shorts the input pair's gates together through a transistor switch, behind the 200 Ω series resistors at the gates, so the line's common mode is not disturbed.
- `rx_gain`: `t` is the offset trim (`fe_trim`), sign-magnitude like the slicer threshold. A positive value v raises outp − outn by v × fe_step. fe_step follows the tail currents and the stage's gain, as the front-end offset does, so it changes with the corner. The DAC sinks its current from `inn` for a positive value and from `inp` for a negative one, so it works through the 100 Ω loads of `rx_ctle`, and at full scale it lowers the common mode of `inp` and `inn`. fe_step with the pair balanced, as after a trim, the offset that full scale cancels at the gain output, the DAC's full-scale current and that fall of the input common mode are the `gain_dac` bench's, given at tt and ss in the datasheet's table "Blocks at tt and ss", and the first three at ff in the line below that table.
- `rx_summer`: out = in − h2·(2·d2 − 1), with h2 set by `h2c` (0 is no tap). Under `cal_en` the tap-2 gates follow the static `cal_sign` instead of `d2`, so out = in − h2·(2·cal_sign − 1) and the whole tap current flows in one device of the pair, as in mission mode. The output common mode does not move with `h2c`.
- `rx_slicer`: `q` is 1 when inp − inn exceeds the threshold. The threshold is (−1)^t6 × step × (t5..t0). The step follows vdd and is 4.00 mV at tt, 3.93 mV at ss and 4.05 mV at ff with the input at vdd − 150 mV, so full scale is about ±252 mV, and every code lies within 0.6 mV of that line. The step also rises as the input common mode falls below the DAC's own, 0.786 vdd. Driven by `rx_summer`, whose output common mode sits 9 mV below it at tt, 2 mV above at ss and 18 mV below at ff, the step is 4.28 mV, 3.88 mV and 4.87 mV. Each slicer's mismatch moves its step by several per cent more (4.18 and 4.66 mV on the two slicers of one seed at tt). After any code change, full scale included, the threshold is within 1 mV of its new value 1.6 ns later at tt, 2.3 ns at ss and 1.1 ns at ff. Near its threshold a slicer alternates its decisions over a band about 2 mV wide. The DAC of each slicer draws about 50 µA at tt.
- `rx_dfe_select`: `dp` slicers assume the previous bit was 1 (threshold +h1) and `dn` slicers assume 0 (threshold −h1). `sel_force1` high pins both muxes: to the `dp` slicers when `sel_force0` is high, else to the `dn` slicers. `mon` is the monitor slicer's `q`, retimed to the data clock on the rising edge of `clk` (`mon_edge` low) or `clkb` (high) and given out as `mon_rt`.
- `rx_pi`: `c5..c0` is the reflected Gray code g = b ^ (b >> 1) of the binary code b, and code b delays `out` by b × 125 ps / 64 from `cki`. Q lags I by a quarter period. The code may come from any clock domain and must move by at most one step at a time, at most once every 500 ps. Two flip-flops on the interpolator's own divided output clock take it, so a capture that falls on a change takes the old or the new code, and the output moves 0.4 to 0.8 ns after the change, on one edge, with no runt or glitch edge.
- `rx_clkbuf`: `clk` follows `in`, `clkb` is its complement, with matched delay.

## rx_core

rx_core is the lane logic between the demux and the word interface, in SystemVerilog under `rtl/` (one module a file). It runs on `clk_2g` from `rx_div` and on `clk_word`, which it divides from `clk_2g` by 4 with a flip-flop. Both clocks are related, so no signal crosses between them through a synchroniser. Every value from `clk_2g` reaches a `clk_word` register with no logic between, and the settings that `clk_2g` logic takes from `clk_word` registers change at most once a word. `rst_n` clears every register at once and is released through two flip-flops in each domain. While `rst_n` is low, `rx_div` holds `clk_2g`, and every output of rx_core already stands at its reset value.

The port table and the register map are in the datasheet (section Ports and registers).

### Word and latency

The gearbox captures each chunk on the rise of `clk_2g`, gathers four chunks and loads them into hold registers. `clk_word` rises two `clk_2g` cycles after the hold registers load, so they are stable for 1 ns on both sides of its edge. The first bit of a word reaches `word` 3.0 ns after its chunk is captured, and the last bit 1.5 ns after.

### CDR

- Each chunk gives eight Alexander votes. `eout[i]` is compared with `dout[i]` and `dout[i+1]`, and `eout[7]` with `dout[7]` and the next chunk's `dout[0]`. An edge sample equal to the bit after the transition is late, and the data code falls. A higher code delays the clock.
- The early and late bits are formed from `dout` and `eout` in the half cycle before they are captured. The next cycle counts them, and the chunk votes early, late or neither. The cycle after that decides the step.
- The proportional path steps `pi_data` by one code on a chunk that votes early or late. After a step it waits three cycles, so it steps at most once a word. Chunk votes that arrive in those cycles are added up (saturating at ±3) and decide the next chance, so no edge sample is lost.
- The integral path runs on `clk_word`. Each word moves a frequency register by 2^CDR_GAIN units of 1/4096 code a word, toward the sign of the word's net vote. The frequency register saturates at ±4095 and is added into a 12-bit phase accumulator, whose carries are step requests. A request waits in a count of its own (±3 at most). It is spent by a step of its own or by cancelling a chunk vote against it, and a step that the votes take its way leaves it waiting.
- From an edge sample at rx_core's input to the new `pi_data` takes 1.2 ns when no step is cooling down and at most 2.7 ns when one is (`cdr_latency` case of the logic bench).
- `pi_edge` follows `pi_data + 16 + skew` and `pi_mon` follows `pi_data` plus the scan phase. Both take every data step on the same edge. Any other distance, from a change of SKEW or of the scan phase, is closed by one code a word in the word slot. Every code moves by at most one step at any edge, and 63 and 0 are neighbours. Each code leaves rx_core as g = b ^ (b >> 1) from its own register.
- The lock flag is set when a window of 64 words holds at least 256 votes and the early and late counts differ by at most a quarter of them.
- With MODE.cdr_hold set, the loop stops and `pi_data` moves to PI_MANUAL at one code a word, by the shorter way round.
- The step decision has one `clk_2g` cycle, so the gathered votes are kept as a thermometer and every next code is held beside the code in registers, one up and one down.

### Offset calibration

Calibration runs under `cal_en`, with the far end still sending. The CTLE input is shorted, so what is left of the line signal reaches the slicers. For each trim we search the threshold (or `fe_trim`) code with a binary search, once for the first code at which at most 75 % of the counted bits are ones and once for 25 %. The trim is the mean of the two crossings, so a residual line signal of either sign moves both crossings apart and leaves the mean in place. Each search is done with `cal_sign` 0 and 1 at the mission `h2_code`, and the mean of the four crossings is kept.

- `fe_trim` is found first. We search it once against dp0 and once against dp1 (even and odd data bits under `sel_force` 11, thresholds at 0) and keep the mean of the two, so the slicer offsets average out and the two summers' offsets are shared.
- Then dp0, dp1, e0, e1 and the monitor are searched together under `sel_force` 11 (`dout` even and odd bits, `eout` even and odd bits, `mout`), and then dn0 and dn1 under `sel_force` 10.
- After every code change the search waits CAL_DWELL words from the code leaving rx_core, then counts CAL_BITS bits of each slicer and decides. The ones of each word are registered before they are added, which costs a word a probe. Two words of the dwell cover the code's way through the lane and the gearbox. The default of 12 words leaves the threshold DAC 19 ns to settle.
- A crossing that does not lie within ±63 codes (the ones fraction is above 75 % at code −63 or above 25 % at code +63) sets that slicer's flag in CAL_FLAGS, and its trim saturates. Calibration always takes the same time: 16 searches of 7 probes, each of CAL_DWELL + 3 + CAL_BITS / 16 words, and a word to record each search. With the defaults that is 2592 words (5.2 µs).

Mission thresholds, saturated at ±63 and sent in sign-magnitude:

| Output | Value |
|---|---|
| thr_dp0, thr_dp1 | +H1 + trim |
| thr_dn0, thr_dn1 | −H1 + trim |
| thr_e0, thr_e1 | trim |
| thr_mon | offset of the last scan point (0 after reset) + trim |
| fe_trim | gain-stage trim |

### PRBS checker and generator

The checker takes PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) on `word`, bit 0 first, as `model/prbs.py` sends it from the all-ones state. It predicts each bit from the received bits until four words in a row are clean, and then runs free on its own predictions, so a single flipped bit counts one error. A resync, a change of order or the sequencer's PRBS sync state starts it again. The generator runs from the all-ones state and restarts at every resync. With MODE.loopback the checker reads the generator's words.

### Eye scan

A write of CONTROL.scan_start moves the monitor phase (`pi_mon` less `pi_data`) one code a word to SCAN_PHASE, sets the monitor offset to SCAN_OFFSET, waits CAL_DWELL words and then compares SCAN_BITS monitor bits with the data bits that they match. Monitor bit k is compared with data bit 2k + SCAN_ALIGN of the same word, and the data bit before that one gives the condition. The disagreements and the compared bits are counted for a previous bit of 0 and of 1 separately (SCAN_D0, SCAN_D1, SCAN_C0, SCAN_C1, saturating at 65535).

### Sequencer

| State | Code | Leaves when | Time-out |
|---|---|---|---|
| reset | 0 | always, after one word | none |
| bias | 1 | BIAS_WAIT words have passed | none, it is a timer |
| calibration | 2 | calibration is over | TIMEOUT × 64 words |
| cdr_acquire | 3 | the CDR lock flag is set | TIMEOUT × 64 words |
| prbs_sync | 4 | the checker has locked | TIMEOUT × 64 words |
| ready | 5 | | none |
| halted | 7 | a restart or a reset | |

A time-out halts the sequencer, sets STATUS.timed_out and records the state that timed out. Settings that calibration uses (H1, H2, CTLE) are written during the bias wait. MODE.skip_calibration goes from the bias wait straight to CDR acquisition and keeps the trims. CONTROL.restart starts again from the bias wait.

### Registers

The register map is in the datasheet (section Ports and registers).
