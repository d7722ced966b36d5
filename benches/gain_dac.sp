* gain_dac: rx_gain offset DAC behind rx_ctle, every code under cal_en
.include "../circuits/rx_term.sp"
.include "../circuits/rx_bias.sp"
.include "../circuits/rx_ctle.sp"
.include "../circuits/rx_gain.sp"

.param vdd=0.70 rscale=1 cscale=1

* SUPPLIES
* The DAC sinks its current through the CTLE loads, so its cost shows in both supplies.
vbias vddb 0 {vdd}
vctle vddc 0 {vdd}
vgain vddg 0 {vdd}

* LINE
* 50 ohm differential source, AC coupled as on the board, silent except in the ac runs
vsp srcp 0 dc 0 ac 0.5
vsn srcn 0 dc 0 ac -0.5
rsp srcp acp 50
rsn srcn acn 50
ccp acp padp {100n*cscale}
ccn acn padn {100n*cscale}

* CHAIN
xterm padp padn vcm 0 rx_term
xbias vddb 0 vcm vbn rx_bias
xctle padp padn ctlep ctlen c2 c1 c0 cal vbn vddc 0 rx_ctle
xgain ginp ginn gainp gainn t6 t5 t4 t3 t2 t1 t0 vbn vddg 0 rx_gain
cwp ctlep 0 {0.15f*cscale}
cwn ctlen 0 {0.15f*cscale}

* OFFSET
* A front-end offset referred to the gain input, zero in the code sweep. Set
* against the DAC's full scale it rebalances the pair, as a trim does.
voffp ctlep ginp dc 0
voffn ginn ctlen dc 0

* SUMMER LOAD
* The three summer input pairs, 5.5 fF a side each, as in ctle_ac.
clp gainp 0 {16.5f*cscale}
cln gainn 0 {16.5f*cscale}

* REGISTER BITS
* CTLE code 7 as in the lane. cal_en and the trim bits are altered below.
vhi hi 0 {vdd}
rc2 c2 hi 10k
rc1 c1 hi 10k
rc0 c0 hi 10k
vcal cal_source 0 {vdd}
rcal cal_source cal 10k
vt6 t6_source 0 0
vt5 t5_source 0 0
vt4 t4_source 0 0
vt3 t3_source 0 0
vt2 t2_source 0 0
vt1 t1_source 0 0
vt0 t0_source 0 0
rt6 t6_source t6 10k
rt5 t5_source t5 10k
rt4 t4_source t4 10k
rt3 t3_source t3 10k
rt2 t2_source t2 10k
rt1 t1_source t1 10k
rt0 t0_source t0 10k

.control
let supply = @vhi[dc]

* CODE SWEEP
* Codes -63 to +63 in order, each from its own operating point.
let count = 127
let offset = vector(127)
let input_offset = vector(127)
let gain_cm = vector(127)
let input_cm = vector(127)
let current = vector(127)
let index = 0
while index < count
  let code = index - 63
  let magnitude = abs(code)
  if code < 0
    alter vt6 dc = supply
  else
    alter vt6 dc = 0
  end
  let rest = magnitude
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = floor(rest/weight)
    let rest = rest - level*weight
    let drive = level*supply
    if bit = 5
      alter vt5 dc = drive
    end
    if bit = 4
      alter vt4 dc = drive
    end
    if bit = 3
      alter vt3 dc = drive
    end
    if bit = 2
      alter vt2 dc = drive
    end
    if bit = 1
      alter vt1 dc = drive
    end
    if bit = 0
      alter vt0 dc = drive
    end
    let weight = weight/2
    let bit = bit - 1
  end
  op
  let offset[index] = v(gainp) - v(gainn)
  let input_offset[index] = v(ginp) - v(ginn)
  let gain_cm[index] = (v(gainp) + v(gainn))/2
  let input_cm[index] = (v(ginp) + v(ginn))/2
  let current[index] = -(i(vctle) + i(vgain))
  destroy
  let index = index + 1
end

* STEP AND RANGE
* With nominal devices the trim pushes the pair off balance, and the output
* compresses towards the ends of the sweep. A trim that cancels an offset leaves
* the pair balanced, so the step it sees is the input step times the small-signal
* gain (fe_step_mv, below). The DAC itself is judged at the gain input.
let fe_step_endpoint_mv = 1000*(offset[126] - offset[0])/126
let fe_range_plus_mv = 1000*(offset[126] - offset[63])
let fe_range_minus_mv = 1000*(offset[0] - offset[63])
let fe_range_mv = fe_range_plus_mv
if -fe_range_minus_mv < fe_range_mv
  let fe_range_mv = -fe_range_minus_mv
