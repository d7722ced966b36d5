demux: clock divider and the five demuxes of the lane on a PRBS7 stream
.include "../circuits/rx_div.sp"
.include "../circuits/rx_demux.sp"

.param vdd=0.70 rscale=1 cscale=1
.param tclock=9p
.param tdriver=7p
.param data_delay=79.5p
.param edge_delay=66.25p
.param monitor_delay=34p

* STAND-IN DRIVERS
* 1 kOhm source and two inverters. The data driver ends in four fins, as the
* outputs of the DFE select do, the clock driver in six.
.subckt bench_driver in out vdd vss
r1 in gate 1k
N1 mid gate vdd vdd pmos_lvt l=20n nfin=1
N2 mid gate vss vss nmos_lvt l=20n nfin=1
N3 out mid vdd vdd pmos_lvt l=20n nfin=4
N4 out mid vss vss nmos_lvt l=20n nfin=4
.ends bench_driver

.subckt bench_clock in out vdd vss
r1 in gate 1k
N1 mid gate vdd vdd pmos_lvt l=20n nfin=2
N2 mid gate vss vss nmos_lvt l=20n nfin=2
N3 out mid vdd vdd pmos_lvt l=20n nfin=6
N4 out mid vss vss nmos_lvt l=20n nfin=6
.ends bench_clock

* SUPPLIES
vbench vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vdemux vdd_demux 0 {vdd}

* CLOCKS AND RESET
* clk rises at the pins at 75 ps and every 125 ps after
vclk clk_src 0 pulse(0 {vdd} {70p-tclock} 10p 10p 52.5p 125p)
vclkb clkb_src 0 pulse({vdd} 0 {70p-tclock} 10p 10p 52.5p 125p)
xclk clk_src clk vdd 0 bench_clock
xclkb clkb_src clkb vdd 0 bench_clock
vreset reset_src 0 pwl(0 0 145p 0 155p {vdd})
rreset reset_src rst_n 10k

* STREAMS
* Bit n is decided at 200 ps + n UI, even bits on clk and odd bits on clkb.
* Data leave the DFE select 79.5 ps after their clock edge, edge samples
* leave their slicer 35 ps after the edge clock (31.25 ps after the data
* clock), and the monitor leaves its retime 34 ps after clk. Each stream
* carries the data bits, so aligned words hold the same sequence. The control
* block sets the points of these sources from sent before the run.
veven even_src 0 pwl(0 0) td={data_delay - tdriver}
vodd odd_src 0 pwl(0 0) td={data_delay - tdriver}
vedge_even edge_even_src 0 pwl(0 0) td={edge_delay - tdriver}
vedge_odd edge_odd_src 0 pwl(0 0) td={edge_delay - tdriver}
vmonitor monitor_src 0 pwl(0 0) td={monitor_delay - tdriver}
xeven even_src even_drive vdd 0 bench_driver
xodd odd_src din_odd vdd 0 bench_driver
xedge_even edge_even_src din_e0 vdd 0 bench_driver
xedge_odd edge_odd_src din_e1 vdd 0 bench_driver
xmonitor monitor_src din_mon vdd 0 bench_driver

* BLOCKS
xdiv clk clkb rst_n ck4i ck4ib ck4q ck4qb clk2g clk2gb vdd_div 0 rx_div
xdemux_even din_even ck4i_even ck4ib clk2g_even dout0 dout2 dout4 dout6 vdd_demux 0 rx_demux
xdemux_odd din_odd ck4q ck4qb clk2g dout1 dout3 dout5 dout7 vdd_demux 0 rx_demux
xdemux_e0 din_e0 ck4i ck4ib clk2g eout0 eout2 eout4 eout6 vdd_demux 0 rx_demux
xdemux_e1 din_e1 ck4q ck4qb clk2g eout1 eout3 eout5 eout7 vdd_demux 0 rx_demux
xdemux_mon din_mon ck4q ck4qb clk2g mout0 mout1 mout2 mout3 vdd_demux 0 rx_demux
vsense_din even_drive din_even 0
vsense_ck4 ck4i ck4i_even 0
vsense_2g clk2g clk2g_even 0

