# Block interfaces

Every block is one `.subckt` in `circuits/<block>.sp`, with its ports in exactly the order below. Private subcircuits inside a file carry the block's name as a prefix (`rx_div_dff`), because all files are read into one netlist. `rx_lane.sp` wires the blocks together.

## Conventions

- Supplies are `vdd` and `vss`. NMOS bodies go to `vss`, PMOS bodies to `vdd`.
- Devices are ASAP7 BSIM-CMG FinFETs named `N...`, with `l=20n` and an `nfin`, and a short reason for the size beside each one.
- Every resistor is `{value*rscale}` and every capacitor `{value*cscale}`. Every internal net of a block carries `{0.15f*cscale}` to `vss`.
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

Each `rx_demux` turns one 8 Gb/s half-rate stream into 4 bits that change just after the rising edge of `clk2g`. `q0` is the earliest bit.

## Ports

| Block | Ports |
|---|---|
| rx_term | `padp padn vcm vss` |
| rx_bias | `vdd vss vcm vbn` |
| rx_ctle | `inp inn outp outn code2 code1 code0 cal_en vbn vdd vss` |
| rx_gain | `inp inn outp outn vbn vdd vss` |
| rx_summer | `inp inn d2 d2b h2c3 h2c2 h2c1 h2c0 cal_en outp outn vbn vdd vss` |
| rx_slicer | `inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vbn vdd vss` |
| rx_dfe_select | `dp0 dn0 dp1 dn1 clk clkb sel_force1 sel_force0 mon mon_edge d_even d_evenb d_odd d_oddb mon_rt vdd vss` |
| rx_pi | `cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd vss` |
| rx_clkbuf | `in clk clkb vdd vss` |
| rx_div | `clk clkb rst_n ck4i ck4ib ck4q ck4qb clk2g clk2gb vdd vss` |
| rx_demux | `din ck4 ck4b clk2g q0 q1 q2 q3 vdd vss` |

## Port meaning

- `rx_ctle`: a higher `code` switches in more degeneration capacitance and more boost at 8 GHz. `cal_en` high shorts the input pair's gates together through a transistor switch, behind the 200 Ω series resistors at the gates, so the line's common mode is not disturbed.
- `rx_summer`: out = in − h2·(2·d2 − 1), with h2 set by `h2c` (0 is no tap). Under `cal_en` both tap-2 gates are driven alike, so the tap adds nothing. The output common mode does not move with `h2c`.
- `rx_slicer`: `q` is 1 when inp − inn exceeds the threshold. The threshold is (−1)^t6 × 4 mV × (t5..t0), so ±252 mV.
- `rx_dfe_select`: `dp` slicers assume the previous bit was 1 (threshold +h1) and `dn` slicers assume 0 (threshold −h1). `sel_force1` high pins both muxes: to the `dp` slicers when `sel_force0` is high, else to the `dn` slicers. `mon` is the monitor slicer's `q`, retimed to the data clock on the rising edge of `clk` (`mon_edge` low) or `clkb` (high) and given out as `mon_rt`.
- `rx_pi`: code c delays `out` by c × 125 ps / 64 from `cki`. Q lags I by a quarter period. The code is registered on the interpolator's own divided output clock.
- `rx_clkbuf`: `clk` follows `in`, `clkb` is its complement, with matched delay.
