* summer_step: rx_summer into three clocked rx_slicer loads, input step, tap-2 step and calibration sign
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_summer.sp"
.include "../circuits/rx_slicer.sp"

.param vdd=0.70 rscale=1 cscale=1
* dfe_wire is the wire load of a net of the DFE slicer block (the data slicers and
* rx_dfe_select): 0.30 fF in the doubled view that sign-off simulates, 0.15 fF in the 1x view.
.param dfe_wire=0.30f

* SUPPLIES
* The summer has a supply of its own, so its current excludes slicers and bench.
vsup vdd 0 {vdd}
vsummer vdd_summer 0 {vdd}
xbias vdd 0 vcm vbn rx_bias

* SOURCE
* rx_gain as seen by the summer: a source at vdd - 150 mV behind its 150 ohm loads,
* with 3 fF a side for the inputs of the other two summers (1.4 fF each at 8 GHz).
* The input starts at 0, goes to -225 mV at 150 ps, steps to +225 mV (450 mVppd)
* at 400 ps and returns to 0 at 900 ps, each time with a 10 ps ramp.
vcm_in cm 0 {vdd-0.15}
vstepp sourcep cm pwl(0 0 150p 0 160p -0.1125 400p -0.1125 410p 0.1125 900p 0.1125 910p 0) ac 0.5
vstepn cm sourcen pwl(0 0 150p 0 160p -0.1125 400p -0.1125 410p 0.1125 900p 0.1125 910p 0) ac 0.5
rsourcep sourcep inp {150*rscale}
rsourcen sourcen inn {150*rscale}
cinp inp 0 {3f*cscale}
cinn inn 0 {3f*cscale}

* DECISION INPUT
* d2 and d2b come from 4-fin inverters, as in rx_dfe_select. d2 rises at 650 ps, with
* the input at +225 mV, and falls at 1150 ps, with the input at 0.
* vd2_sense carries the d2 pin current.
vd2_drive d2_source 0 pwl(0 {vdd} 640p {vdd} 650p 0 1140p 0 1150p {vdd})
vd2b_drive d2b_source 0 pwl(0 0 640p 0 650p {vdd} 1140p {vdd} 1150p 0)
Nd2p d2_out d2_source vdd vdd pmos_lvt l=20n nfin=4
Nd2n d2_out d2_source 0 0 nmos_lvt l=20n nfin=4
Nd2bp d2b d2b_source vdd vdd pmos_lvt l=20n nfin=4
Nd2bn d2b d2b_source 0 0 nmos_lvt l=20n nfin=4
vd2_sense d2_out d2 0
cd2 d2_out 0 {0.15f*cscale}
cd2b d2b 0 {0.15f*cscale}

* REGISTER BITS
* The control loop sets h2c, cal_en and cal_sign. Every slicer code bit has its own 10 kohm.
vh2c3 h2c3_source 0 0
vh2c2 h2c2_source 0 0
vh2c1 h2c1_source 0 0
vh2c0 h2c0_source 0 0
vcal cal_source 0 0
vsign sign_source 0 0
vhigh high 0 {vdd}
rh2c3 h2c3_source h2c3 10k
rh2c2 h2c2_source h2c2 10k
rh2c1 h2c1_source h2c1 10k
rh2c0 h2c0_source h2c0 10k
rcal cal_source cal_en 10k
rsign sign_source cal_sign 10k

* SUMMER
* The output nets carry the same 0.15 fF of wire as in rx_lane.
xsummer inp inn d2 d2b h2c3 h2c2 h2c1 h2c0 cal_en cal_sign outp outn vbn vdd_summer 0 rx_summer
coutp outp 0 {0.15f*cscale}
coutn outn 0 {0.15f*cscale}

