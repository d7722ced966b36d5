* slicer_dac: input-referred threshold of rx_slicer at eleven codes
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_slicer.sp"

.param vdd=0.70 rscale=1 cscale=1
* dfe_wire is the wire load of a net of the DFE slicer block (the data slicers and
* rx_dfe_select): 0.30 fF in the doubled view that sign-off simulates, 0.15 fF in the 1x view.
.param dfe_wire=0.30f

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vslicer vdd_slicer 0 {vdd}
xbias vdd 0 vcm vbn rx_bias

* CLOCK
* 8 GHz with 10 ps edges, rising through vdd/2 at 55 ps and every 125 ps after.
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
* The load on q stands for rx_dfe_select: a 2-fin inverter, 0.35 fF of its mux and the net's wire.
xslicer inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vbn vdd_slicer 0 rx_slicer cw={dfe_wire}
Nload1 qload q vdd vdd pmos_lvt l=20n nfin=2
Nload2 qload q 0 0 nmos_lvt l=20n nfin=2
cq q 0 {(0.35f+dfe_wire)*cscale}
cqb qb 0 {(0.35f+dfe_wire)*cscale}

.control
* CODES
* Codes 31 and 32 straddle the largest carry, where a weight error shows most.
let codes = vector(11)
let codes[0] = 0
let codes[1] = 1
let codes[2] = -1
let codes[3] = 16
let codes[4] = -16
let codes[5] = 31
let codes[6] = -31
let codes[7] = 32
let codes[8] = -32
let codes[9] = 63
let codes[10] = -63
let found = vector(11)
let supply = @vsup[dc]

* SEARCH
* Near its threshold the slicer alternates its decisions, because each decision
* kicks the threshold nodes against the next, so a single decision does not
* settle a bisection. Each input level is judged by the ones among four decisions
* after two lead-in decisions, and two bisections find the levels that give 75 %
* and 25 % ones, as the offset calibration does with codes. The threshold is
* their midpoint and the band their distance. Each bisection halves a 48 mV
* window seven times, to 0.375 mV, around the nominal threshold. A result at a
* window edge means that the threshold lies outside it, and the run is failed.
let band = vector(11)
let index = 0
while index < 11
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
  let nominal = code*0.004*supply/0.7
  let points = vector(2)
  let pass = 0
  while pass < 2
    let low = nominal - 0.024
    let high = nominal + 0.024
    let step = 0
    while step < 7
      let middle = (low + high)/2
      let half = middle/2
      alter vhalfp dc = half
      alter vhalfn dc = half
      tran 1p 790p 0 1p
      let decisions = vector(4)
      let count = 0
      while count < 4
        let instant = 395e-12 + count*125e-12
        meas tran sample find v(q) at=$&instant
        let decisions[count] = sample
        let count = count + 1
      end
      let ones = mean(decisions gt supply/2)
      if pass = 0
        if ones ge 0.75
          let high = middle
        else
          let low = middle
        end
      else
        if ones le 0.25
          let low = middle
        else
          let high = middle
        end
      end
      destroy
      let step = step + 1
    end
    let points[pass] = (low + high)/2
    if abs(points[pass] - nominal) > 0.0235
      echo "error: threshold at code $&code lies outside the search window"
    end
    let pass = pass + 1
  end
  let found[index] = 500*(points[0] + points[1])
  let band[index] = 1000*(points[0] - points[1])
  let index = index + 1
end

* RESULTS
* The ideal line runs through code 0 with the end-to-end step, and every code is
* held to it.
let th_0_mv = found[0]
let th_p1_mv = found[1]
let th_m1_mv = found[2]
let th_p16_mv = found[3]
let th_m16_mv = found[4]
let th_p31_mv = found[5]
let th_m31_mv = found[6]
let th_p32_mv = found[7]
let th_m32_mv = found[8]
let th_p63_mv = found[9]
let th_m63_mv = found[10]
let step_mv = (th_p63_mv - th_m63_mv)/126
let step_1_mv = (th_p1_mv - th_m1_mv)/2
let step_16_mv = (th_p16_mv - th_m16_mv)/32
let deviation = found - th_0_mv - codes*step_mv
let deviation_p16_mv = deviation[3]
let deviation_m16_mv = deviation[4]
let deviation_max_mv = vecmax(abs(deviation))
let band_0_mv = band[0]
let band_max_mv = vecmax(band)
print th_0_mv th_p1_mv th_m1_mv th_p16_mv th_m16_mv th_p31_mv th_m31_mv
print th_p32_mv th_m32_mv th_p63_mv th_m63_mv
print step_mv step_1_mv step_16_mv deviation_p16_mv deviation_m16_mv deviation_max_mv band_0_mv band_max_mv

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
