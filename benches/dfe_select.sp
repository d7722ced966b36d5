dfe_select: speculative mux chain, hold latches, calibration force and monitor retime
.include "../circuits/rx_dfe_select.sp"

.param vdd=0.70 rscale=1 cscale=1
* dfe_wire is the wire load of a net of the DFE slicer block (the data slicers and
* rx_dfe_select): 0.30 fF in the doubled view that sign-off simulates, 0.15 fF in the 1x view.
.param dfe_wire=0.30f
.param slicer_ps=35
.param tdriver=6.5p
.param tclock=9p

* STAND-IN DRIVERS
* 1 kOhm source and two inverters. The data driver ends in two fins, as the SR
* latch of a slicer does, and the clock driver ends in six.
.subckt bench_driver in out vdd vss
r1 in gate 1k
N1 mid gate vdd vdd pmos_lvt l=20n nfin=1
N2 mid gate vss vss nmos_lvt l=20n nfin=1
N3 out mid vdd vdd pmos_lvt l=20n nfin=2
N4 out mid vss vss nmos_lvt l=20n nfin=2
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
vdut vdd_block 0 {vdd}

* CLOCKS
* clk rises at the pins at 75 ps and every 125 ps after, clkb half a period later
vclk clk_src 0 pulse(0 {vdd} {70p-tclock} 10p 10p 52.5p 125p)
vclkb clkb_src 0 pulse({vdd} 0 {70p-tclock} 10p 10p 52.5p 125p)
xclk clk_src clk_drive vdd 0 bench_clock
xclkb clkb_src clkb vdd 0 bench_clock
vsense_clk clk_drive clk 0

* SLICER OUTPUTS
* Each decision lands slicer_ps after its clock edge. Bit k is decided at
* 200 ps + k UI, even bits on clk and odd bits on clkb. The first six pairs
* agree, which starts the recursion right. After that dp and dn always
* disagree, so a wrong select shows as a wrong bit. The control block sets the
* points of these sources from spec_p, spec_n and monitor before each run.
vdp0 dp0_src 0 pwl(0 0) td={slicer_ps*1p - tdriver}
vdn0 dn0_src 0 pwl(0 0) td={slicer_ps*1p - tdriver}
vdp1 dp1_src 0 pwl(0 0) td={slicer_ps*1p - tdriver}
vdn1 dn1_src 0 pwl(0 0) td={slicer_ps*1p - tdriver}
vmon mon_src 0 pwl(0 0) td={93.75p - tdriver}
xdp0 dp0_src dp0_drive vdd 0 bench_driver
xdn0 dn0_src dn0 vdd 0 bench_driver
xdp1 dp1_src dp1 vdd 0 bench_driver
xdn1 dn1_src dn1 vdd 0 bench_driver
xmon mon_src mon_drive vdd 0 bench_driver
vsense_dp0 dp0_drive dp0 0
vsense_mon mon_drive mon 0

* REGISTER BITS
* sel_force pins both muxes to dp from bit 64 and to dn from bit 80.
* mon_edge goes high halfway through the unforced bits.
vforce1 force1_src 0 pwl(0 0 4285p 0 4295p {vdd})
vforce0 force0_src 0 pwl(0 0 4285p 0 4295p {vdd} 5285p {vdd} 5295p 0)
vedge edge_src 0 pwl(0 0 2160p 0 2170p {vdd})
rforce1 force1_src sel_force1 10k
rforce0 force0_src sel_force0 10k
redge edge_src mon_edge 10k

* BLOCK
xdut dp0 dn0 dp1 dn1 clk clkb sel_force1 sel_force0 mon mon_edge
+ d_even d_evenb d_odd d_oddb mon_rt vdd_block 0 rx_dfe_select cw={dfe_wire}

* LOADS
* The nets from the slicers are nets of the DFE slicer block and carry its wire load.
cw_dp0 dp0 0 {dfe_wire*cscale}
cw_dn0 dn0 0 {dfe_wire*cscale}
cw_dp1 dp1 0 {dfe_wire*cscale}
cw_dn1 dn1 0 {dfe_wire*cscale}
* 1.3 fF stands for the tap-2 gate of the summer, one demux input and wire.
* The complements drive only the summer.
cl_even d_even 0 1.3f
cl_evenb d_evenb 0 1f
cl_odd d_odd 0 1.3f
cl_oddb d_oddb 0 1f
cl_mon mon_rt 0 0.3f