end
let fe_zero_mv = 1000*offset[63]
let steps = offset[1,126] - offset[0,125]
let fe_output_step_min_mv = 1000*vecmin(steps)
let fe_output_step_max_mv = 1000*vecmax(steps)
let fe_input_step_mv = 1000*(input_offset[126] - input_offset[0])/126
let input_steps = input_offset[1,126] - input_offset[0,125]
let fe_step_error_lsb = vecmax(abs(1000*input_steps/fe_input_step_mv - 1))
let codes = vector(127) - 63
let line = input_offset[63] + codes*fe_input_step_mv/1000
let fe_inl_lsb = vecmax(abs(1000*(input_offset - line)/fe_input_step_mv))

* COMMON MODE AND CURRENT
let shift_plus = 1000*(gain_cm[126] - gain_cm[63])
let shift_minus = 1000*(gain_cm[0] - gain_cm[63])
let fe_cm_shift_mv = shift_plus
if abs(shift_minus) > abs(shift_plus)
  let fe_cm_shift_mv = shift_minus
end
let input_plus = 1000*(input_cm[126] - input_cm[63])
let input_minus = 1000*(input_cm[0] - input_cm[63])
let fe_input_cm_shift_mv = input_plus
if abs(input_minus) > abs(input_plus)
  let fe_input_cm_shift_mv = input_minus
end
let gain_cm_to_vdd_mv = 1000*(supply - gain_cm[63])
let fe_dac_plus_ma = 1000*(current[126] - current[63])
let fe_dac_minus_ma = 1000*(current[0] - current[63])
print fe_range_mv fe_range_plus_mv fe_range_minus_mv fe_zero_mv fe_step_endpoint_mv
print fe_output_step_min_mv fe_output_step_max_mv fe_input_step_mv fe_step_error_lsb fe_inl_lsb
print gain_cm_to_vdd_mv fe_cm_shift_mv fe_input_cm_shift_mv fe_dac_plus_ma fe_dac_minus_ma

* BALANCED RESPONSE
* Mission mode at codes 0, +63 and -63. At full scale the offset sources cancel
* the DAC's input shift of the sweep, so the pair is balanced as after a trim of
* that size, and only the lower input common mode is left. The cancelling offset
* times the small-signal gain is the output offset that full scale removes.
alter vcal dc = 0
let response_dc = vector(3)
let response_8g = vector(3)
let response_bw = vector(3)
let case = 0
while case < 3
  let drive = supply
  let half = 0
  if case = 0
    let drive = 0
  end
  if case = 1
    alter vt6 dc = 0
    let half = (input_offset[126] - input_offset[63])/2
  end
  if case = 2
    alter vt6 dc = supply
    let half = (input_offset[0] - input_offset[63])/2
  end
  alter vt5 dc = drive
  alter vt4 dc = drive
  alter vt3 dc = drive
  alter vt2 dc = drive
  alter vt1 dc = drive
  alter vt0 dc = drive
  alter voffp dc = half
  alter voffn dc = half
  ac dec 20 10meg 200g
  let hgain = (v(gainp) - v(gainn))/(v(ginp) - v(ginn))
  let gaindb = db(hgain)
  let level = gaindb[0] - 3
  meas ac stage_8g_db find gaindb at=8g
  meas ac stage_bw_hz when gaindb=$&level fall=1
  let response_dc[case] = gaindb[0]
  let response_8g[case] = stage_8g_db
  let response_bw[case] = stage_bw_hz
  destroy
  let case = case + 1
end
let gain_dc_db_c0 = response_dc[0]
let gain_dc_db_p63 = response_dc[1]
let gain_dc_db_m63 = response_dc[2]
let gain_bw_ghz_c0 = response_bw[0]/1e9
let gain_bw_ghz_p63 = response_bw[1]/1e9
let gain_bw_ghz_m63 = response_bw[2]/1e9
let fe_step_mv = fe_input_step_mv*10^(response_dc[0]/20)
let fe_cancel_plus_mv = 1000*(input_offset[126] - input_offset[63])*10^(response_dc[0]/20)
let fe_cancel_minus_mv = 1000*(input_offset[0] - input_offset[63])*10^(response_dc[0]/20)
print gain_dc_db_c0 gain_dc_db_p63 gain_dc_db_m63 gain_bw_ghz_c0 gain_bw_ghz_p63 gain_bw_ghz_m63
print fe_step_mv fe_cancel_plus_mv fe_cancel_minus_mv
.endc
.end
