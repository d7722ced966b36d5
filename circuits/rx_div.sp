* STATIC LATCH
* Transparent while ck is high. store is the inverted input and held is the input.
.subckt rx_div_latch d ck ckb store held vdd vss fins=1 drive=1
N1 stack_p d vdd vdd pmos_lvt l=20n nfin={fins}       $ input stage, 2 in the dividers, 1 in the synchroniser
N2 store ckb stack_p vdd pmos_lvt l=20n nfin={fins}   $ matches N1
N3 store ck stack_n vss nmos_lvt l=20n nfin={fins}    $ matches N4
N4 stack_n d vss vss nmos_lvt l=20n nfin={fins}       $ input stage, 2 in the dividers, 1 in the synchroniser
N5 held store vdd vdd pmos_lvt l=20n nfin={drive}     $ forward inverter, 4 under an output buffer, else as N1
N6 held store vss vss nmos_lvt l=20n nfin={drive}     $ matches N5
N7 keep_p held vdd vdd pmos_lvt l=20n nfin=1          $ keeper only holds, smallest device
N8 store ck keep_p vdd pmos_lvt l=20n nfin=1          $ keeper, smallest device
N9 store ckb keep_n vss nmos_lvt l=20n nfin=1         $ keeper, smallest device
N10 keep_n held vss vss nmos_lvt l=20n nfin=1         $ keeper only holds, smallest device
cw1 stack_p vss {0.15f*cscale}
cw2 stack_n vss {0.15f*cscale}
cw3 keep_p vss {0.15f*cscale}
cw4 keep_n vss {0.15f*cscale}
.ends rx_div_latch

* CLEARED LATCH
* As rx_div_latch, with a NOR as forward gate so that clear forces held low
* while the clock is stopped. The keeper then holds store high to match.
.subckt rx_div_latch_clear d ck ckb clear store held vdd vss
N1 stack_p d vdd vdd pmos_lvt l=20n nfin=2            $ input stage, as in the divide by 2
N2 store ckb stack_p vdd pmos_lvt l=20n nfin=2        $ matches N1
N3 store ck stack_n vss nmos_lvt l=20n nfin=2         $ matches N4
N4 stack_n d vss vss nmos_lvt l=20n nfin=2            $ input stage, as in the divide by 2
N5 forward_p clear vdd vdd pmos_lvt l=20n nfin=4      $ stacked pull-up, twice the forward inverter
N6 held store forward_p vdd pmos_lvt l=20n nfin=4     $ stacked pull-up, twice the forward inverter
N7 held store vss vss nmos_lvt l=20n nfin=2           $ forward pull-down, as in the divide by 2
N8 held clear vss vss nmos_lvt l=20n nfin=1           $ clear only, static
N9 keep_p held vdd vdd pmos_lvt l=20n nfin=1          $ keeper only holds, smallest device
N10 store ck keep_p vdd pmos_lvt l=20n nfin=1         $ keeper, smallest device
N11 store ckb keep_n vss nmos_lvt l=20n nfin=1        $ keeper, smallest device
N12 keep_n held vss vss nmos_lvt l=20n nfin=1         $ keeper only holds, smallest device
cw1 stack_p vss {0.15f*cscale}
cw2 stack_n vss {0.15f*cscale}
cw3 forward_p vss {0.15f*cscale}
cw4 keep_p vss {0.15f*cscale}
cw5 keep_n vss {0.15f*cscale}
.ends rx_div_latch_clear

.subckt rx_div_nor a b y vdd vss
N1 mid a vdd vdd pmos_lvt l=20n nfin=2            $ stacked pull-up, twice the unit
N2 y b mid vdd pmos_lvt l=20n nfin=2              $ stacked pull-up, twice the unit
N3 y a vss vss nmos_lvt l=20n nfin=1              $ unit
N4 y b vss vss nmos_lvt l=20n nfin=1              $ unit
cw1 mid vss {0.15f*cscale}
.ends rx_div_nor

.subckt rx_div_inv a y vdd vss fins=1
N1 y a vdd vdd pmos_lvt l=20n nfin={fins}         $ unit inside, larger for the outputs by their load
N2 y a vss vss nmos_lvt l=20n nfin={fins}         $ matches N1
.ends rx_div_inv

.subckt rx_div clk clkb rst_n ck4i ck4ib ck4q ck4qb clk2g clk2gb vdd vss

* RESET SYNCHRONISER
* Two flip-flops on the fall of clk shift the request out. Reset is asserted
* at once through the OR and released as clk falls, while the first divider
* latch is shut, so the first output edge is a full clk rise.
xrequest rst_n request vdd vss rx_div_inv
xsync1 request clk clkb sync1b sync1 vdd vss rx_div_latch
xsync2 sync1 clkb clk sync2b sync2 vdd vss rx_div_latch
xsync3 sync2 clk clkb sync3b sync3 vdd vss rx_div_latch
xsync4 sync3 clkb clk sync4b sync4 vdd vss rx_div_latch
xreset1 request sync4 reset_n vdd vss rx_div_nor
xreset2 reset_n reset vdd vss rx_div_inv fins=2

* DIVIDE BY 2
* While reset is high the loop input is held low, so within one clk period
* both latches settle with ck4i and ck4q low and stay there.
xnext_half held_b reset next_a vdd vss rx_div_nor
xlatch_a next_a clk clkb store_a held_a vdd vss rx_div_latch fins=2 drive=4
xlatch_b held_a clkb clk store_b held_b vdd vss rx_div_latch fins=2 drive=4

* DIVIDE BY 4
* ck4i stands low during reset, so this loop is cleared in its first latch
* instead, and clk2g rises on the first rise of ck4i after release.
xnext_quarter held_d next_c vdd vss rx_div_inv
xlatch_c next_c ck4i ck4ib reset store_c held_c vdd vss rx_div_latch_clear
xlatch_d held_c ck4ib ck4i store_d held_d vdd vss rx_div_latch fins=2 drive=2

* OUTPUTS
xout_i store_a ck4i vdd vss rx_div_inv fins=4           $ two demuxes and the divide by 4
xout_ib held_a ck4ib vdd vss rx_div_inv fins=4
xout_q store_b ck4q vdd vss rx_div_inv fins=4           $ three demuxes
xout_qb held_b ck4qb vdd vss rx_div_inv fins=4
xout_2g store_c clk2g vdd vss rx_div_inv fins=6         $ five demuxes and the logic
xout_2gb held_c clk2gb vdd vss rx_div_inv fins=2

* LOCAL NETS
cw1 request vss {0.15f*cscale}
cw2 sync1b vss {0.15f*cscale}
cw3 sync1 vss {0.15f*cscale}
cw4 sync2b vss {0.15f*cscale}
cw5 sync2 vss {0.15f*cscale}
cw6 sync3b vss {0.15f*cscale}
cw7 sync3 vss {0.15f*cscale}
cw8 sync4b vss {0.15f*cscale}
cw9 sync4 vss {0.15f*cscale}
cw10 reset_n vss {0.15f*cscale}
cw11 reset vss {0.15f*cscale}
cw12 next_a vss {0.15f*cscale}
cw13 store_a vss {0.15f*cscale}
cw14 held_a vss {0.15f*cscale}
cw15 store_b vss {0.15f*cscale}
cw16 held_b vss {0.15f*cscale}
cw17 next_c vss {0.15f*cscale}
cw18 store_c vss {0.15f*cscale}
cw19 held_c vss {0.15f*cscale}
cw20 store_d vss {0.15f*cscale}
cw21 held_d vss {0.15f*cscale}
.ends rx_div
