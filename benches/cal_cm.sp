* cal_cm: summer output common mode in calibration and mission mode
.include "../circuits/rx_term.sp"
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_ctle.sp"
.include "../circuits/rx_gain.sp"
.include "../circuits/rx_summer.sp"
.include "../circuits/rx_slicer.sp"

.param vdd=0.70 rscale=1 cscale=1

* SUPPLIES
vsup vdd 0 {vdd}
xbias vdd 0 vcm vbn rx_bias

* LINE
* 800 mVppd at 1 GHz with 15 ps edges, no channel, AC coupled. Each chain has its own 50 ohm a side.
vsp srcp 0 pwl(0 0 12.5p 0.2 500p 0.2 525p -0.2 1000p -0.2 1025p 0.2 1500p 0.2 1525p -0.2
+ 2000p -0.2 2025p 0.2 2500p 0.2 2525p -0.2 3000p -0.2)
vsn srcn 0 pwl(0 0 12.5p -0.2 500p -0.2 525p 0.2 1000p 0.2 1025p -0.2 1500p -0.2 1525p 0.2
+ 2000p 0.2 2025p -0.2 2500p -0.2 2525p 0.2 3000p 0.2)
rcp srcp cacp 50
rcn srcn cacn 50
ccp cacp cpadp 100n
ccn cacn cpadn 100n
rmp srcp macp 50
rmn srcn macn 50
cmp macp mpadp 100n
cmn macn mpadn 100n

* TAP-2 DECISION
* d2 toggles at 2 GHz behind an inverter, so tap 2 is active with its full code in mission mode.
vd2 d2s 0 pulse(0 {vdd} 130p 15p 15p 235p 500p)
Nd2p d2b d2s vdd vdd pmos_lvt l=20n nfin=2     $ stands for the rx_dfe_select output driver
Nd2n d2b d2s 0 0 nmos_lvt l=20n nfin=2
Nd2bp d2 d2b vdd vdd pmos_lvt l=20n nfin=2
Nd2bn d2 d2b 0 0 nmos_lvt l=20n nfin=2
cd2 d2 0 {0.15f*cscale}
cd2b d2b 0 {0.15f*cscale}

* REGISTER BITS
* CTLE code 7 and tap-2 code 15; cal_en high on the first chain, low on the second.
* cal_sign and the offset trim are low on both.
vhi hi 0 {vdd}
rc2 c2 hi 10k
rc1 c1 hi 10k
rc0 c0 hi 10k
rh3 h3 hi 10k
rh2 h2 hi 10k
rh1 h1 hi 10k
rh0 h0 hi 10k
rcalon calon hi 10k
rcaloff caloff 0 10k
rsign sign 0 10k
rtrim trim 0 10k

* CHAIN UNDER CALIBRATION
xtermc cpadp cpadn vcm 0 rx_term
xctlec cpadp cpadn cctlep cctlen c2 c1 c0 calon vbn vdd 0 rx_ctle
xgainc cctlep cctlen cgainp cgainn trim trim trim trim trim trim trim vbn vdd 0 rx_gain
xsumc cgainp cgainn d2 d2b h3 h2 h1 h0 calon sign csump csumn vbn vdd 0 rx_summer
xsumcx cgainp cgainn 0 vdd 0 0 0 0 0 0 cxp cxn vbn vdd 0 rx_summer
xsumcy cgainp cgainn 0 vdd 0 0 0 0 0 0 cyp cyn vbn vdd 0 rx_summer
xslc1 csump csumn 0 0 0 0 0 0 0 0 cq1 cqb1 vbn vdd 0 rx_slicer
xslc2 csump csumn 0 0 0 0 0 0 0 0 cq2 cqb2 vbn vdd 0 rx_slicer
xslc3 csump csumn 0 0 0 0 0 0 0 0 cq3 cqb3 vbn vdd 0 rx_slicer

* CHAIN IN MISSION MODE
xtermm mpadp mpadn vcm 0 rx_term
xctlem mpadp mpadn mctlep mctlen c2 c1 c0 caloff vbn vdd 0 rx_ctle
xgainm mctlep mctlen mgainp mgainn trim trim trim trim trim trim trim vbn vdd 0 rx_gain
xsumm mgainp mgainn d2 d2b h3 h2 h1 h0 caloff sign msump msumn vbn vdd 0 rx_summer
xsummx mgainp mgainn 0 vdd 0 0 0 0 0 0 mxp mxn vbn vdd 0 rx_summer
xsummy mgainp mgainn 0 vdd 0 0 0 0 0 0 myp myn vbn vdd 0 rx_summer
xslm1 msump msumn 0 0 0 0 0 0 0 0 mq1 mqb1 vbn vdd 0 rx_slicer
xslm2 msump msumn 0 0 0 0 0 0 0 0 mq2 mqb2 vbn vdd 0 rx_slicer
xslm3 msump msumn 0 0 0 0 0 0 0 0 mq3 mqb3 vbn vdd 0 rx_slicer

.control
tran 1p 3n 1n 2p
let cm_cal = (v(csump) + v(csumn))/2
let cm_mission = (v(msump) + v(msumn))/2
let diff_cal = v(csump) - v(csumn)
let diff_mission = v(msump) - v(msumn)
meas tran summer_cm_cal avg cm_cal from=1n to=3n
meas tran summer_cm_mission avg cm_mission from=1n to=3n
meas tran summer_pp_cal pp diff_cal from=1n to=3n
meas tran summer_pp_mission pp diff_mission from=1n to=3n
let summer_cm_shift_mv = abs(summer_cm_cal - summer_cm_mission)*1e3
let summer_residual_mv = summer_pp_cal*1e3
print summer_cm_shift_mv summer_residual_mv
.endc
.end
