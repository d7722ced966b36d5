* STATIC LATCH
* Transmission-gate latch, transparent while ck is high, q is the inverted
* input, with a clocked keeper. Dynamic latches failed to find an operating
* point once two demuxes shared a netlist, so every node here is driven.
.subckt rx_demux_latch d ck ckb q vdd vss
N1 x ck d vss nmos_lvt l=20n nfin=1               $ input gate, unit
N2 x ckb d vdd pmos_lvt l=20n nfin=1              $ input gate, unit
N3 q x vdd vdd pmos_lvt l=20n nfin=1              $ next latch or 1 fF of logic, unit as an output has 200 ps to the capture
N4 q x vss vss nmos_lvt l=20n nfin=1              $ matches N3
N5 keep_p q vdd vdd pmos_lvt l=20n nfin=1         $ keeper, unit
N6 x ck keep_p vdd pmos_lvt l=20n nfin=1          $ keeper, unit
N7 x ckb keep_n vss nmos_lvt l=20n nfin=1         $ keeper, unit
N8 keep_n q vss vss nmos_lvt l=20n nfin=1         $ keeper, unit
cw1 x vss {0.15f*cscale}
cw2 keep_p vss {0.15f*cscale}
cw3 keep_n vss {0.15f*cscale}
.ends rx_demux_latch

.subckt rx_demux_inv a y vdd vss fins=1
N1 y a vdd vdd pmos_lvt l=20n nfin={fins}         $ unit for an output, 2 for the local clock of ten latches
N2 y a vss vss nmos_lvt l=20n nfin={fins}         $ matches N1
.ends rx_demux_inv

.subckt rx_demux din ck4 ck4b clk2g q0 q1 q2 q3 vdd vss

* 4 GHZ SPLIT
* Branch a samples din as ck4 falls, branch b as ck4 rises. Both move just
* after ck4 falls. The edges of clk2g follow the rises of ck4i, so they sample
* a and b at least 62.5 ps away from a change on either 4 GHz phase.
xa1 din ck4 ck4b a1 vdd vss rx_demux_latch
xa2 a1 ck4b ck4 a2 vdd vss rx_demux_latch
xb1 din ck4b ck4 b1 vdd vss rx_demux_latch
xb2 b1 ck4 ck4b b2 vdd vss rx_demux_latch
xb3 b2 ck4b ck4 b3 vdd vss rx_demux_latch

* 2 GHZ SPLIT
* The early triples sample as clk2g rises, the late pairs as it falls, and
* every output latch opens on the fall. The words then change half a clk2g
* period ahead of the logic's capture on the rise.
xclock clk2g clk2gb vdd vss rx_demux_inv fins=2
xal1 a2 clk2g clk2gb al1 vdd vss rx_demux_latch
xal2 al1 clk2gb clk2g q3 vdd vss rx_demux_latch
xae1 a2 clk2gb clk2g ae1 vdd vss rx_demux_latch
xae2 ae1 clk2g clk2gb ae2 vdd vss rx_demux_latch
xae3 ae2 clk2gb clk2g ae3 vdd vss rx_demux_latch
xbl1 b3 clk2g clk2gb bl1 vdd vss rx_demux_latch
xbl2 bl1 clk2gb clk2g bl2 vdd vss rx_demux_latch
xbe1 b3 clk2gb clk2g be1 vdd vss rx_demux_latch
xbe2 be1 clk2g clk2gb be2 vdd vss rx_demux_latch
xbe3 be2 clk2gb clk2g q0 vdd vss rx_demux_latch

* OUTPUTS
* q1 and q2 leave an odd number of latches and take an inverter. q0 and q3
* come straight from their latches.
xq1 ae3 q1 vdd vss rx_demux_inv
xq2 bl2 q2 vdd vss rx_demux_inv

* LOCAL NETS
cw1 a1 vss {0.15f*cscale}
cw2 a2 vss {0.15f*cscale}
cw3 b1 vss {0.15f*cscale}
cw4 b2 vss {0.15f*cscale}
cw5 b3 vss {0.15f*cscale}
cw6 clk2gb vss {0.15f*cscale}
cw7 al1 vss {0.15f*cscale}
cw8 ae1 vss {0.15f*cscale}
cw9 ae2 vss {0.15f*cscale}
cw10 ae3 vss {0.15f*cscale}
cw11 bl1 vss {0.15f*cscale}
cw12 bl2 vss {0.15f*cscale}
cw13 be1 vss {0.15f*cscale}
cw14 be2 vss {0.15f*cscale}
.ends rx_demux
