* rx_lane: one receiver lane, pad to demux words
.subckt rx_lane padp padn ckin_i ckin_ib ckin_q ckin_qb vdd vss rst_n ctle_code2 ctle_code1 ctle_code0
+ h2_code3 h2_code2 h2_code1 h2_code0 thr_dp0_6 thr_dp0_5 thr_dp0_4 thr_dp0_3 thr_dp0_2 thr_dp0_1 thr_dp0_0
+ thr_dn0_6 thr_dn0_5 thr_dn0_4 thr_dn0_3 thr_dn0_2 thr_dn0_1 thr_dn0_0 thr_dp1_6 thr_dp1_5 thr_dp1_4
+ thr_dp1_3 thr_dp1_2 thr_dp1_1 thr_dp1_0 thr_dn1_6 thr_dn1_5 thr_dn1_4 thr_dn1_3 thr_dn1_2 thr_dn1_1
+ thr_dn1_0 thr_e0_6 thr_e0_5 thr_e0_4 thr_e0_3 thr_e0_2 thr_e0_1 thr_e0_0 thr_e1_6 thr_e1_5 thr_e1_4 thr_e1_3
+ thr_e1_2 thr_e1_1 thr_e1_0 thr_mon_6 thr_mon_5 thr_mon_4 thr_mon_3 thr_mon_2 thr_mon_1 thr_mon_0 pi_data5
+ pi_data4 pi_data3 pi_data2 pi_data1 pi_data0 pi_edge5 pi_edge4 pi_edge3 pi_edge2 pi_edge1 pi_edge0 pi_mon5
+ pi_mon4 pi_mon3 pi_mon2 pi_mon1 pi_mon0 fe_trim6 fe_trim5 fe_trim4 fe_trim3 fe_trim2 fe_trim1 fe_trim0
+ cal_en cal_sign sel_force1 sel_force0 mon_edge dout7 dout6 dout5 dout4 dout3
+ dout2 dout1 dout0 eout7 eout6 eout5 eout4 eout3 eout2 eout1 eout0 mout3 mout2 mout1 mout0 clk_2g
+ dfe_wire=0.30f
* dfe_wire is the wire load of every net inside and between the four data slicers and
* rx_dfe_select (the DFE slicer block). Nothing analog is drawn on this kit, so the layout
* stage doubles that block's estimated 0.15 fF, and the lane's default is the doubled view.
* The rest of the lane keeps 0.15 fF a net.

* BIAS AND TERMINATION
xbias vdd vss vcm vbn rx_bias
xterm padp padn vcm vss rx_term

* FRONT END
xctle padp padn ctlep ctlen ctle_code2 ctle_code1 ctle_code0 cal_en vbn vdd vss rx_ctle
xgain ctlep ctlen gainp gainn fe_trim6 fe_trim5 fe_trim4 fe_trim3 fe_trim2 fe_trim1 fe_trim0 vbn vdd vss rx_gain

* SUMMERS
* The edge replica has its tap off and its own calibration inputs low, so it keeps the data summers' delay.
xsum_e gainp gainn d_even d_evenb h2_code3 h2_code2 h2_code1 h2_code0 cal_en cal_sign sump_e sumn_e vbn vdd vss rx_summer
xsum_o gainp gainn d_odd d_oddb h2_code3 h2_code2 h2_code1 h2_code0 cal_en cal_sign sump_o sumn_o vbn vdd vss rx_summer
xsum_x gainp gainn vss vdd vss vss vss vss vss vss sump_x sumn_x vbn vdd vss rx_summer

* DATA SLICERS
xdp0 sump_e sumn_e clk_d thr_dp0_6 thr_dp0_5 thr_dp0_4 thr_dp0_3 thr_dp0_2 thr_dp0_1 thr_dp0_0 dp0 dp0b vbn vdd vss rx_slicer cw={dfe_wire}
xdn0 sump_e sumn_e clk_d thr_dn0_6 thr_dn0_5 thr_dn0_4 thr_dn0_3 thr_dn0_2 thr_dn0_1 thr_dn0_0 dn0 dn0b vbn vdd vss rx_slicer cw={dfe_wire}
xdp1 sump_o sumn_o clkb_d thr_dp1_6 thr_dp1_5 thr_dp1_4 thr_dp1_3 thr_dp1_2 thr_dp1_1 thr_dp1_0 dp1 dp1b vbn vdd vss rx_slicer cw={dfe_wire}
xdn1 sump_o sumn_o clkb_d thr_dn1_6 thr_dn1_5 thr_dn1_4 thr_dn1_3 thr_dn1_2 thr_dn1_1 thr_dn1_0 dn1 dn1b vbn vdd vss rx_slicer cw={dfe_wire}

* EDGE AND MONITOR SLICERS
* An edge slicer trims its own offset, the data slicer's that the front-end trim follows, and the
* replica summer's against the even one, about 61 mV sigma at ss over 20 seeds, and takes no h1.
* Its legs carry 1.15 times the data slicers' conductance at the same node resistance and
* code-0 level, for a step and range 1.15 times as large.
xe0 sump_x sumn_x clk_e thr_e0_6 thr_e0_5 thr_e0_4 thr_e0_3 thr_e0_2 thr_e0_1 thr_e0_0 e0 e0b vbn vdd vss rx_slicer
+ rleg=43.48k rup2=654.2k rlow1=7.860k
xe1 sump_x sumn_x clkb_e thr_e1_6 thr_e1_5 thr_e1_4 thr_e1_3 thr_e1_2 thr_e1_1 thr_e1_0 e1 e1b vbn vdd vss rx_slicer
+ rleg=43.48k rup2=654.2k rlow1=7.860k
xmon sump_e sumn_e clk_m thr_mon_6 thr_mon_5 thr_mon_4 thr_mon_3 thr_mon_2 thr_mon_1 thr_mon_0 mon monb vbn vdd vss rx_slicer