* SLICERS
* dp0 and dn0 at +40 mV and -40 mV (codes +10 and -10) on the data clock, and the
* monitor at code 0 on a clock 40 ps later. Each q drives a 2-fin inverter and 0.5 fF.
vclk clk 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)
vclk_mon clk_mon 0 pulse(0 {vdd} 90p 10p 10p 52.5p 125p)
rdp6 0 dp6 10k
rdp5 0 dp5 10k
rdp4 0 dp4 10k
rdp3 high dp3 10k
rdp2 0 dp2 10k
rdp1 high dp1 10k
rdp0 0 dp0 10k
rdn6 high dn6 10k
rdn5 0 dn5 10k
rdn4 0 dn4 10k
rdn3 high dn3 10k
rdn2 0 dn2 10k
rdn1 high dn1 10k
rdn0 0 dn0 10k
rmon6 0 mon6 10k
rmon5 0 mon5 10k
rmon4 0 mon4 10k
rmon3 0 mon3 10k
rmon2 0 mon2 10k
rmon1 0 mon1 10k
rmon0 0 mon0 10k
xdp outp outn clk dp6 dp5 dp4 dp3 dp2 dp1 dp0 qdp qdpb vbn vdd 0 rx_slicer cw={dfe_wire}
xdn outp outn clk dn6 dn5 dn4 dn3 dn2 dn1 dn0 qdn qdnb vbn vdd 0 rx_slicer cw={dfe_wire}
xmon outp outn clk_mon mon6 mon5 mon4 mon3 mon2 mon1 mon0 qmon qmonb vbn vdd 0 rx_slicer
Nldp1 ldp qdp vdd vdd pmos_lvt l=20n nfin=2
Nldp2 ldp qdp 0 0 nmos_lvt l=20n nfin=2
Nldn1 ldn qdn vdd vdd pmos_lvt l=20n nfin=2
Nldn2 ldn qdn 0 0 nmos_lvt l=20n nfin=2
Nlmon1 lmon qmon vdd vdd pmos_lvt l=20n nfin=2
Nlmon2 lmon qmon 0 0 nmos_lvt l=20n nfin=2
cqdp qdp 0 {(0.35f+dfe_wire)*cscale}
cqdn qdn 0 {(0.35f+dfe_wire)*cscale}
cqmon qmon 0 {0.5f*cscale}

.control
let supply = @vsup[dc]
let half = supply/2

* BANDWIDTH
* Source to summer output, with the slicer clocks at their initial low level.
* The sweep runs to 500 GHz, because the bandwidth passes 200 GHz at ff.
ac dec 40 100meg 500g
let gain_db = db(v(outp) - v(outn))
meas ac gain_dc_db find gain_db at=100meg
let level = gain_dc_db - 3
meas ac bandwidth when gain_db=$&level fall=1
let bandwidth_ghz = bandwidth/1e9
print bandwidth_ghz
destroy

* CONFIGURATIONS
* h2c = 0, 1, 8, 15, then 15 with cal_en high and cal_sign low, then high.
let codes = vector(6)
let codes[0] = 0
let codes[1] = 1
let codes[2] = 8
let codes[3] = 15
let codes[4] = 15
let codes[5] = 15
let trough = vector(6)
let peak = vector(6)
let peak_tapped = vector(6)
let center_tapped = vector(6)
let center = vector(6)
let common = vector(6)
let current = vector(6)
let kick_low = vector(6)
let kick_zero = vector(6)
let rise = vector(6)
let settle = vector(6)
let tap_settle = vector(6)
let d2_charge = vector(6)
let index = 0
while index < 6
  let magnitude = codes[index]
  let level = (magnitude - 2*floor(magnitude/2))*supply
  alter vh2c0 dc = level
  let magnitude = floor(magnitude/2)
  let level = (magnitude - 2*floor(magnitude/2))*supply
  alter vh2c1 dc = level
  let magnitude = floor(magnitude/2)
  let level = (magnitude - 2*floor(magnitude/2))*supply
  alter vh2c2 dc = level
  let magnitude = floor(magnitude/2)
  alter vh2c3 dc = magnitude*supply
  if index > 3
    alter vcal dc = supply
  else
    alter vcal dc = 0
  end
  if index = 5
    alter vsign dc = supply
  else
    alter vsign dc = 0
  end
  tran 0.5p 1400p 0 0.5p
  let vout = v(outp) - v(outn)
  let vcm_out = (v(outp) + v(outn))/2

