* slicer_settling: rx_slicer threshold after a full-scale code step, clocked at 8 GHz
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
* Zero differential at the summer output common mode, so the decisions stay put
* and the kickback is that of a steady slicer.
vcm_in cm 0 {vdd-0.15}
rinp cm inp {360*rscale}
rinn cm inn {360*rscale}

* THRESHOLD CODE
* Magnitude 63 throughout. The sign bit steps the code from -63 to +63 at 1 ns and
* back at 6 ns, between clock edges, through the 10 kohm register line.
vhigh high 0 {vdd}
vt6 t6s 0 pwl(0 {vdd} 0.995n {vdd} 1.005n 0 5.995n 0 6.005n {vdd})
rt6 t6s t6 10k
rt5 high t5 10k
rt4 high t4 10k
rt3 high t3 10k
rt2 high t2 10k
rt1 high t1 10k
rt0 high t0 10k

* SLICER AND LOAD
* The load on q stands for rx_dfe_select: a 2-fin inverter, 0.35 fF of its mux and the net's wire.
xslicer inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vbn vdd_slicer 0 rx_slicer cw={dfe_wire}
Nload1 qload q vdd vdd pmos_lvt l=20n nfin=2
Nload2 qload q 0 0 nmos_lvt l=20n nfin=2
cq q 0 {(0.35f+dfe_wire)*cscale}
cqb qb 0 {(0.35f+dfe_wire)*cscale}
cqload qload 0 {0.15f*cscale}

.tran 1p 11n 0 2p

.control
run
let threshold = v(xslicer.auxn) - v(xslicer.auxp)

* SAMPLES
* The threshold pair sees auxn - auxp at each rising clock edge, so that is where
* the difference is read.
let edges = 88
let sample = vector(88)
let moment = vector(88)
let index = 0
while index < edges
  let instant = 55e-12 + index*125e-12
  meas tran value find threshold at=$&instant
  let sample[index] = value
  let moment[index] = instant
  let index = index + 1
end

* SETTLING
* A segment settles at the first edge from which every later sample lies within
* 1 mV of the mean of its last four samples. Those four must agree within 0.2 mV,
* else the segment is too short to tell and the run fails.
let starts = vector(2)
let stops = vector(2)
let changes = vector(2)
let starts[0] = 8
let stops[0] = 47
let changes[0] = 1e-9
let starts[1] = 48
let stops[1] = 87
let changes[1] = 6e-9
let settled = vector(2)
let finals = vector(2)
let segment = 0
while segment < 2
  let first = starts[segment]
  let last = stops[segment]
  let final = (sample[last] + sample[last - 1] + sample[last - 2] + sample[last - 3])/4
  let spread = abs(sample[last] - sample[last - 3])
  if spread > 0.2e-3
    echo "error: the threshold still moves at the end of segment $&segment"
  end
  let good = last + 1
  let index = last
  while index >= first
    if abs(sample[index] - final) > 1e-3
      break
    end
    let good = index
    let index = index - 1
  end
  if good > last
    echo "error: segment $&segment never comes within 1 mV"
  end
  let settled[segment] = moment[good] - changes[segment]
  let finals[segment] = final
  let segment = segment + 1
end

if finals[0] < 0.15 or finals[1] > -0.15
  echo "error: the code step did not reach the threshold"
end

* KICKBACK
* Over the last four clock periods before the second step.
meas tran auxn_high max v(xslicer.auxn) from=5.4n to=5.9n
meas tran auxn_low min v(xslicer.auxn) from=5.4n to=5.9n
meas tran difference_high max threshold from=5.4n to=5.9n
meas tran difference_low min threshold from=5.4n to=5.9n

* RESULTS
let dac_settling_up_ns = 1e9*settled[0]
let dac_settling_down_ns = 1e9*settled[1]
let dac_settling_ns = vecmax(settled)*1e9
let threshold_p63_mv = 1000*finals[0]
let threshold_m63_mv = 1000*finals[1]
let aux_ripple_mvpp = 1000*(auxn_high - auxn_low)
let aux_difference_ripple_mvpp = 1000*(difference_high - difference_low)
print dac_settling_ns dac_settling_up_ns dac_settling_down_ns threshold_p63_mv threshold_m63_mv
print aux_ripple_mvpp aux_difference_ripple_mvpp
.endc
.end