* DFE SELECT
xsel dp0 dn0 dp1 dn1 clk_d clkb_d sel_force1 sel_force0 mon mon_edge d_even d_evenb d_odd d_oddb mon_rt vdd vss rx_dfe_select cw={dfe_wire}

* CLOCKS
xpi_d ckin_i ckin_ib ckin_q ckin_qb pi_data5 pi_data4 pi_data3 pi_data2 pi_data1 pi_data0 pi_d vdd vss rx_pi
xpi_e ckin_i ckin_ib ckin_q ckin_qb pi_edge5 pi_edge4 pi_edge3 pi_edge2 pi_edge1 pi_edge0 pi_e vdd vss rx_pi
xpi_m ckin_i ckin_ib ckin_q ckin_qb pi_mon5 pi_mon4 pi_mon3 pi_mon2 pi_mon1 pi_mon0 pi_m vdd vss rx_pi
xbuf_d pi_d clk_d clkb_d vdd vss rx_clkbuf
xbuf_e pi_e clk_e clkb_e vdd vss rx_clkbuf
xbuf_m pi_m clk_m clkb_m vdd vss rx_clkbuf
xdiv clk_d clkb_d rst_n ck4i ck4ib ck4q ck4qb clk_2g clk2gb vdd vss rx_div

* DEMUX
xdm_de d_even ck4i ck4ib clk_2g dout0 dout2 dout4 dout6 vdd vss rx_demux
xdm_do d_odd ck4q ck4qb clk_2g dout1 dout3 dout5 dout7 vdd vss rx_demux
xdm_ee e0 ck4i ck4ib clk_2g eout0 eout2 eout4 eout6 vdd vss rx_demux
xdm_eo e1 ck4q ck4qb clk_2g eout1 eout3 eout5 eout7 vdd vss rx_demux
xdm_m mon_rt ck4q ck4qb clk_2g mout0 mout1 mout2 mout3 vdd vss rx_demux

* WIRE LOAD
cw_ck4i ck4i vss {0.15f*cscale}
cw_ck4ib ck4ib vss {0.15f*cscale}
cw_ck4q ck4q vss {0.15f*cscale}
cw_ck4qb ck4qb vss {0.15f*cscale}
cw_clk2gb clk2gb vss {0.15f*cscale}
cw_clk_d clk_d vss {0.15f*cscale}
cw_clk_e clk_e vss {0.15f*cscale}
cw_clk_m clk_m vss {0.15f*cscale}
cw_clkb_d clkb_d vss {0.15f*cscale}
cw_clkb_e clkb_e vss {0.15f*cscale}
cw_clkb_m clkb_m vss {0.15f*cscale}
cw_ctlen ctlen vss {0.15f*cscale}
cw_ctlep ctlep vss {0.15f*cscale}
cw_d_even d_even vss {0.15f*cscale}
cw_d_evenb d_evenb vss {0.15f*cscale}
cw_d_odd d_odd vss {0.15f*cscale}
cw_d_oddb d_oddb vss {0.15f*cscale}
cw_dn0 dn0 vss {dfe_wire*cscale}
cw_dn0b dn0b vss {dfe_wire*cscale}
cw_dn1 dn1 vss {dfe_wire*cscale}
cw_dn1b dn1b vss {dfe_wire*cscale}
cw_dp0 dp0 vss {dfe_wire*cscale}
cw_dp0b dp0b vss {dfe_wire*cscale}
cw_dp1 dp1 vss {dfe_wire*cscale}
cw_dp1b dp1b vss {dfe_wire*cscale}
cw_e0 e0 vss {0.15f*cscale}
cw_e0b e0b vss {0.15f*cscale}
cw_e1 e1 vss {0.15f*cscale}
cw_e1b e1b vss {0.15f*cscale}
cw_gainn gainn vss {0.15f*cscale}
cw_gainp gainp vss {0.15f*cscale}
cw_mon mon vss {0.15f*cscale}
cw_mon_rt mon_rt vss {0.15f*cscale}
cw_monb monb vss {0.15f*cscale}
cw_pi_d pi_d vss {0.15f*cscale}
cw_pi_e pi_e vss {0.15f*cscale}
cw_pi_m pi_m vss {0.15f*cscale}
cw_sumn_e sumn_e vss {0.15f*cscale}
cw_sumn_o sumn_o vss {0.15f*cscale}
cw_sumn_x sumn_x vss {0.15f*cscale}
cw_sump_e sump_e vss {0.15f*cscale}
cw_sump_o sump_o vss {0.15f*cscale}
cw_sump_x sump_x vss {0.15f*cscale}
cw_vbn vbn vss {0.15f*cscale}
cw_vcm vcm vss {0.15f*cscale}
.ends rx_lane