* LOADS
* 1 fF of wire on each 4 GHz clock. clk2g and every output carry 1 fF for the
* logic's input and wire, as in the lane bench.
cl_i ck4i 0 1f
cl_ib ck4ib 0 1f
cl_q ck4q 0 1f
cl_qb ck4qb 0 1f
cl_2g clk2g 0 1f
cl_2gb clk2gb 0 1f
cl_dout0 dout0 0 1f
cl_dout1 dout1 0 1f
cl_dout2 dout2 0 1f
cl_dout3 dout3 0 1f
cl_dout4 dout4 0 1f
cl_dout5 dout5 0 1f
cl_dout6 dout6 0 1f
cl_dout7 dout7 0 1f
cl_eout0 eout0 0 1f
cl_eout1 eout1 0 1f
cl_eout2 eout2 0 1f
cl_eout3 eout3 0 1f
cl_eout4 eout4 0 1f
cl_eout5 eout5 0 1f
cl_eout6 eout6 0 1f
cl_eout7 eout7 0 1f
cl_mout0 mout0 0 1f
cl_mout1 mout1 0 1f
cl_mout2 mout2 0 1f
cl_mout3 mout3 0 1f

.control
set noaskquit
compose sent values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0
let ui = 62.5e-12
let step = 0.5e-12
let words = 6

* STREAMS
* Each source steps to its next bit over 10 ps centred on the decision time.
* The even sources carry the even bits of sent and the odd sources the odd bits.
let supply = @vbench[dc]
let first_even = 0
let first_odd = 1
foreach parity even odd
  let k = first_$parity
  let level = sent[k]
  let points = vector(4 * length(sent))
  let points[0] = 0
  let points[1] = level * supply
  let count = 2
  let k = k + 2
  while k lt length(sent)
    if sent[k] ne level
      let centre = 200p + k * ui
      let points[count] = centre - 5p
      let points[count+1] = level * supply
      let level = sent[k]
      let points[count+2] = centre + 5p
      let points[count+3] = level * supply
      let count = count + 4
    end
    let k = k + 2
  end
  let points_$parity = points[0,count-1]
end
alter @veven[pwl] = points_even
alter @vedge_even[pwl] = points_even
alter @vmonitor[pwl] = points_even
alter @vodd[pwl] = points_odd
alter @vedge_odd[pwl] = points_odd

tran 0.5p 4.7n 0 1p
linearize
let half = v(vdd)[10] / 2
let stamp = time

* WORDS
* The logic takes every output at each clk2g rise. dout and eout must each
* be eight successive bits of the stream and mout four successive even bits.
let data = vector(8 * words)
let edges = vector(8 * words)
let monitor = vector(4 * words)
let edge_time = vector(words)
let fall_time = vector(words)
let after = 1.3n
let w = 0
while w lt words
  let from = floor(after / step)
  let to = floor((after + 600p) / step)
  let level = v(clk2g)[from,to] gt half
  let rising = (level[1,length(level)-1] - level[0,length(level)-2]) gt 0
  let edge = vecmin(stamp[from+1,to] * rising + (1 - rising))
  let look = floor((edge - 3p) / step)
  let data[8*w] = v(dout0)[look] gt half
  let data[8*w+1] = v(dout1)[look] gt half
  let data[8*w+2] = v(dout2)[look] gt half
  let data[8*w+3] = v(dout3)[look] gt half
  let data[8*w+4] = v(dout4)[look] gt half
  let data[8*w+5] = v(dout5)[look] gt half
  let data[8*w+6] = v(dout6)[look] gt half
  let data[8*w+7] = v(dout7)[look] gt half
  let edges[8*w] = v(eout0)[look] gt half
  let edges[8*w+1] = v(eout1)[look] gt half
  let edges[8*w+2] = v(eout2)[look] gt half
  let edges[8*w+3] = v(eout3)[look] gt half
  let edges[8*w+4] = v(eout4)[look] gt half
  let edges[8*w+5] = v(eout5)[look] gt half
  let edges[8*w+6] = v(eout6)[look] gt half
  let edges[8*w+7] = v(eout7)[look] gt half
  let monitor[4*w] = v(mout0)[look] gt half
  let monitor[4*w+1] = v(mout1)[look] gt half
  let monitor[4*w+2] = v(mout2)[look] gt half
  let monitor[4*w+3] = v(mout3)[look] gt half
  let edge_time[w] = edge
  let from = floor((edge - 400p) / step)
  let to = floor(edge / step)
  let level = v(clk2g)[from,to] gt half
  let falling = (level[0,length(level)-2] - level[1,length(level)-1]) gt 0
  let fall_time[w] = vecmax(stamp[from+1,to] * falling)
  let after = edge + 100p
  let w = w + 1
