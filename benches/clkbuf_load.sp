rx_clkbuf at the data-copy load
.include "../circuits/rx_pi.sp"
.include "../circuits/rx_clkbuf.sp"
.include "../circuits/rx_slicer.sp"
.include "clock_source.sp"

.param vdd=0.70 rscale=1.0 cscale=1.0
.param period=125p code=0
.csparam period={period}

* SUPPLIES
* vdd feeds rx_pi and vbuf feeds rx_clkbuf of the copy with real slicers.
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vcap vdd_cap 0 {vdd}
vbench bench_hi 0 {vdd}

* CLOCKS
xclock cki ckib ckq ckqb bench_hi 0 clock_source start=0 period={period}

* CODE
* The bits are the Gray code of code: bit j is bit j of code plus bit j+1, modulo 2.
vb5 b5 0 {vdd*(floor(code/32)%2)}
vb4 b4 0 {vdd*((floor(code/16)+floor(code/32))%2)}
vb3 b3 0 {vdd*((floor(code/8)+floor(code/16))%2)}
vb2 b2 0 {vdd*((floor(code/4)+floor(code/8))%2)}
vb1 b1 0 {vdd*((floor(code/2)+floor(code/4))%2)}
vb0 b0 0 {vdd*((code+floor(code/2))%2)}
rb5 b5 c5 10k
rb4 b4 c4 10k
rb3 b3 c3 10k
rb2 b2 c2 10k
rb1 b1 c1 10k
rb0 b0 c0 10k

* COPY WITH REAL SLICERS
* Two slicers on each phase, with 20 mV at the input so they resolve every cycle.
* rx_div, rx_dfe_select and wire are 6 fF a phase (2.5 fF of clock gates, 3.5 fF of wire).
xpi cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd 0 rx_pi
xbuf out clk clkb vdd_buf 0 rx_clkbuf
vinp inp 0 {vdd-0.14}
vinn inn 0 {vdd-0.16}
vbn vbn 0 0.417
rthr thr 0 10k
xs0 inp inn clk thr thr thr thr thr thr thr q0 qb0 vbn bench_hi 0 rx_slicer
xs1 inp inn clk thr thr thr thr thr thr thr q1 qb1 vbn bench_hi 0 rx_slicer
xs2 inp inn clkb thr thr thr thr thr thr thr q2 qb2 vbn bench_hi 0 rx_slicer
xs3 inp inn clkb thr thr thr thr thr thr thr q3 qb3 vbn bench_hi 0 rx_slicer
crest clk 0 {6f*cscale}
crestb clkb 0 {6f*cscale}

* COPY WITH THE CAPACITOR LOAD OF pi_codes
xpic cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 outc vdd_cap 0 rx_pi
xbufc outc clkc clkbc vdd_cap 0 rx_clkbuf
cloadc clkc 0 {8f*cscale}
cloadbc clkbc 0 {8f*cscale}

.tran 0.5p 2.35n 0 1p

.control
run
let vmid = 0.5*mean(v(vdd))
let vlow = 0.2*mean(v(vdd))
let vhigh = 0.8*mean(v(vdd))
* The code path loads the code two or three divided cycles after the clocks
* start, and the output settles by 14 periods at ss.
let start = 14*period - 40e-12
let window = 4*period
let stop = start + window

* EDGES
meas tran tref when v(cki)=$&vmid rise=1 from=$&start
meas tran treffall when v(cki)=$&vmid fall=1 from=$&tref
meas tran tout when v(out)=$&vmid rise=1 from=$&tref
meas tran tclk when v(clk)=$&vmid rise=1 from=$&tref
meas tran tclkfall when v(clk)=$&vmid fall=1 from=$&tclk
meas tran tclkbfall when v(clkb)=$&vmid fall=1 from=$&tref
meas tran tclkb when v(clkb)=$&vmid rise=1 from=$&tclkbfall
meas tran tclknext when v(clk)=$&vmid rise=1 from=$&tclkfall
meas tran tclkbnext when v(clkb)=$&vmid fall=1 from=$&tclkb
meas tran tcap when v(clkc)=$&vmid rise=1 from=$&tref

* EDGE RATES AT THE LOAD
meas tran rise_a when v(clk)=$&vlow rise=1 from=$&tref
meas tran rise_b when v(clk)=$&vhigh rise=1 from=$&rise_a
meas tran fall_a when v(clk)=$&vhigh fall=1 from=$&tref
meas tran fall_b when v(clk)=$&vlow fall=1 from=$&fall_a
meas tran riseb_a when v(clkb)=$&vlow rise=1 from=$&tref
meas tran riseb_b when v(clkb)=$&vhigh rise=1 from=$&riseb_a
meas tran fallb_a when v(clkb)=$&vhigh fall=1 from=$&tref
meas tran fallb_b when v(clkb)=$&vlow fall=1 from=$&fallb_a

* SUPPLY OVER FOUR WHOLE PERIODS
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran iddbuf avg i(vbuf) from=$&start to=$&stop
meas tran iddcap avg i(vcap) from=$&start to=$&stop

* REPORT
let delay_pi_ps = 1e12*(tout - tref)
let delay_clk_ps = 1e12*(tclk - tref)
let delay_clkb_ps = 1e12*(tclkb - treffall)
let delay_clk_cap_ps = 1e12*(tcap - tref)
let clkbuf_delay_ps = 1e12*(tclk - tout)
let duty_clk_pct = 100*(tclkfall - tclk)/(tclknext - tclk)
let duty_clkb_pct = 100*(tclkbnext - tclkb)/(tclkbnext - tclkbfall)
let skew_ps = 1e12*(tclk - tclkbfall)
let rise_clk_ps = 1e12*(rise_b - rise_a)
let fall_clk_ps = 1e12*(fall_b - fall_a)
let rise_clkb_ps = 1e12*(riseb_b - riseb_a)
let fall_clkb_ps = 1e12*(fallb_b - fallb_a)
let supply_pi_ua = -1e6*idd
let supply_clkbuf_ua = -1e6*iddbuf
let power_uw = -1e6*(idd + iddbuf)*mean(v(vdd))
let power_cap_uw = -1e6*iddcap*mean(v(vdd))
echo "delay_pi_ps = $&delay_pi_ps"
echo "delay_clk_ps = $&delay_clk_ps"
echo "delay_clkb_ps = $&delay_clkb_ps"
echo "delay_clk_cap_ps = $&delay_clk_cap_ps"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "duty_clk_pct = $&duty_clk_pct"
echo "duty_clkb_pct = $&duty_clkb_pct"
echo "skew_ps = $&skew_ps"
echo "rise_clk_ps = $&rise_clk_ps"
echo "fall_clk_ps = $&fall_clk_ps"
echo "rise_clkb_ps = $&rise_clkb_ps"
echo "fall_clkb_ps = $&fall_clkb_ps"
echo "supply_pi_ua = $&supply_pi_ua"
echo "supply_clkbuf_ua = $&supply_clkbuf_ua"
echo "power_uw = $&power_uw"
echo "power_cap_uw = $&power_cap_uw"
.endc
.end