.control
set noaskquit
compose expect values 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
compose spec_p values 1 0 0 0 1 0 0 1 0 1 0 1 1 0 0 0 0 0 1 0 1 1 1 1 0 0 0 1 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 1 0 0 1 0 0 0 0 1 0 0 1 1 1 0 0 1 0 1 1 0 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 0 0 1 1 0 1 0 1 0 1 0 0 0 0 0 0
compose spec_n values 1 0 0 0 1 0 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 0 1 1 0 1 0 0 0 1 0 0 0 1 1 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1
compose monitor values 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let ui = 62.5e-12
let first = 200e-12
let step = 0.5e-12

* SLICER OUTPUTS
* Each source steps to its next bit over 10 ps centred on the decision time.
* dp0 and dn0 carry the even bits of spec_p and spec_n, dp1 and dn1 the odd
* bits, and mon one bit of monitor each clk period.
let supply = @vbench[dc]
let bits_mon = vector(2 * length(monitor))
let k = 0
while k lt length(bits_mon)
  let bits_mon[k] = monitor[floor(k/2)]
  let k = k + 1
end
let bits_dp0 = spec_p
let bits_dn0 = spec_n
let bits_dp1 = spec_p
let bits_dn1 = spec_n
let first_dp0 = 0
let first_dn0 = 0
let first_dp1 = 1
let first_dn1 = 1
let first_mon = 0
foreach source dp0 dn0 dp1 dn1 mon
  let bits = bits_$source
  let k = first_$source
  let level = bits[k]
  let points = vector(4 * length(bits))
  let points[0] = 0
  let points[1] = level * supply
  let count = 2
  let k = k + 2
  while k lt length(bits)
    if bits[k] ne level
      let centre = first + k * ui
      let points[count] = centre - 5p
      let points[count+1] = level * supply
      let level = bits[k]
      let points[count+2] = centre + 5p
      let points[count+3] = level * supply
      let count = count + 4
    end
    let k = k + 2
  end
  let points_$source = points[0,count-1]
end