end
let data_errors = 8 * words
let edge_errors = 8 * words
let monitor_errors = 4 * words
let data_offset = -1
let edge_offset = -1
let monitor_offset = -1
let candidate = 0
while candidate le length(sent) - 8 * words
  let expected = sent[candidate, candidate + 8*words - 1]
  let misses = mean(abs(data - expected)) * 8 * words
  if misses lt data_errors
    let data_errors = misses
    let data_offset = candidate
  end
  let misses = mean(abs(edges - expected)) * 8 * words
  if misses lt edge_errors
    let edge_errors = misses
    let edge_offset = candidate
  end
  let misses = 0
  let k = 0
  while k lt 4 * words
    let misses = misses + abs(monitor[k] - expected[2*k])
    let k = k + 1
  end
  if misses lt monitor_errors
    let monitor_errors = misses
    let monitor_offset = candidate
  end
  let candidate = candidate + 1
end
let data_latency = (edge_time[0] - (200p + data_offset * ui)) * 1e12

* OUTPUT CHANGES
* Each counted period is split at the clk2g fall. An output may change once
* between the fall and the next rise, and never between a rise and the next
* fall. Every change is also timed from the rise before it.
let fall_min = 1
let fall_max = -1
let rise_min = 1
let rise_max = -1
let changes = 0
let off_fall = 0
let w = 1
while w lt words
  let rise_from = floor(edge_time[w-1] / step)
  let fall_from = floor(fall_time[w] / step)
  let fall_to = floor(edge_time[w] / step)
  foreach name dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7 mout0 mout1 mout2 mout3
    let level = v($name)[rise_from,fall_from] gt half
    let moves = floor(mean(abs(level[1,length(level)-1] - level[0,length(level)-2])) * (length(level) - 1) + 0.5)
    let moved = abs(level - level[0])
    let change = vecmin(stamp[rise_from,fall_from] * moved + (1 - moved))
    if change lt 1
      let off_fall = off_fall + moves
      let delay = change - edge_time[w-1]
      let rise_min = rise_min + (delay - rise_min) * (delay lt rise_min)
      let rise_max = rise_max + (delay - rise_max) * (delay gt rise_max)
    end
    let level = v($name)[fall_from,fall_to] gt half
    let moves = floor(mean(abs(level[1,length(level)-1] - level[0,length(level)-2])) * (length(level) - 1) + 0.5)
    let moved = abs(level - level[0])
    let change = vecmin(stamp[fall_from,fall_to] * moved + (1 - moved))
    if change lt 1
      let off_fall = off_fall + moves - 1
      let changes = changes + 1
      let delay = change - fall_time[w]
      let fall_min = fall_min + (delay - fall_min) * (delay lt fall_min)
      let fall_max = fall_max + (delay - fall_max) * (delay gt fall_max)
      let delay = change - edge_time[w-1]
      let rise_min = rise_min + (delay - rise_min) * (delay lt rise_min)
      let rise_max = rise_max + (delay - rise_max) * (delay gt rise_max)
    end
  end
  let w = w + 1
end
let fall_min_ps = fall_min * 1e12
let fall_max_ps = fall_max * 1e12
if changes eq 0
  let fall_min_ps = -1
  let fall_max_ps = -1
end
let rise_min_ps = rise_min * 1e12
let rise_max_ps = rise_max * 1e12

