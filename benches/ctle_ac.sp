* ctle_ac: CTLE and gain stage small-signal response for every boost code
.include "../circuits/rx_term.sp"
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_ctle.sp"
.include "../circuits/rx_gain.sp"

.param vdd=0.70 rscale=1 cscale=1
.param b2=0 b1=0 b0=0

* SUPPLIES
vbias vddb 0 {vdd}
vctle vddc 0 {vdd}
vgain vddg 0 {vdd}
vcopy vddy 0 {vdd}

* LINE
* 50 ohm differential source, AC coupled as on the board
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp acp 50
rsn srcn acn 50
ccp acp padp 100n
ccn acn padn 100n

* CHAIN
xterm padp padn vcm 0 rx_term
xbias vddb 0 vcm vbn rx_bias
xctle padp padn ctlep ctlen c2 c1 c0 cal vbn vddc 0 rx_ctle
xgain ctlep ctlen gainp gainn trim trim trim trim trim trim trim vbn vddg 0 rx_gain

* SUMMER LOAD
* Each rx_summer main pair (even, odd, edge replica) stands as 5.5 fF a side.
* That is the 8 GHz input capacitance of an 88-fin slvt pair carrying 0.6 mA
* a side at a gain of 1.6, the pair a 1.5 mA summer would use.
cle gainp 0 5.5f
cln gainn 0 5.5f
clo gainp 0 5.5f
clon gainn 0 5.5f
clr gainp 0 5.5f
clrn gainn 0 5.5f

* REGISTER BITS
vc2 c2s 0 {vdd*b2}
vc1 c1s 0 {vdd*b1}
vc0 c0s 0 {vdd*b0}
vcal cals 0 0
rc2 c2s c2 10k
rc1 c1s c1 10k
rc0 c0s c0 10k
rcal cals cal 10k
rtrim trim 0 10k                $ offset trim at zero

* INPUT ADMITTANCE
* A second CTLE, driven straight from vcm, gives the capacitance that its
* input adds to the pad.
vyp yinp vcm dc 0 ac 0.5
vyn yinn vcm dc 0 ac -0.5
xctley yinp yinn yctlep yctlen c2 c1 c0 cal vbn vddy 0 rx_ctle
xgainy yctlep yctlen ygainp ygainn trim trim trim trim trim trim trim vbn vddy 0 rx_gain
cyp ygainp 0 16.5f
cyn ygainn 0 16.5f

.control
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let ctle_cm = (v(ctlep) + v(ctlen))/2
let gain_cm = (v(gainp) + v(gainn))/2
let pad_cm = (v(padp) + v(padn))/2
let ctle_ma = -i(vctle)*1e3
let gain_ma = -i(vgain)*1e3
let bias_ma = -i(vbias)*1e3
let front_mw = (ctle_ma + gain_ma)*v(vddc)
print ctle_cm gain_cm pad_cm ctle_ma gain_ma bias_ma front_mw

* RESPONSE PER CODE
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor(($code - 4*bit2)/2)
  let bit0 = $code - 4*bit2 - 2*bit1
  alterparam b2=$&bit2
  alterparam b1=$&bit1
  alterparam b0=$&bit0
  reset
  ac dec 40 10meg 40g

  let pad = v(padp) - v(padn)
  let hctle = (v(ctlep) - v(ctlen))/pad
  let hfront = (v(gainp) - v(gainn))/pad
  let ctledb = db(hctle)
  let frontdb = db(hfront)
  let ctlepk = ctledb - ctledb[0]
  let frontpk = frontdb - frontdb[0]
  let cinff = -imag(vyp#branch)/(2*pi*frequency*0.5)*1e15

  meas ac ctle_dc_db_$code find ctledb at=10meg
  meas ac ctle_8g_db_$code find ctledb at=8g
  meas ac ctle_peaking_db_$code find ctlepk at=8g
  meas ac ctle_peak_hz_$code max_at ctledb
  meas ac front_dc_db_$code find frontdb at=10meg
  meas ac front_8g_db_$code find frontdb at=8g
  meas ac front_peaking_db_$code find frontpk at=8g
  meas ac input_cap_ff_$code find cinff at=8g
  wrdata front_code{$code}.dat hfront
end

* GAIN STAGE ALONE
ac dec 20 10meg 200g
let hgain = (v(gainp) - v(gainn))/(v(ctlep) - v(ctlen))
let gaindb = db(hgain)
let gain_dc_db = gaindb[0]
let level = gain_dc_db - 3
meas ac gain_8g_db find gaindb at=8g
meas ac gain_bw_hz when gaindb=$&level fall=1
print gain_dc_db
.endc
.end