* RUNS
* Slicer delays of 20, 35 and 48 ps, the ff, tt and ss figures, all at this
* corner. The force checks run at 35 ps only.
foreach delay 20 35 48
  alterparam slicer_ps = $delay
  reset
  * reset brings back the netlist's points, so they are set again after it
  foreach source dp0 dn0 dp1 dn1 mon
    alter @v{$source}[pwl] = points_$source
  end
  let last_bit = 64
  if $delay eq 35
    let last_bit = 96
  end
  let stop = first + last_bit*ui + 100p
  tran 0.5p $&stop 0 1p
  linearize
  let half = v(vdd)[10] / 2
  let stamp = time

  * DECISIONS
  * Each held output is read 30 ps after its latch opens and again 5 ps
  * before the next opening, and its complement likewise. Bits 66 to 79 must
  * follow dp and bits 82 to 95 dn, two bits after each sel_force change.
  let wrong = 0
  let forced_wrong = 0
  let k = 8
  while k lt last_bit
    let skip = ((k ge 64) & (k lt 66)) | ((k ge 80) & (k lt 82))
    if skip eq 0
      let want = expect[k]
      if k ge 64
        let want = spec_p[k]
      end
      if k ge 80
        let want = spec_n[k]
      end
      let odd = k % 2
      let early = floor((first + k*ui + ui + 30p) / step + 0.5)
      let late = floor((first + k*ui + ui + 120p) / step + 0.5)
      let out1 = (v(d_even)[early] gt half) * (1 - odd) + (v(d_odd)[early] gt half) * odd
      let out2 = (v(d_even)[late] gt half) * (1 - odd) + (v(d_odd)[late] gt half) * odd
      let outb1 = (v(d_evenb)[early] gt half) * (1 - odd) + (v(d_oddb)[early] gt half) * odd
      let outb2 = (v(d_evenb)[late] gt half) * (1 - odd) + (v(d_oddb)[late] gt half) * odd
      let bad = (out1 ne want) + (out2 ne want) + (outb1 eq want) + (outb2 eq want)
      let wrong = wrong + (bad gt 0) * (k lt 64)
      let forced_wrong = forced_wrong + (bad gt 0) * (k ge 64)
    end
    let k = k + 1
  end

  * GLITCHES
  * transitions of the held outputs against those of the resolved sequence
  let expected_moves = 0
  let k = 10
  while k lt 64
    let expected_moves = expected_moves + (expect[k] ne expect[k-2])
    let k = k + 1
  end
  let from = floor((first + 8*ui + ui + 60p) / step)
  let to = floor((first + 63*ui + ui + 60p) / step)
  let level = v(d_even)[from,to] gt half
  let moves = mean(abs(level[1,length(level)-1] - level[0,length(level)-2])) * (length(level) - 1)
  let level = v(d_odd)[from+ui/step,to] gt half
  let moves = moves + mean(abs(level[1,length(level)-1] - level[0,length(level)-2])) * (length(level) - 1)
  let extra = abs(moves - expected_moves)

  * TIMING
  * For each latch window: the last move of the mux output before the latch
  * closes (setup), its first move after (hold), the output delay after the
  * latch opens, and the mux delay after a select change.
  let setup = 1
  let hold = 1
  let latest = 0
  let soonest = 1
  let mux_delay = 0
  let k = 8
  while k lt 62
    let odd = k % 2
    let open = first + k*ui + ui
    let shut = first + k*ui + 2*ui
    let from = floor((open - 20p) / step)
    let to = floor((open + 20p) / step)
    let edge = (v(clkb)[from,to] gt half) * (1 - odd) + (v(clk)[from,to] gt half) * odd
    let moved = abs(edge - edge[0])
    let open = vecmin(stamp[from,to] * moved + (1 - moved))
    let from = floor((shut - 20p) / step)
    let to = floor((shut + 20p) / step)
    let edge = (v(clk)[from,to] gt half) * (1 - odd) + (v(clkb)[from,to] gt half) * odd
    let moved = abs(edge - edge[0])
    let shut = vecmin(stamp[from,to] * moved + (1 - moved))
    let from = floor((first + k*ui + 5p) / step)
    let to = floor(shut / step)
    let node = (v(xdut.mux_even)[from,to] gt half) * (1 - odd) + (v(xdut.mux_odd)[from,to] gt half) * odd
    let moved = abs(node - node[length(node)-1])
    let settle = vecmax(stamp[from,to] * moved)
    if settle gt 0
      let setup = setup + (shut - settle - setup) * ((shut - settle) lt setup)
    end
    let from = floor(shut / step)
    let to = floor((shut + 60p) / step)
    let node = (v(xdut.mux_even)[from,to] gt half) * (1 - odd) + (v(xdut.mux_odd)[from,to] gt half) * odd
    let moved = abs(node - node[0])
    let change = vecmin(stamp[from,to] * moved + (1 - moved))
    if change lt 1
      let hold = hold + (change - shut - hold) * ((change - shut) lt hold)
    end
    if k ge 10
      if expect[k] ne expect[k-2]
        let from = floor((open - 20p) / step)
        let to = floor((open + 60p) / step)
        let node = (v(d_even)[from,to] gt half) * (1 - odd) + (v(d_odd)[from,to] gt half) * odd
        let moved = abs(node - node[0])
        let change = vecmin(stamp[from,to] * moved + (1 - moved)) - (first + k*ui)
        let latest = latest + (change - latest) * (change gt latest)
        let soonest = soonest + (change - soonest) * (change lt soonest)
        let node = (v(d_evenb)[from,to] gt half) * (1 - odd) + (v(d_oddb)[from,to] gt half) * odd
        let moved = abs(node - node[0])
        let change = vecmin(stamp[from,to] * moved + (1 - moved)) - (first + k*ui)
        let latest = latest + (change - latest) * (change gt latest)
        let soonest = soonest + (change - soonest) * (change lt soonest)
      end
      if expect[k-1] ne expect[k-3]
        let from = floor((first + k*ui - 5p) / step)
        let to = floor((first + k*ui + 40p) / step)
        let node = (v(xdut.select_even)[from,to] gt half) * (1 - odd) + (v(xdut.select_odd)[from,to] gt half) * odd
        let moved = abs(node - node[0])
        let flip = vecmin(stamp[from,to] * moved + (1 - moved))
        let from = floor(flip / step)
        let to = floor((flip + 40p) / step)
        let node = (v(xdut.mux_even)[from,to] gt half) * (1 - odd) + (v(xdut.mux_odd)[from,to] gt half) * odd
        let moved = abs(node - node[0])
        let change = vecmin(stamp[from,to] * moved + (1 - moved)) - flip
        let before_data = (change + flip) lt (first + k*ui + $delay*1p)
        let mux_delay = mux_delay + (change - mux_delay) * (change gt mux_delay) * before_data
      end
    end
    let k = k + 1
  end
  * Each output holds a bit from its change to the next change, so it is
  * steady for 2 UI less the spread of its delay after the decision.
  let window = 2*ui - (latest - soonest)

  * SLICER TIMING AS SEEN AT THE PINS
  let from = floor((first + 28*ui - 20p) / step)
  let to = floor((first + 28*ui + 20p) / step)
  let edge = v(clk)[from,to] gt half
  let moved = abs(edge - edge[0])
  let clock_edge = vecmin(stamp[from,to] * moved + (1 - moved))
  let from = floor((first + 28*ui) / step)
  let to = floor((first + 28*ui + 100p) / step)
  let node = v(dp0)[from,to] gt half
  let moved = abs(node - node[0])
  let slicer = vecmin(stamp[from,to] * moved + (1 - moved)) - clock_edge

  * CLOCK EDGES AT THE PINS
  * The output delays above count from the nominal edges (first + k ui), the slicer
  * delay from the edge at the pins. The offsets relate the two, for clk and clkb.
  let from = floor((first + 29*ui - 20p) / step)
  let to = floor((first + 29*ui + 20p) / step)
  let edge = v(clkb)[from,to] gt half
  let moved = abs(edge - edge[0])
  let clockb_edge = vecmin(stamp[from,to] * moved + (1 - moved))
  let clock_offset_ps = (clock_edge - (first + 28*ui)) * 1e12
  let clockb_offset_ps = (clockb_edge - (first + 29*ui)) * 1e12

  * MONITOR
  * mon moves 93.75 ps after clk rises. Sampled on clk it reaches mon_rt one
  * clock later, sampled on clkb one more clock later.
  let mon_wrong = 0
  let mon_latest = 0
  let m = 3
  while m lt 32
    let skip = (m gt 14) & (m lt 18)
    if skip eq 0
      let look = floor((first + 2*m*ui + 60p) / step + 0.5)
      let want = monitor[m-1] * (m lt 16) + monitor[m-2] * (m gt 16)
      let mon_wrong = mon_wrong + ((v(mon_rt)[look] gt half) ne want)
      let from = floor((first + 2*m*ui) / step)
      let to = floor((first + 2*m*ui + 60p) / step)
      let node = v(mon_rt)[from,to] gt half
      let moved = abs(node - node[0])
      let change = vecmin(stamp[from,to] * moved + (1 - moved)) - (first + 2*m*ui)
      if change lt 60p
        let mon_latest = mon_latest + (change - mon_latest) * (change gt mon_latest)
      end
    end
    let m = m + 1
  end

  * REPORT
  let setup_ps = setup * 1e12
  let hold_ps = hold * 1e12
  let output_ps = latest * 1e12
  let window_ps = window * 1e12
  let slicer_ps = slicer * 1e12
  echo "slicer_delay_$delay = $&slicer_ps"
  echo "clock_offset_$delay = $&clock_offset_ps"
  echo "clockb_offset_$delay = $&clockb_offset_ps"
  echo "errors_$delay = $&wrong"
  echo "extra_transitions_$delay = $&extra"
  echo "latch_setup_slack_$delay = $&setup_ps"
  echo "latch_hold_slack_$delay = $&hold_ps"
  echo "decision_to_output_$delay = $&output_ps"
  echo "hold_window_$delay = $&window_ps"
  echo "mon_errors_$delay = $&mon_wrong"
  if $delay eq 35
    echo "force_errors = $&forced_wrong"
    let mon_ps = mon_latest * 1e12
    echo "mon_rt_delay = $&mon_ps"

    * POWER AND INPUT CHARGE
    let from = floor((first + 8*ui) / step)
    let to = floor((first + 64*ui) / step)
    let power_uw = -mean(i(vdut)[from,to]) * 2 * half * 1e6
    echo "power_uw = $&power_uw"
    let from = floor((first + 40*ui - 20p) / step)
    let to = floor((first + 40*ui + 40p) / step)
    let clk_ff = mean(i(vsense_clk)[from,to]) * (to - from + 1) * step / (2 * half) * 1e15
    echo "clk_input_ff = $&clk_ff"
    let from = floor((first + 28*ui + $delay*1p - 25p) / step)
    let to = floor((first + 28*ui + $delay*1p + 40p) / step)
    let dp0_ff = mean(i(vsense_dp0)[from,to]) * (to - from + 1) * step / (2 * half) * 1e15
    echo "dp0_input_ff = $&dp0_ff"
    let from = floor((first + 2*6*ui + 93.75p - 25p) / step)
    let to = floor((first + 2*6*ui + 93.75p + 40p) / step)
    let mon_ff = mean(i(vsense_mon)[from,to]) * (to - from + 1) * step / (2 * half) * 1e15
    echo "mon_input_ff = $&mon_ff"
  end
  if $delay eq 48
    let mux_ps = mux_delay * 1e12
    echo "mux_delay = $&mux_ps"
  end
end
.endc
