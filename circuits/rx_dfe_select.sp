* STATIC LATCH
* Transparent while ck is high. store is the inverted input and held is the
* input. It is built in slvt because its delay sits in the tap-2 loop.
.subckt rx_dfe_select_latch d ck ckb store held vdd vss fins=1 cw=0.15f
N1 stack_p d vdd vdd pmos_slvt l=20n nfin={fins}       $ input stage, 4 in the hold latches, 2 in the retime
N2 store ckb stack_p vdd pmos_slvt l=20n nfin={fins}   $ matches N1
N3 store ck stack_n vss nmos_slvt l=20n nfin={fins}    $ matches N4
N4 stack_n d vss vss nmos_slvt l=20n nfin={fins}       $ input stage, 4 in the hold latches, 2 in the retime
N5 held store vdd vdd pmos_slvt l=20n nfin={fins}      $ forward inverter, sized with the input stage
N6 held store vss vss nmos_slvt l=20n nfin={fins}      $ matches N5
N7 keep_p held vdd vdd pmos_slvt l=20n nfin=1          $ keeper only holds, smallest device
N8 store ck keep_p vdd pmos_slvt l=20n nfin=1          $ keeper, smallest device
N9 store ckb keep_n vss nmos_slvt l=20n nfin=1         $ keeper, smallest device
N10 keep_n held vss vss nmos_slvt l=20n nfin=1         $ keeper only holds, smallest device
cw1 stack_p vss {cw*cscale}
cw2 stack_n vss {cw*cscale}
cw3 keep_p vss {cw*cscale}
cw4 keep_n vss {cw*cscale}
.ends rx_dfe_select_latch

* SELECT GATE
* y = not(a or (b and c)), the mux select with the calibration force folded in
.subckt rx_dfe_select_aoi a b c y vdd vss cw=0.15f
N1 y a vss vss nmos_lvt l=20n nfin=1            $ force path, static
N2 y b mid vss nmos_lvt l=20n nfin=2            $ stacked pull-down, twice the unit
N3 mid c vss vss nmos_lvt l=20n nfin=2          $ stacked pull-down, twice the unit
N4 top a vdd vdd pmos_lvt l=20n nfin=2          $ stacked pull-up, twice the unit
N5 y b top vdd pmos_lvt l=20n nfin=2            $ select edge, drives two TG gates
N6 y c top vdd pmos_lvt l=20n nfin=1            $ force path, static
cw1 mid vss {cw*cscale}
cw2 top vss {cw*cscale}
.ends rx_dfe_select_aoi

.subckt rx_dfe_select_inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=1            $ static select, unit
N2 y a vss vss nmos_lvt l=20n nfin=1            $ static select, unit
.ends rx_dfe_select_inv

.subckt rx_dfe_select_driver a y vdd vss
N1 y a vdd vdd pmos_slvt l=20n nfin=4           $ tap-2 gate, demux input and wire, about 1.3 fF
N2 y a vss vss nmos_slvt l=20n nfin=4           $ matches N1
.ends rx_dfe_select_driver

.subckt rx_dfe_select_nand a b y vdd vss cw=0.15f
N1 y a vdd vdd pmos_lvt l=20n nfin=1            $ static decode, unit
N2 y b vdd vdd pmos_lvt l=20n nfin=1            $ static decode, unit
N3 y a mid vss nmos_lvt l=20n nfin=1            $ static decode, unit
N4 mid b vss vss nmos_lvt l=20n nfin=1          $ static decode, unit
cw1 mid vss {cw*cscale}
.ends rx_dfe_select_nand

.subckt rx_dfe_select dp0 dn0 dp1 dn1 clk clkb sel_force1 sel_force0 mon mon_edge d_even d_evenb d_odd d_oddb mon_rt vdd vss
+ cw=0.15f
* cw is the wire load of each local net: 0.15 fF as estimated, and twice that where the
* layout stage doubles the wire loads of the DFE slicer block.

* CALIBRATION FORCE
xforce1 sel_force1 sel_force0 force_dpb vdd vss rx_dfe_select_nand cw={cw}
xforce2 force_dpb force_dp vdd vss rx_dfe_select_inv
xforce3 sel_force0 force0b vdd vss rx_dfe_select_inv
xforce4 sel_force1 force0b force_dnb vdd vss rx_dfe_select_nand cw={cw}
xforce5 force_dnb force_dn vdd vss rx_dfe_select_inv

