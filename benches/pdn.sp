pdn: supply model impedance at the victim lane and its response to a clock-start step
.include "supply.sp"

* IMPEDANCE
* A 1 A ac current into the victim's pin reads as |Z| in volts. The aggressors are off, so the
* figure is the network's own impedance.
xopen lane_open 0 reg_open supply_model package_decap=0 aggressors=0 prebias=0
vopen reg_open 0 {vdd}
iopen 0 lane_open dc 0 ac 1
xtuned lane_tuned 0 reg_tuned supply_model aggressors=0 prebias=0
vtuned reg_tuned 0 {vdd}
ituned 0 lane_tuned dc 0 ac 1

* SUPPLY STEP
* Each lane steps by its mean clocked current, 70 mA for the eight. Where the pre-bias is on,
* it ramps off over the same interval, as in the lane deck.
.param step_current = 8.75m
.param step_start = 1n
.param step_ramp = 100p
.csparam step_current = {step_current}
.csparam step_start = {step_start}
xinphase lane_inphase 0 reg_inphase supply_model in_phase=1 prebias=0
vinphase reg_inphase 0 {vdd}
iinphase lane_inphase 0 pwl(0 0 {step_start} 0 {step_start+step_ramp} {step_current})
xinphase_prebias lane_inphase_prebias 0 reg_inphase_prebias supply_model in_phase=1
+ prebias={step_current} prebias_start={step_start} prebias_ramp={step_ramp}
vinphase_prebias reg_inphase_prebias 0 {vdd}
iinphase_prebias lane_inphase_prebias 0 pwl(0 0 {step_start} 0 {step_start+step_ramp} {step_current})
xstaggered lane_staggered 0 reg_staggered supply_model prebias=0
vstaggered reg_staggered 0 {vdd}
istaggered lane_staggered 0 pwl(0 0 {step_start} 0 {step_start+step_ramp} {step_current})
xstaggered_prebias lane_staggered_prebias 0 reg_staggered_prebias supply_model
+ prebias={step_current} prebias_start={step_start} prebias_ramp={step_ramp}
vstaggered_prebias reg_staggered_prebias 0 {vdd}
istaggered_prebias lane_staggered_prebias 0 pwl(0 0 {step_start} 0 {step_start+step_ramp} {step_current})

.control
set wr_singlescale
set wr_vecnames

* ANTI-RESONANCE
* 2000 points a decade put 0.12 % between points, against the 1 % limit.
ac dec 2000 1meg 10g
let z_open = mag(v(lane_open))
let z_tuned = mag(v(lane_tuned))
wrdata impedance.txt z_open z_tuned

* A failed meas keeps the old value, so each one starts from -1 and is checked.
let zpeak_open = -1
let fpeak_open = -1
let zpeak_tuned = -1
meas ac zpeak_open max z_open from=10meg to=1g
meas ac fpeak_open max_at z_open from=10meg to=1g
meas ac zpeak_tuned max z_tuned from=10meg to=1g
if zpeak_open le 0
  echo "error: no impedance peak without Ck"
end
if fpeak_open le 0
  echo "error: no anti-resonance frequency without Ck"
end
if zpeak_tuned le 0
  echo "error: no impedance peak with Ck"
end

* Analytic Fa from the elements as built, so the corner's scaling is the same on both sides.
let l1 = 1/(1/@l.xopen.lsupply1[inductance] + 1/@l.xopen.lsupply2[inductance] + 1/@l.xopen.lsupply3[inductance] + 1/@l.xopen.lsupply4[inductance] + 1/@l.xopen.lsupply5[inductance] + 1/@l.xopen.lsupply6[inductance] + 1/@l.xopen.lsupply7[inductance] + 1/@l.xopen.lsupply8[inductance])
let cc = @c.xopen.cdie1[capacitance] + @c.xopen.cdie2[capacitance] + @c.xopen.cdie3[capacitance] + @c.xopen.cdie4[capacitance] + @c.xopen.cdie5[capacitance] + @c.xopen.cdie6[capacitance] + @c.xopen.cdie7[capacitance] + @c.xopen.cdie8[capacitance]
let fa_analytic = 1/(2*pi*sqrt(l1*cc))

let fa_analytic_mhz = fa_analytic/1e6
let fa_peak_mhz = fpeak_open/1e6
let antiresonance_error_pct = 100*abs(fpeak_open/fa_analytic - 1)
let peak_reduction_pct = 100*(1 - zpeak_tuned/zpeak_open)
print fa_analytic_mhz
print fa_peak_mhz
print antiresonance_error_pct
print peak_reduction_pct

* STEP RESPONSE
tran 2p 30n 0 10p
* Total die current from the eight supply paths, which carry all of it once the decaps settle
let isupply = -i(l.xinphase.lsupply1) - i(l.xinphase.lsupply2) - i(l.xinphase.lsupply3) - i(l.xinphase.lsupply4) - i(l.xinphase.lsupply5) - i(l.xinphase.lsupply6) - i(l.xinphase.lsupply7) - i(l.xinphase.lsupply8)
let ibefore = -1
let iafter = -1
meas tran ibefore find isupply at=$&step_start
meas tran iafter avg isupply from=28n to=30n
if ibefore lt -0.5
  echo "error: no supply current before the step"
end
if iafter le ibefore
  echo "error: the supply paths carry no step"
end
let step_total_ma = 1000*(iafter - ibefore)
print step_total_ma
foreach case inphase inphase_prebias staggered staggered_prebias
  let vlane = v(lane_$case)
  let vbefore = -1
  let vlow = -1
  let vend = -1
  meas tran vbefore find vlane at=$&step_start
  meas tran vlow min vlane from=$&step_start to=30n
  meas tran vend avg vlane from=28n to=30n
  if vbefore le 0
    echo "error: no supply before the step in case $case"
  end
  if vlow le 0
    echo "error: no supply minimum in case $case"
  end
  if vend le 0
    echo "error: no final supply in case $case"
  end

* Settling is the last time the victim is more than 1 mV from its final value, from the step.
  let deviation = abs(vlane - vend)
  let after = time gt step_start
  let worst = vecmax(deviation*after)
  let droop_mv_$case = 1000*(vbefore - vlow)
  if worst gt 1e-3
    let tlast = -1
    meas tran tlast when deviation=1e-3 cross=last from=$&step_start to=30n
    if tlast le 0
      echo "error: no settling point in case $case"
    end
    let settle_ns_$case = (tlast - step_start)*1e9
  else
    let settle_ns_$case = 0
  end
  print droop_mv_$case
  print settle_ns_$case
end
.endc
