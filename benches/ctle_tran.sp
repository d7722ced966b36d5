* ctle_tran: CTLE and gain stage with a short 16 Gb/s pattern
.include "../circuits/rx_term.sp"
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_ctle.sp"
.include "../circuits/rx_gain.sp"

.param vdd=0.70 rscale=1 cscale=1

* SUPPLIES
vbias vddb 0 {vdd}
vchain vddc 0 {vdd}

* LINE
* 24 bits at 62.5 ps with 15 ps (20-80 %) edges from 50 ohm a side, driven
* about vcm so that the pads keep the termination common mode. The full chain
* sees 250 mVppd at the pads and the half chain 125 mVppd. No channel is placed.
vsp srcp vcm pwl(0p -0.125 125p -0.125 150p 0.125 250p 0.125 275p -0.125 312.5p -0.125
+ 337.5p 0.125 375p 0.125 400p -0.125 437.5p -0.125 462.5p 0.125 625p 0.125
+ 650p -0.125 750p -0.125 775p 0.125 812.5p 0.125 837.5p -0.125 1000p -0.125
+ 1025p 0.125 1062.5p 0.125 1087.5p -0.125 1125p -0.125 1150p 0.125 1375p 0.125
+ 1400p -0.125 1500p -0.125)
vsn srcn vcm pwl(0p 0.125 125p 0.125 150p -0.125 250p -0.125 275p 0.125 312.5p 0.125 337.5p -0.125
+ 375p -0.125 400p 0.125 437.5p 0.125 462.5p -0.125 625p -0.125 650p 0.125
+ 750p 0.125 775p -0.125 812.5p -0.125 837.5p 0.125 1000p 0.125 1025p -0.125
+ 1062.5p -0.125 1087.5p 0.125 1125p 0.125 1150p -0.125 1375p -0.125 1400p 0.125
+ 1500p 0.125)
vhp hsrcp vcm pwl(0p -0.0625 125p -0.0625 150p 0.0625 250p 0.0625 275p -0.0625 312.5p -0.0625
+ 337.5p 0.0625 375p 0.0625 400p -0.0625 437.5p -0.0625 462.5p 0.0625 625p 0.0625
+ 650p -0.0625 750p -0.0625 775p 0.0625 812.5p 0.0625 837.5p -0.0625 1000p -0.0625
+ 1025p 0.0625 1062.5p 0.0625 1087.5p -0.0625 1125p -0.0625 1150p 0.0625
+ 1375p 0.0625 1400p -0.0625 1500p -0.0625)
vhn hsrcn vcm pwl(0p 0.0625 125p 0.0625 150p -0.0625 250p -0.0625 275p 0.0625 312.5p 0.0625
+ 337.5p -0.0625 375p -0.0625 400p 0.0625 437.5p 0.0625 462.5p -0.0625 625p -0.0625
+ 650p 0.0625 750p 0.0625 775p -0.0625 812.5p -0.0625 837.5p 0.0625 1000p 0.0625
+ 1025p -0.0625 1062.5p -0.0625 1087.5p 0.0625 1125p 0.0625 1150p -0.0625
+ 1375p -0.0625 1400p 0.0625 1500p 0.0625)
rsp srcp padp 50
rsn srcn padn 50
rhp hsrcp hpadp 50
rhn hsrcn hpadn 50

* FULL CHAIN
xterm padp padn vcm 0 rx_term
xctle padp padn ctlep ctlen c2 c1 c0 cal vbn vddc 0 rx_ctle
xgain ctlep ctlen gainp gainn trim trim trim trim trim trim trim vbn vddc 0 rx_gain
clp gainp 0 16.5f
cln gainn 0 16.5f

* HALF CHAIN
xtermh hpadp hpadn vcm 0 rx_term
xctleh hpadp hpadn hctlep hctlen c2 c1 c0 cal vbn vddc 0 rx_ctle
xgainh hctlep hctlen hgainp hgainn trim trim trim trim trim trim trim vbn vddc 0 rx_gain
chp hgainp 0 16.5f
chn hgainn 0 16.5f

* SHARED BIAS
xbias vddb 0 vcm vbn rx_bias

* REGISTER BITS
* Code 3 with cal_en low and the offset trim at zero
vc2 c2s 0 0
vc1 c1s 0 {vdd}
vc0 c0s 0 {vdd}
vcal cals 0 0
rc2 c2s c2 10k
rc1 c1s c1 10k
rc0 c0s c0 10k
rcal cals cal 10k
rtrim trim 0 10k

.save v(padp) v(padn) v(ctlep) v(ctlen) v(gainp) v(gainn)
.save v(hpadp) v(hpadn) v(hctlep) v(hctlen) v(hgainp) v(hgainn)
.save @n.xctle.n1[ids] @n.xctle.n2[ids] @n.xgain.n1[ids] @n.xgain.n2[ids]

.control
set wr_singlescale
tran 0.5p 1.5n 0 0.5p

* SWING
let ctle = v(ctlep) - v(ctlen)
let gain = v(gainp) - v(gainn)
let hctle = v(hctlep) - v(hctlen)
let hgain = v(hgainp) - v(hgainn)
meas tran ctle_pp pp ctle from=0.1n to=1.5n
meas tran gain_pp pp gain from=0.1n to=1.5n
meas tran half_ctle_pp pp hctle from=0.1n to=1.5n
meas tran half_gain_pp pp hgain from=0.1n to=1.5n
let swing_ratio = gain_pp/half_gain_pp

* SLEW
* The steepest output slope of a stage that is not slew limited scales with its
* input, so the slope ratios should stay near 2, and no pair device turns off.
let cslope = abs(deriv(ctle))
let hcslope = abs(deriv(hctle))
let gslope = abs(deriv(gain))
let hgslope = abs(deriv(hgain))
meas tran ctle_slope max cslope from=0.1n to=1.5n
meas tran half_ctle_slope max hcslope from=0.1n to=1.5n
meas tran gain_slope max gslope from=0.1n to=1.5n
meas tran half_gain_slope max hgslope from=0.1n to=1.5n
meas tran ctle_n1_min min @n.xctle.n1[ids] from=0.1n to=1.5n
meas tran ctle_n2_min min @n.xctle.n2[ids] from=0.1n to=1.5n
meas tran gain_n1_min min @n.xgain.n1[ids] from=0.1n to=1.5n
meas tran gain_n2_min min @n.xgain.n2[ids] from=0.1n to=1.5n
let ctle_slope_ratio = ctle_slope/half_ctle_slope
let gain_slope_ratio = gain_slope/half_gain_slope
let ctle_ids_min_ma = min(ctle_n1_min, ctle_n2_min)*1e3
let gain_ids_min_ma = min(gain_n1_min, gain_n2_min)*1e3
print swing_ratio ctle_slope_ratio gain_slope_ratio ctle_ids_min_ma gain_ids_min_ma
wrdata ctle_tran.dat v(padp)-v(padn) ctle gain
.endc
.end