* EVEN HALF
* Each mux is selected by the other half's held output, not its mux output,
* so the two muxes never close a combinational loop.
*
* The hold latches are clocked by the other half's clock. The even latch opens
* as clkb rises, 62.5 ps after the even slicers fire, and shuts as clk rises.
* The mux output must settle before the latch shuts, which allows slicer
* delays up to about 110 ps. After the latch shuts, the mux output first moves
* when the odd latch opens on the same edge (clock to output, select gate and
* mux, 20 ps at tt) or when the next even decision lands (the slicer delay,
* 20 ps at ff). Slicer delays from 20 to 48 ps fall well inside this window,
* and d_even leaves 17 ps after clkb rises at tt whatever the slicer delay.
N1 mux_even select_even dp0 vss nmos_lvt l=20n nfin=2     $ mux TG, drives only the latch input gates
N2 mux_even select_evenb dp0 vdd pmos_lvt l=20n nfin=2    $ matches N1
N3 mux_even select_evenb dn0 vss nmos_lvt l=20n nfin=2    $ mux TG, as N1
N4 mux_even select_even dn0 vdd pmos_lvt l=20n nfin=2     $ matches N3
xhold_even mux_even clkb clk store_even held_even vdd vss rx_dfe_select_latch fins=4 cw={cw}
xout_even store_even d_even vdd vss rx_dfe_select_driver
xout_evenb held_even d_evenb vdd vss rx_dfe_select_driver
xselect_odd force_dn store_even force_dpb select_odd vdd vss rx_dfe_select_aoi cw={cw}
xselect_oddb force_dp held_even force_dnb select_oddb vdd vss rx_dfe_select_aoi cw={cw}

* ODD HALF
N5 mux_odd select_odd dp1 vss nmos_lvt l=20n nfin=2       $ mux TG, drives only the latch input gates
N6 mux_odd select_oddb dp1 vdd pmos_lvt l=20n nfin=2      $ matches N5
N7 mux_odd select_oddb dn1 vss nmos_lvt l=20n nfin=2      $ mux TG, as N5
N8 mux_odd select_odd dn1 vdd pmos_lvt l=20n nfin=2       $ matches N7
xhold_odd mux_odd clk clkb store_odd held_odd vdd vss rx_dfe_select_latch fins=4 cw={cw}
xout_odd store_odd d_odd vdd vss rx_dfe_select_driver
xout_oddb held_odd d_oddb vdd vss rx_dfe_select_driver
xselect_even force_dn store_odd force_dpb select_even vdd vss rx_dfe_select_aoi cw={cw}
xselect_evenb force_dp held_odd force_dnb select_evenb vdd vss rx_dfe_select_aoi cw={cw}

* MONITOR RETIME
* The align latch opens on clk in both settings, so mon_rt always changes just
* after clk rises and one demux phase serves the monitor.
xedge1 mon_edge edge_b vdd vss rx_dfe_select_inv
xedge2 edge_b edge_t vdd vss rx_dfe_select_inv
N9 mon_clock edge_b clk vss nmos_lvt l=20n nfin=2         $ clock TG, drives four latch clock gates
N10 mon_clock edge_t clk vdd pmos_lvt l=20n nfin=2        $ matches N9
N11 mon_clock edge_t clkb vss nmos_lvt l=20n nfin=2       $ as N9
N12 mon_clock edge_b clkb vdd pmos_lvt l=20n nfin=2       $ matches N11
N13 mon_clockb edge_b clkb vss nmos_lvt l=20n nfin=2      $ as N9
N14 mon_clockb edge_t clkb vdd pmos_lvt l=20n nfin=2      $ matches N13
N15 mon_clockb edge_t clk vss nmos_lvt l=20n nfin=2       $ as N9
N16 mon_clockb edge_b clk vdd pmos_lvt l=20n nfin=2       $ matches N15
xmaster mon mon_clockb mon_clock master_store master_held vdd vss rx_dfe_select_latch fins=2 cw={cw}
xslave master_held mon_clock mon_clockb slave_store slave_held vdd vss rx_dfe_select_latch fins=2 cw={cw}
xalign slave_held clk clkb align_store align_held vdd vss rx_dfe_select_latch fins=2 cw={cw}
xout_mon align_store mon_rt vdd vss rx_dfe_select_inv

* LOCAL NETS
cw1 force_dpb vss {cw*cscale}
cw2 force_dp vss {cw*cscale}
cw3 force0b vss {cw*cscale}
cw4 force_dnb vss {cw*cscale}
cw5 force_dn vss {cw*cscale}
cw6 mux_even vss {cw*cscale}
cw7 store_even vss {cw*cscale}
cw8 held_even vss {cw*cscale}
cw9 select_odd vss {cw*cscale}
cw10 select_oddb vss {cw*cscale}
cw11 mux_odd vss {cw*cscale}
cw12 store_odd vss {cw*cscale}
cw13 held_odd vss {cw*cscale}
cw14 select_even vss {cw*cscale}
cw15 select_evenb vss {cw*cscale}
cw16 edge_b vss {cw*cscale}
cw17 edge_t vss {cw*cscale}
cw18 mon_clock vss {cw*cscale}
cw19 mon_clockb vss {cw*cscale}
cw20 master_store vss {cw*cscale}
cw21 master_held vss {cw*cscale}
cw22 slave_store vss {cw*cscale}
cw23 slave_held vss {cw*cscale}
cw24 align_store vss {cw*cscale}
cw25 align_held vss {cw*cscale}
.ends rx_dfe_select