* SAMPLING SLACK
* Time from the last input change to each sampling edge of the first
* latches (setup) and from the edge to the next change (hold), for each
* demux over the counted words. The margin is this less the latch aperture.
foreach unit even odd e0 e1 mon
  let setup_$unit = 1
  let hold_$unit = 1
end
let on_q_even = 0
let on_q_e0 = 0
let on_q_odd = 1
let on_q_e1 = 1
let on_q_mon = 1
let t = 1.3n
while t lt 4.3n
  let from = floor(t / step)
  let to = floor((t + 125p) / step)
  let i_level = v(ck4i)[from,to] gt half
  let q_level = v(ck4q)[from,to] gt half
  let i_moved = abs(i_level - i_level[0])
  let q_moved = abs(q_level - q_level[0])
  let i_edge = vecmin(stamp[from,to] * i_moved + (1 - i_moved))
  let q_edge = vecmin(stamp[from,to] * q_moved + (1 - q_moved))
  foreach unit even odd e0 e1 mon
    let sample = i_edge * (1 - on_q_$unit) + q_edge * on_q_$unit
    let from = floor((sample - 124p) / step)
    let to = floor(sample / step)
    let level = v(din_$unit)[from,to] gt half
    let moved = abs(level - level[length(level)-1])
    let last = vecmax(stamp[from,to] * moved)
    if last gt 0
      let setup_$unit = setup_$unit + (sample - last - setup_$unit) * ((sample - last) lt setup_$unit)
    end
    let from = floor(sample / step)
    let to = floor((sample + 124p) / step)
    let level = v(din_$unit)[from,to] gt half
    let moved = abs(level - level[0])
    let next = vecmin(stamp[from,to] * moved + (1 - moved))
    if next lt 1
      let hold_$unit = hold_$unit + (next - sample - hold_$unit) * ((next - sample) lt hold_$unit)
    end
  end
  let t = t + 125p
end

* 2 GHZ SLACK
* The same for the branch outputs a2 and b3 of each demux against both edges
* of clk2g, given for the ck4i demuxes and the ck4q demuxes apart.
foreach unit even odd e0 e1 mon
  let stage_setup_$unit = 1
  let stage_hold_$unit = 1
end
let w = 1
while w lt words
  foreach moment 0 1
    let sample = edge_time[w] * (1 - $moment) + fall_time[w] * $moment
    foreach unit even odd e0 e1 mon
      foreach node a2 b3
        let from = floor((sample - 240p) / step)
        let to = floor(sample / step)
        let level = v(xdemux_{$unit}.{$node})[from,to] gt half
        let moved = abs(level - level[length(level)-1])
        let last = vecmax(stamp[from,to] * moved)
        if last gt 0
          let stage_setup_$unit = stage_setup_$unit + (sample - last - stage_setup_$unit) * ((sample - last) lt stage_setup_$unit)
        end
        let from = floor(sample / step)
        let to = floor((sample + 240p) / step)
        let level = v(xdemux_{$unit}.{$node})[from,to] gt half
        let moved = abs(level - level[0])
        let next = vecmin(stamp[from,to] * moved + (1 - moved))
        if next lt 1
          let stage_hold_$unit = stage_hold_$unit + (next - sample - stage_hold_$unit) * ((next - sample) lt stage_hold_$unit)
        end
      end
    end
  end
  let w = w + 1
end
let stage_setup_i = stage_setup_even + (stage_setup_e0 - stage_setup_even) * (stage_setup_e0 lt stage_setup_even)
let stage_hold_i = stage_hold_even + (stage_hold_e0 - stage_hold_even) * (stage_hold_e0 lt stage_hold_even)
let stage_setup_q = stage_setup_odd + (stage_setup_e1 - stage_setup_odd) * (stage_setup_e1 lt stage_setup_odd)
let stage_setup_q = stage_setup_q + (stage_setup_mon - stage_setup_q) * (stage_setup_mon lt stage_setup_q)
let stage_hold_q = stage_hold_odd + (stage_hold_e1 - stage_hold_odd) * (stage_hold_e1 lt stage_hold_odd)
let stage_hold_q = stage_hold_q + (stage_hold_mon - stage_hold_q) * (stage_hold_mon lt stage_hold_q)

