* slicer_dac: input-referred threshold of rx_slicer at seven codes
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_slicer.sp"

.param vdd=0.70 rscale=1 cscale=1

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}
xbias vdd 0 vcm vbn rx_bias

* CLOCK
* 8 GHz with 10 ps edges. The third rising edge, at 300 ps, makes the decision that is read.
vclk clk 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)

* INPUT
* The control loop sets inp = cm + half and inn = cm - half, at the summer output common mode.
vcm_in cm 0 {vdd-0.15}
vhalfp inp cm 0
vhalfn cm inn 0

* THRESHOLD CODE
vt6 t6s 0 0
vt5 t5s 0 0
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt6 t6s t6 10k
rt5 t5s t5 10k
rt4 t4s t4 10k
rt3 t3s t3 10k
rt2 t2s t2 10k
rt1 t1s t1 10k
rt0 t0s t0 10k

* SLICER AND LOAD
* The load on q stands for rx_dfe_select: a 2-fin inverter and 0.5 fF of wire.
xslicer inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vbn vdd_slicer 0 rx_slicer
Nload1 qload q vdd vdd pmos_lvt l=20n nfin=2
Nload2 qload q 0 0 nmos_lvt l=20n nfin=2
cq q 0 {0.5f*cscale}
cqb qb 0 {0.5f*cscale}

.control
* CODES
let codes = vector(7)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 16
let codes[4] = -16
let codes[5] = 63
let codes[6] = -63
let found = vector(7)
let supply = @vsup[dc]

* BISECTION
* Eleven halvings of +-320 mV leave 0.31 mV. A result at the window edge means
* the threshold lies outside it, and the run is failed.
let index = 0
while index < 7
  let code = codes[index]
  let magnitude = abs(code)
  if code < 0
    alter vt6 dc = supply
  else
    alter vt6 dc = 0
  end
  let bit = 0
  while bit < 6
    let level = (magnitude - 2*floor(magnitude/2))*supply
    let magnitude = floor(magnitude/2)
    if bit = 0
      alter vt0 dc = level
    end
    if bit = 1
      alter vt1 dc = level
    end
    if bit = 2
      alter vt2 dc = level
    end
    if bit = 3
      alter vt3 dc = level
    end
    if bit = 4
      alter vt4 dc = level
    end
    if bit = 5
      alter vt5 dc = level
    end
    let bit = bit + 1
  end
  let low = -0.32
  let high = 0.32
  let step = 0
  while step < 11
    let middle = (low + high)/2
    let half = middle/2
    alter vhalfp dc = half
    alter vhalfn dc = half
    tran 1p 370p 0 1p
    let decision = v(q)[length(v(q)) - 1]
    if decision > supply/2
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end
  let found[index] = 500*(low + high)
  if abs(found[index]) > 318
    echo "error: threshold at code $&code lies outside the search window"
  end
  let index = index + 1
end

* RESULTS
let th_0_mv = found[0]
let th_p1_mv = found[1]
let th_m1_mv = found[2]
let th_p16_mv = found[3]
let th_m16_mv = found[4]
let th_p63_mv = found[5]
let th_m63_mv = found[6]
let step_mv = (th_p63_mv - th_m63_mv)/126
let step_1_mv = (th_p1_mv - th_m1_mv)/2
let step_16_mv = (th_p16_mv - th_m16_mv)/32
let deviation_p16_mv = th_p16_mv - th_0_mv - 16*step_mv
let deviation_m16_mv = th_m16_mv - th_0_mv + 16*step_mv
print th_0_mv th_p1_mv th_m1_mv th_p16_mv th_m16_mv th_p63_mv th_m63_mv
print step_mv step_1_mv step_16_mv deviation_p16_mv deviation_m16_mv

* STATIC CURRENT
* One clock pulse, then clk stays low. The current after 350 ps is the static draw,
* first at code -63 (still set) and then at code 0.
alter @vclk[pulse] = [ 0 $&supply 50p 10p 10p 52.5p 2n ]
tran 1p 500p 0 1p
meas tran static_63 avg i(vslicer) from=350p to=500p
let static_63_ua = -static_63*1e6
print static_63_ua
destroy
alter vt6 dc = 0
alter vt5 dc = 0
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
tran 1p 500p 0 1p
meas tran static_0 avg i(vslicer) from=350p to=500p
let static_0_ua = -static_0*1e6
print static_0_ua
.endc
.end