* LEVELS
* Averages over one clock period remove the kickback ripple.
  meas tran level_low avg vout from=250p to=375p
  meas tran level_high avg vout from=500p to=625p
  meas tran level_high_tapped avg vout from=750p to=875p
  meas tran level_zero_tapped avg vout from=1000p to=1125p
  meas tran level_zero avg vout from=1250p to=1375p
  meas tran level_common avg vcm_out from=1250p to=1375p
  meas tran summer_current avg i(vsummer) from=1250p to=1375p
  meas tran low_max max vout from=250p to=375p
  meas tran low_min min vout from=250p to=375p
  meas tran zero_max max vout from=1250p to=1375p
  meas tran zero_min min vout from=1250p to=1375p
  let trough[index] = level_low
  let peak[index] = level_high
  let peak_tapped[index] = level_high_tapped
  let center_tapped[index] = level_zero_tapped
  let center[index] = level_zero
  let common[index] = level_common
  let current[index] = -summer_current
  let kick_low[index] = low_max - low_min
  let kick_zero[index] = zero_max - zero_min

* SETTLING
* The input step from 400 ps, and d2 falling at 1150 ps with the input at 0.
  let step_size = level_high - level_low
  let mark10 = level_low + 0.1*step_size
  let mark90 = level_low + 0.9*step_size
  meas tran time10 when vout=$&mark10 rise=1 td=390p
  meas tran time90 when vout=$&mark90 rise=1 td=390p
  let rise[index] = time90 - time10
  let settle[index] = time90 - 405p
  let tap_step = level_zero - level_zero_tapped
  let tap_mark = level_zero_tapped + 0.9*tap_step
  meas tran d2_cross when v(d2)=$&half fall=1 td=1130p
  if tap_step > 2m
    meas tran tap90 when vout=$&tap_mark rise=1 td=1140p
    let tap_settle[index] = tap90 - d2_cross
  end
  meas tran d2_q integ i(vd2_sense) from=630p to=720p
  let d2_charge[index] = d2_q
  destroy
  let index = index + 1
end

* RESULTS
* out = in - h2 (2 d2 - 1), so d2 falling raises the output by 2 h2. The h2 figures
* are taken with the input at 0, where the slicer thresholds lie. The top figure is
* taken with the output near its positive peak. Under cal_en the output should not
* follow d2 (h2_cal_mv near 0) but move by -h2 (2 cal_sign - 1) against code 0, so
* cal_sign_step_mv is near -2 h2_c15_mv.
let swing_mvppd = 1000*(peak[0] - trough[0])
let cm_c0_mv = 1000*common[0]
let cm_c15_mv = 1000*common[3]
let cm_cal_mv = 1000*common[4]
let h2_c0_mv = 500*(center[0] - center_tapped[0])
let h2_c1_mv = 500*(center[1] - center_tapped[1])
let h2_c8_mv = 500*(center[2] - center_tapped[2])
let h2_c15_mv = 500*(center[3] - center_tapped[3])
let h2_cal_mv = 500*(center[4] - center_tapped[4])
let h2_cal_sign_mv = 500*(center[5] - center_tapped[5])
let cal_sign_low_mv = 1000*(center[4] - center[0])
let cal_sign_high_mv = 1000*(center[5] - center[0])
let cal_sign_step_mv = 1000*(center[5] - center[4])
let cm_cal_sign_mv = 1000*common[5]
let h2_c15_top_mv = 500*(peak[3] - peak_tapped[3])
let h2_step_mv = h2_c15_mv/15
let rise_10_90_ps = 1e12*rise[0]
let settle_90_ps = 1e12*settle[0]
let h2_settle_90_ps = 1e12*tap_settle[3]
let kick_low_mvpp = 1000*kick_low[0]
let kick_zero_mvpp = 1000*kick_zero[0]
let current_c0_ma = 1000*current[0]
let current_c15_ma = 1000*current[3]
let c_d2_ff = 1e15*d2_charge[3]/supply
print swing_mvppd cm_c0_mv cm_c15_mv cm_cal_mv cm_cal_sign_mv
print h2_c0_mv h2_c1_mv h2_c8_mv h2_c15_mv h2_cal_mv h2_c15_top_mv h2_step_mv
print h2_cal_sign_mv cal_sign_low_mv cal_sign_high_mv cal_sign_step_mv
print rise_10_90_ps settle_90_ps h2_settle_90_ps kick_low_mvpp kick_zero_mvpp
print current_c0_ma current_c15_ma c_d2_ff
.endc
.end