* REPORT
echo "words = $&words"
echo "dout_errors = $&data_errors"
echo "eout_errors = $&edge_errors"
echo "mout_errors = $&monitor_errors"
echo "dout_offset = $&data_offset"
echo "eout_offset = $&edge_offset"
echo "mout_offset = $&monitor_offset"
echo "dout_latency_ps = $&data_latency"
echo "output_changes = $&changes"
echo "moves_off_fall = $&off_fall"
echo "fall_to_output_min_ps = $&fall_min_ps"
echo "fall_to_output_max_ps = $&fall_max_ps"
echo "rise_to_output_min_ps = $&rise_min_ps"
echo "rise_to_output_max_ps = $&rise_max_ps"
foreach unit even odd e0 e1 mon
  let setup_ps_$unit = setup_$unit * 1e12
  let hold_ps_$unit = hold_$unit * 1e12
end
echo "setup_slack_even_ps = $&setup_ps_even"
echo "hold_slack_even_ps = $&hold_ps_even"
echo "setup_slack_odd_ps = $&setup_ps_odd"
echo "hold_slack_odd_ps = $&hold_ps_odd"
echo "setup_slack_e0_ps = $&setup_ps_e0"
echo "hold_slack_e0_ps = $&hold_ps_e0"
echo "setup_slack_e1_ps = $&setup_ps_e1"
echo "hold_slack_e1_ps = $&hold_ps_e1"
echo "setup_slack_mon_ps = $&setup_ps_mon"
echo "hold_slack_mon_ps = $&hold_ps_mon"
foreach phase i q
  let stage_setup_ps_$phase = stage_setup_$phase * 1e12
  let stage_hold_ps_$phase = stage_hold_$phase * 1e12
end
echo "clk2g_setup_slack_i_ps = $&stage_setup_ps_i"
echo "clk2g_hold_slack_i_ps = $&stage_hold_ps_i"
echo "clk2g_setup_slack_q_ps = $&stage_setup_ps_q"
echo "clk2g_hold_slack_q_ps = $&stage_hold_ps_q"

* POWER AND CLOCK INPUT CHARGE
let from = floor(2000p / step)
let to = floor(4000p / step)
let div_uw = -mean(i(vdiv)[from,to]) * 2 * half * 1e6
let demux_uw = -mean(i(vdemux)[from,to]) * 2 * half * 1e6 / 5
echo "div_power_uw = $&div_uw"
echo "demux_power_uw = $&demux_uw"
let from = floor((edge_time[2] - 20p) / step)
let to = floor((edge_time[2] + 40p) / step)
let clk2g_ff = mean(i(vsense_2g)[from,to]) * (to - from + 1) * step / (2 * half) * 1e15
echo "clk2g_input_ff = $&clk2g_ff"
let from = floor((edge_time[2] - 60p) / step)
let to = floor((edge_time[2] + 20p) / step)
let level = v(ck4i)[from,to] gt half
let moved = abs(level - level[length(level)-1])
let ck4_rise = vecmax(stamp[from,to] * moved)
let from = floor((ck4_rise - 20p) / step)
let to = floor((ck4_rise + 40p) / step)
let ck4_ff = abs(mean(i(vsense_ck4)[from,to])) * (to - from + 1) * step / (2 * half) * 1e15
echo "ck4_input_ff = $&ck4_ff"
let from = floor((edge_time[1] - 20p) / step)
let to = floor((edge_time[5] + 20p) / step)
let level = v(din_even)[from,to] gt half
let rising = (level[1,length(level)-1] - level[0,length(level)-2]) gt 0
let din_rise = vecmin(stamp[from+1,to] * rising + (1 - rising))
let from = floor((din_rise - 25p) / step)
let to = floor((din_rise + 40p) / step)
let din_ff = mean(i(vsense_din)[from,to]) * (to - from + 1) * step / (2 * half) * 1e15
echo "din_input_ff = $&din_ff"
.endc
