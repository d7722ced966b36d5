* slicer_clkq: rx_slicer clock to latch output with 5 mV at the input
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_slicer.sp"

.param vdd=0.70 rscale=1 cscale=1
* dfe_wire is the wire load of a net of the DFE slicer block (the data slicers and
* rx_dfe_select): 0.30 fF in the doubled view that sign-off simulates, 0.15 fF in the 1x view.
.param dfe_wire=0.30f

* SUPPLIES
* The slicer has a supply of its own, so its current excludes the bench clock chain.
vsup vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}
xbias vdd 0 vcm vbn rx_bias

* CLOCK
* A 10 ps source edge through two inverters, so the slicer sees a CMOS edge.
* vclk_sense carries the clock pin current.
vclk clk_source 0 pulse(0 {vdd} 40p 10p 10p 52.5p 125p)
Nclk1 clk_mid clk_source vdd vdd pmos_lvt l=20n nfin=2
Nclk2 clk_mid clk_source 0 0 nmos_lvt l=20n nfin=2
Nclk3 clk_drive clk_mid vdd vdd pmos_lvt l=20n nfin=6
Nclk4 clk_drive clk_mid 0 0 nmos_lvt l=20n nfin=6
vclk_sense clk_drive clk 0
cclk_mid clk_mid 0 {0.15f*cscale}
cclk clk_drive 0 {0.15f*cscale}

* INPUT
* +5 mV and -5 mV on alternate cycles, changing while clk is low, at the summer
* output common mode and behind the 360 ohm summer load.
vcm_in cm 0 {vdd-0.15}
vhalfp inp_source cm pulse(-2.5m 2.5m 140p 5p 5p 120p 250p)
vhalfn cm inn_source pulse(-2.5m 2.5m 140p 5p 5p 120p 250p)
rinp inp_source inp {360*rscale}
rinn inn_source inn {360*rscale}

* SLICER AND LOAD
* Threshold code 0. The load on q stands for rx_dfe_select: a 2-fin inverter and 0.5 fF of wire.
xslicer inp inn clk 0 0 0 0 0 0 0 q qb vbn vdd_slicer 0 rx_slicer cw={dfe_wire}
Nload1 qload q vdd vdd pmos_lvt l=20n nfin=2
Nload2 qload q 0 0 nmos_lvt l=20n nfin=2
cq q 0 {(0.35f+dfe_wire)*cscale}
cqb qb 0 {(0.35f+dfe_wire)*cscale}
cqload qload 0 {0.15f*cscale}

.tran 0.5p 1.1n 0 0.5p

.control
run
let supply = @vslicer[dc]
let half = supply/2

* DELAYS
* The edge after 650 ps decides +5 mV and the edge after 775 ps decides -5 mV.
meas tran clk_q_rise trig v(clk) val=$&half td=650p rise=1 targ v(q) val=$&half td=650p rise=1
meas tran clk_q_fall trig v(clk) val=$&half td=775p rise=1 targ v(q) val=$&half td=775p fall=1

* ENERGY AND CLOCK LOAD
* Four decisions from 425 ps to 925 ps, each one flipping q.
meas tran slicer_current avg i(vslicer) from=425p to=925p
meas tran clk_charge integ i(vclk_sense) from=530p to=610p

let clk_q_rise_ps = clk_q_rise*1e12
let clk_q_fall_ps = clk_q_fall*1e12
let energy_fj = -slicer_current*supply*125e-12*1e15
let c_clk_ff = clk_charge/supply*1e15
let energy_clock_fj = c_clk_ff*supply*supply
print clk_q_rise_ps clk_q_fall_ps energy_fj c_clk_ff energy_clock_fj
.endc
.end
