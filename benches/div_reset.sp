div_reset: clock divider from its operating point through two resets
.include "../circuits/rx_div.sp"

.param vdd=0.70 rscale=1 cscale=1
.param tclock=9p

* STAND-IN CLOCK BUFFER
* 1 kOhm source and two inverters, the last one six fins as in a clock buffer.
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
* clk rises at the pins at 75 ps and every 125 ps after
vclk clk_src 0 pulse(0 {vdd} {70p-tclock} 10p 10p 52.5p 125p)
vclkb clkb_src 0 pulse({vdd} 0 {70p-tclock} 10p 10p 52.5p 125p)
xclk clk_src clk_drive vdd 0 bench_clock
vsense_clk clk_drive clk 0
xclkb clkb_src clkb vdd 0 bench_clock

* RESET
* Low from the start, released at 1.51 ns, asserted again at 3.5 ns and
* released at 4.54 ns, a different point of the clk period.
vreset reset_src 0 pwl(0 0 1505p 0 1515p {vdd} 3495p {vdd} 3505p 0 4535p 0 4545p {vdd})
rreset reset_src rst_n 10k

* BLOCK
xdut clk clkb rst_n ck4i ck4ib ck4q ck4qb clk2g clk2gb vdd_block 0 rx_div

* LOADS
* Clock inputs of the demuxes as measured in the demux bench (0.29 fF on ck4 and
* ck4b, 0.84 fF on clk2g), 1 fF of wire on each phase, and 2 fF for the logic
* on clk2g. ck4i takes the even data and even edge demuxes, ck4q the odd
* data, odd edge and monitor demuxes.
cl_i ck4i 0 1.58f
cl_ib ck4ib 0 1.58f
cl_q ck4q 0 1.87f
cl_qb ck4qb 0 1.87f
cl_2g clk2g 0 7.2f
cl_2gb clk2gb 0 1f

.control
set noaskquit
tran 0.5p 6.5n 0 1p
linearize
let half = v(vdd)[10] / 2
let step = 0.5e-12
let stamp = time
let releases = vector(2)
let releases[0] = 1510p
let releases[1] = 4540p
let asserts = vector(2)
let asserts[0] = 0
let asserts[1] = 3500p

* STILL DURING RESET
* every output crossing from two clk periods after assertion to release
let moves = 0
let r = 0
while r lt 2
  let from = floor((asserts[r] + 250p) / step)
  let to = floor(releases[r] / step)
  foreach name ck4i ck4ib ck4q ck4qb clk2g clk2gb
    let level = v($name)[from,to] gt half
    let moves = moves + mean(abs(level[1,length(level)-1] - level[0,length(level)-2])) * (length(level) - 1)
  end
  let r = r + 1
end
echo "moves_in_reset = $&moves"

* START AFTER RELEASE
* The first move of every output after release must be a rise (a fall for
* the complements), and clk2g must start on the first rise of ck4i.
let wrong_start = 0
let start = vector(2)
let gap = vector(2)
let r = 0
while r lt 2
  let from = floor(releases[r] / step)
  let to = floor((releases[r] + 800p) / step)
  let level = v(rst_n)[from,to] gt half
  let moved = abs(level - level[0])
  let pin = vecmin(stamp[from,to] * moved + (1 - moved))
  let from = floor(pin / step)
  foreach name ck4i ck4q clk2g ck4ib ck4qb clk2gb
    let level = v($name)[from,to] gt half
    let moved = abs(level - level[0])
    let first_$name = vecmin(stamp[from,to] * moved + (1 - moved))
    let rose_$name = 1 - level[0]
  end
  let wrong_start = wrong_start + (rose_ck4i eq 0) + (rose_ck4q eq 0) + (rose_clk2g eq 0)
  let wrong_start = wrong_start + (rose_ck4ib eq 1) + (rose_ck4qb eq 1) + (rose_clk2gb eq 1)
  let start[r] = (first_clk2g - pin) * 1e12
  let gap[r] = (first_clk2g - first_ck4i) * 1e12
  let r = r + 1
end
echo "wrong_start = $&wrong_start"
let gap_first = gap[0]
let gap_second = gap[1]
echo "start_clk2g_after_ck4i_1 = $&gap_first"
echo "start_clk2g_after_ck4i_2 = $&gap_second"
let start_first = start[0]
let start_second = start[1]
echo "release_to_clk2g_1 = $&start_first"
echo "release_to_clk2g_2 = $&start_second"

* RUNNING
* periods, phases and complement skew over the last 1.5 ns, on the 0.5 ps grid
let from = floor(5000p / step)
let to = floor(6500p / step)
foreach name ck4i ck4q clk2g
  let level = v($name)[from,to] gt half
  let rising = (level[1,length(level)-1] - level[0,length(level)-2]) gt 0
  let count = mean(rising) * length(rising)
  let edges = stamp[from+1,to]
  let first = vecmin(edges * rising + (1 - rising))
  let last = vecmax(edges * rising)
  let ghz_$name = (count - 1) / (last - first) * 1e-9
  let rise_$name = first
end
echo "ck4i_ghz = $&ghz_ck4i"
echo "ck4q_ghz = $&ghz_ck4q"
echo "clk2g_ghz = $&ghz_clk2g"
let lag = (rise_ck4q - rise_ck4i) * 1e12
let lag = lag - 250 * (lag gt 125)
echo "ck4q_lag_ps = $&lag"
let from = floor((rise_clk2g - 60p) / step)
let to = floor(rise_clk2g / step)
let level = v(ck4i)[from,to] gt half
let moved = abs(level - level[length(level)-1])
let ck4i_rise = vecmax(stamp[from,to] * moved)
let delay = (rise_clk2g - ck4i_rise) * 1e12
echo "clk2g_after_ck4i_ps = $&delay"
let from = floor((rise_ck4i - 20p) / step)
let to = floor((rise_ck4i + 20p) / step)
let level = v(ck4ib)[from,to] gt half
let moved = abs(level - level[0])
let skew = (vecmin(stamp[from,to] * moved + (1 - moved)) - rise_ck4i) * 1e12
echo "ck4ib_skew_ps = $&skew"
let from = floor((rise_ck4i - 40p) / step)
let to = floor(rise_ck4i / step)
let level = v(clk)[from,to] gt half
let moved = abs(level - level[length(level)-1])
let clk_rise = vecmax(stamp[from,to] * moved)
let delay = (rise_ck4i - clk_rise) * 1e12
echo "ck4i_after_clk_ps = $&delay"

* POWER AND CLOCK INPUT CHARGE
let from = floor(5000p / step)
let to = floor(6000p / step)
let power_uw = -mean(i(vdut)[from,to]) * 2 * half * 1e6
echo "power_uw = $&power_uw"
let from = floor((clk_rise - 20p) / step)
let to = floor((clk_rise + 40p) / step)
let clk_ff = mean(i(vsense_clk)[from,to]) * (to - from + 1) * step / (2 * half) * 1e15
echo "clk_input_ff = $&clk_ff"
.endc
