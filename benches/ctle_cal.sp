* ctle_cal: input short under cal_en, residual signal and common mode
.include "../circuits/rx_term.sp"
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_ctle.sp"
.include "../circuits/rx_gain.sp"

.param vdd=0.70 rscale=1 cscale=1

* SUPPLIES
vbias vddb 0 {vdd}
vchain vddc 0 {vdd}

* LINE
* Full transmitter swing with no channel loss (800 mVppd, 1 GHz square wave,
* 15 ps edges), AC coupled as on the board. Both chains hang from one ideal
* source through their own 50 ohm a side. The wave starts from zero so that
* the coupling capacitors hold its mean.
vsp srcp 0 pwl(0 0 12.5p 0.2 500p 0.2 525p -0.2 1000p -0.2 1025p 0.2 1500p 0.2 1525p -0.2
+ 2000p -0.2 2025p 0.2 2500p 0.2 2525p -0.2 3000p -0.2)
vsn srcn 0 pwl(0 0 12.5p -0.2 500p -0.2 525p 0.2 1000p 0.2 1025p -0.2 1500p -0.2 1525p 0.2
+ 2000p 0.2 2025p -0.2 2500p -0.2 2525p 0.2 3000p 0.2)
rsp srcp acp 50
rsn srcn acn 50
ccp acp padp 100n
ccn acn padn 100n
rmp srcp macp 50
rmn srcn macn 50
cmp macp mpadp 100n
cmn macn mpadn 100n

* CHAIN UNDER CALIBRATION
xterm padp padn vcm 0 rx_term
xctle padp padn ctlep ctlen c2 c1 c0 calon vbn vddc 0 rx_ctle
xgain ctlep ctlen gainp gainn trim trim trim trim trim trim trim vbn vddc 0 rx_gain
clp gainp 0 16.5f
cln gainn 0 16.5f

* CHAIN IN MISSION MODE
xtermm mpadp mpadn vcm 0 rx_term
xctlem mpadp mpadn mctlep mctlen c2 c1 c0 caloff vbn vddc 0 rx_ctle
xgainm mctlep mctlen mgainp mgainn trim trim trim trim trim trim trim vbn vddc 0 rx_gain
cmlp mgainp 0 16.5f
cmln mgainn 0 16.5f

* SHARED BIAS
xbias vddb 0 vcm vbn rx_bias

* REGISTER BITS
* Code 3, with cal_en high on the first chain and low on the second, offset trim at zero
vc2 c2s 0 0
vc1 c1s 0 {vdd}
vc0 c0s 0 {vdd}
vcalon calons 0 {vdd}
vcaloff caloffs 0 0
rc2 c2s c2 10k
rc1 c1s c1 10k
rc0 c0s c0 10k
rcalon calons calon 10k
rcaloff caloffs caloff 10k
rtrim trim 0 10k

.control
tran 1p 3n 1n 1p

* RESIDUAL
let pad_cal = v(padp) - v(padn)
let pad_mission = v(mpadp) - v(mpadn)
let ctle_cal = v(ctlep) - v(ctlen)
let ctle_mission = v(mctlep) - v(mctlen)
let gain_cal = v(gainp) - v(gainn)
let gain_mission = v(mgainp) - v(mgainn)
meas tran pad_pp_cal pp pad_cal from=1n to=3n
meas tran pad_pp_mission pp pad_mission from=1n to=3n
meas tran ctle_pp_cal pp ctle_cal from=1n to=3n
meas tran ctle_pp_mission pp ctle_mission from=1n to=3n
meas tran gain_pp_cal pp gain_cal from=1n to=3n
meas tran gain_pp_mission pp gain_mission from=1n to=3n
let residual_ctle_mv = ctle_pp_cal*1e3
let residual_gain_mv = gain_pp_cal*1e3
let residual_db = db(gain_pp_cal/gain_pp_mission)

* COMMON MODE
let gate_cm_c = (v(xctle.gp) + v(xctle.gn))/2
let gate_cm_m = (v(xctlem.gp) + v(xctlem.gn))/2
let ctle_cm_c = (v(ctlep) + v(ctlen))/2
let ctle_cm_m = (v(mctlep) + v(mctlen))/2
let gain_cm_c = (v(gainp) + v(gainn))/2
let gain_cm_m = (v(mgainp) + v(mgainn))/2
meas tran gate_cm_cal avg gate_cm_c from=1n to=3n
meas tran gate_cm_mission avg gate_cm_m from=1n to=3n
meas tran ctle_cm_cal avg ctle_cm_c from=1n to=3n
meas tran ctle_cm_mission avg ctle_cm_m from=1n to=3n
meas tran gain_cm_cal avg gain_cm_c from=1n to=3n
meas tran gain_cm_mission avg gain_cm_m from=1n to=3n
let gate_cm_shift_mv = (gate_cm_cal - gate_cm_mission)*1e3
let ctle_cm_shift_mv = (ctle_cm_cal - ctle_cm_mission)*1e3
let gain_cm_shift_mv = (gain_cm_cal - gain_cm_mission)*1e3
print residual_ctle_mv residual_gain_mv residual_db
print gate_cm_shift_mv ctle_cm_shift_mv gain_cm_shift_mv
.endc
.end
