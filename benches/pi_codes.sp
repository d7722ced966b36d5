rx_pi and rx_clkbuf phase against code
.include "../circuits/rx_pi.sp"
.include "../circuits/rx_clkbuf.sp"
.include "clock_source.sp"

.param vdd=0.70 rscale=1.0 cscale=1.0
.param period=125p segment=1250p lead=500p codes=64
.csparam period={period}
.csparam segment={segment}
.csparam lead={lead}
.csparam codes={codes}

* SUPPLIES
* The bench bits have their own source, so i(vdd) is the block current alone.
vdd vdd 0 {vdd}
vbits bits_hi 0 {vdd}

* CLOCKS
* cother stands for the phase-select inputs of the edge and monitor copies.
xclock cki ckib ckq ckqb bits_hi 0 clock_source start=0 period={period}
cother_i cki 0 {1f*cscale}
cother_ib ckib 0 {1f*cscale}
cother_q ckq 0 {1f*cscale}
cother_qb ckqb 0 {1f*cscale}

* CODE COUNTER
* Code n is held from lead + n*segment for one segment, as a Gray code. Bit j
* below 5 is high for 2^(j+1) segments from segment 2^j, once every 2^(j+2)
* segments, and bit 5 is the binary top bit, so one bit changes per code.
vg0 g0 0 pulse(0 {vdd} {lead+1*segment-10p} 20p 20p {2*segment-20p} {4*segment})
vg1 g1 0 pulse(0 {vdd} {lead+2*segment-10p} 20p 20p {4*segment-20p} {8*segment})
vg2 g2 0 pulse(0 {vdd} {lead+4*segment-10p} 20p 20p {8*segment-20p} {16*segment})
vg3 g3 0 pulse(0 {vdd} {lead+8*segment-10p} 20p 20p {16*segment-20p} {32*segment})
vg4 g4 0 pulse(0 {vdd} {lead+16*segment-10p} 20p 20p {32*segment-20p} {64*segment})
vg5 g5 0 pulse(0 {vdd} {lead+32*segment-10p} 20p 20p {32*segment-20p} {64*segment})
rg0 g0 c0 10k
rg1 g1 c1 10k
rg2 g2 c2 10k
rg3 g3 c3 10k
rg4 g4 c4 10k
rg5 g5 c5 10k

* DEVICE UNDER TEST
xpi cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd 0 rx_pi
xbuf out clk clkb vdd 0 rx_clkbuf

* DATA-COPY LOAD
* Per phase: two slicer clock inputs (14 fins each, 1 fF), rx_div (1 fF),
* rx_dfe_select (1.5 fF) and 3.5 fF of wire.
cload clk 0 {8f*cscale}
cloadb clkb 0 {8f*cscale}

.tran 0.5p {lead+codes*segment+period} 0 1p

.control
run
let vmid = 0.5*mean(v(vdd))
let lsb = period/64
let ncode = codes
let delay = vector(ncode)
let odd = vector(ncode)
let duty = vector(ncode)
let settle = vector(ncode)

* EDGES OF EACH CODE
* The edges are taken in the last two of the ten cycles of each segment. A
* code reaches the output two or three divided cycles after it changes (up to
* 0.8 ns at ss), and the output settles within two cycles more. settle
* compares the last edge with the one before it.
let n = 0
while n < ncode
  let early = lead + n*segment + segment - 2*period - 40e-12
  meas tran tearly when v(cki)=$&vmid rise=1 from=$&early
  meas tran tclkearly when v(clk)=$&vmid rise=1 from=$&tearly
  let start = lead + n*segment + segment - period - 40e-12
  meas tran tref when v(cki)=$&vmid rise=1 from=$&start
  meas tran tclk when v(clk)=$&vmid rise=1 from=$&tref
  meas tran tclkfall when v(clk)=$&vmid fall=1 from=$&tclk
  meas tran treffall when v(cki)=$&vmid fall=1 from=$&tref
  meas tran tclkb when v(clkb)=$&vmid rise=1 from=$&treffall
  let delay[n] = tclk - tref
  let settlevalue = (tclk - tref) - (tclkearly - tearly)
  if settlevalue > period/2
    let settlevalue = settlevalue - period
  end
  if settlevalue < -period/2
    let settlevalue = settlevalue + period
  end
  let settle[n] = settlevalue
  let oddvalue = (tclkb - treffall) - (tclk - tref)
  if oddvalue > period/2
    let oddvalue = oddvalue - period
  end
  if oddvalue < -period/2
    let oddvalue = oddvalue + period
  end
  let odd[n] = oddvalue
  let duty[n] = (tclkfall - tclk)/period
  let n = n + 1
end

* UNWRAP
* Delays are taken modulo the period, so a step larger than half a period
* is a wrap.
let n = 1
while n < ncode
  let previous = delay[n-1]
  let here = delay[n]
  if here < previous - period/2
    let delay[n] = here + period
  end
  if here > previous + period/2
    let delay[n] = here - period
  end
  let n = n + 1
end

* STEPS
let step = vector(ncode)
let n = 1
while n < ncode
  let step[n] = delay[n] - delay[n-1]
  let n = n + 1
end
let last = ncode - 1
let step[0] = delay[0] + period - delay[last]

* INL AGAINST THE BEST LINE OF SLOPE 125 ps / 64
let residual = delay - lsb*vector(ncode)
let inl = residual - mean(residual)

* REPORT
let n = 0
while n < ncode
  let value = 1e12*delay[n]
  let stepvalue = 1e12*step[n]
  let inlvalue = 1e12*inl[n]
  echo "delay_c$&n = $&value"
  echo "step_c$&n = $&stepvalue"
  echo "inl_c$&n = $&inlvalue"
  let dutyvalue = 100*duty[n]
  echo "duty_c$&n = $&dutyvalue"
  let n = n + 1
end
let backwards = 0
let n = 0
while n < ncode
  let value = step[n]
  if value < 0
    let backwards = backwards + 1
  end
  let n = n + 1
end
let delay_code0_ps = 1e12*delay[0]
let span_ps = 1e12*(delay[last] - delay[0])
let codes_per_period = last*period/(delay[last] - delay[0])
let step_max_ps = 1e12*vecmax(step)
let step_min_ps = 1e12*vecmin(step)
let wrap_step_ps = 1e12*step[0]
let inl_ps = 1e12*vecmax(abs(inl))
let inl_deg = 360*vecmax(abs(inl))/period
let odd_offset_max_ps = 1e12*vecmax(abs(odd))
let duty_min_pct = 100*vecmin(duty)
let duty_max_pct = 100*vecmax(duty)
let settle_max_ps = 1e12*vecmax(abs(settle))
echo "delay_code0_ps = $&delay_code0_ps"
echo "span_ps = $&span_ps"
echo "codes_per_period = $&codes_per_period"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "wrap_step_ps = $&wrap_step_ps"
echo "nonmonotonic_steps = $&backwards"
echo "inl_ps = $&inl_ps"
echo "inl_deg = $&inl_deg"
echo "odd_offset_max_ps = $&odd_offset_max_ps"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "settle_max_ps = $&settle_max_ps"
.endc
.end
