* THRESHOLD BIT
* tc follows the code bit and pulls upper up, tb is its complement and pulls lower down.
.subckt rx_slicer_bit t upper lower vdd vss r=20meg fins=1 cw=0.15f
N1 tb t vdd vdd pmos_lvt l=20n nfin={fins}       $ fins follow the leg conductance, so every leg loses the same share to the driver
N2 tb t vss vss nmos_lvt l=20n nfin={fins}       $ matches N1
N3 tc tb vdd vdd pmos_lvt l=20n nfin={fins}      $ as N1
N4 tc tb vss vss nmos_lvt l=20n nfin={fins}      $ matches N3
rup tc upper {r*rscale}
rdown tb lower {r*rscale}
cw1 tb vss {cw*cscale}
cw2 tc vss {cw*cscale}
.ends rx_slicer_bit

.subckt rx_slicer inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vbn vdd vss cw=0.15f
+ rleg=50k rup1=5.841k rup2=134.5k rlow1=7.511k rlow2=21.36k
* vbn is not used. The threshold DAC is resistive and needs no tail bias.
* cw is the wire load of each local net: 0.15 fF as estimated, and twice that where the
* layout stage doubles the wire loads of the DFE slicer block. rleg and the end resistors
* set the threshold DAC's step; the edge slicers take a coarser step for more range.

* STRONGARM
N1 tail clk vss vss nmos_lvt l=20n nfin=8       $ foot for the input and threshold pairs together
N2 xp inp tail vss nmos_lvt l=20n nfin=4        $ input pair, small to limit kickback on the summer
N3 xn inn tail vss nmos_lvt l=20n nfin=4        $ matches N2
N4 xp auxp tail vss nmos_lvt l=20n nfin=4       $ threshold pair, equal to N2, so the threshold is auxn - auxp
N5 xn auxn tail vss nmos_lvt l=20n nfin=4       $ matches N4
N6 op on xp vss nmos_lvt l=20n nfin=4           $ latch, as wide as the input pair
N7 on op xn vss nmos_lvt l=20n nfin=4           $ matches N6
N8 op on vdd vdd pmos_lvt l=20n nfin=2          $ latch, half the nmos
N9 on op vdd vdd pmos_lvt l=20n nfin=2          $ matches N8
N10 op clk vdd vdd pmos_lvt l=20n nfin=1        $ precharge, unit
N11 on clk vdd vdd pmos_lvt l=20n nfin=1        $ matches N10
N12 xp clk vdd vdd pmos_lvt l=20n nfin=2        $ precharge, xp within 2 mV of vdd by the next edge at ss
N13 xn clk vdd vdd pmos_lvt l=20n nfin=2        $ matches N12
N34 op clk on vdd pmos_lvt l=20n nfin=1         $ shorts op to on while clk is low, so the last decision leaves no imbalance

* SR LATCH
* Each output is pulled up straight from the StrongARM and pulled down through one
* inverter, so op and on see equal loads whatever the latch holds.
N14 set op vdd vdd pmos_lvt l=20n nfin=1        $ unit inverter keeps the load on op light
N15 set op vss vss nmos_lvt l=20n nfin=1        $ matches N14
N16 reset on vdd vdd pmos_lvt l=20n nfin=1      $ matches N14
N17 reset on vss vss nmos_lvt l=20n nfin=1      $ matches N14
N18 q op vdd vdd pmos_lvt l=20n nfin=4          $ drives q up, overrides the keeper 4 to 1
N19 q reset vss vss nmos_lvt l=20n nfin=3       $ drives q down, overrides the keeper 3 to 1
N20 qb on vdd vdd pmos_lvt l=20n nfin=4         $ matches N18
N21 qb set vss vss nmos_lvt l=20n nfin=3        $ matches N19
N22 q qb vdd vdd pmos_lvt l=20n nfin=1          $ keeper, unit
N23 q qb vss vss nmos_lvt l=20n nfin=1          $ keeper, unit
N24 qb q vdd vdd pmos_lvt l=20n nfin=1          $ keeper, unit
N25 qb q vss vss nmos_lvt l=20n nfin=1          $ keeper, unit

* THRESHOLD DAC
* At code 0 upper and lower both sit at 0.786 vdd, near the summer output common
* mode. Each code step raises upper and lowers lower by 2 mV (at 0.70 V), and the
* sign switches choose which of them reaches auxn. The step scales with vdd.
* Both nodes have a 4.6 kohm source resistance, so a full-scale step settles to
* 1 mV within about 2.5 ns at ss. The end resistors balance the legs and are
* trimmed by 0.2 % against the driver resistance, which would otherwise leave
* upper 0.45 mV above lower at code 0 and split the two signs by twice that.
xbit5 t5 upper lower vdd vss rx_slicer_bit r={rleg} fins=16 cw={cw}
xbit4 t4 upper lower vdd vss rx_slicer_bit r={2*rleg} fins=8 cw={cw}
xbit3 t3 upper lower vdd vss rx_slicer_bit r={4*rleg} fins=4 cw={cw}
xbit2 t2 upper lower vdd vss rx_slicer_bit r={8*rleg} fins=2 cw={cw}
xbit1 t1 upper lower vdd vss rx_slicer_bit r={16*rleg} cw={cw}
xbit0 t0 upper lower vdd vss rx_slicer_bit r={32*rleg} cw={cw}
rupper1 upper vdd {rup1*rscale}
rupper2 upper vss {rup2*rscale}
rlower1 lower vdd {rlow1*rscale}
rlower2 lower vss {rlow2*rscale}

* SIGN
N26 signb t6 vdd vdd pmos_lvt l=20n nfin=1      $ buffers the 10 kohm register line
N27 signb t6 vss vss nmos_lvt l=20n nfin=1      $ matches N26
N28 sign signb vdd vdd pmos_lvt l=20n nfin=4    $ drives four 8-fin switch gates
N29 sign signb vss vss nmos_lvt l=20n nfin=4    $ matches N28
N30 auxn sign upper vdd pmos_lvt l=20n nfin=8   $ no dc current, 4 fins would add 0.6 ns to the settling at ss
N31 auxp sign lower vdd pmos_lvt l=20n nfin=8   $ as N30
N32 auxp signb upper vdd pmos_lvt l=20n nfin=8  $ as N30
N33 auxn signb lower vdd pmos_lvt l=20n nfin=8  $ as N30
caux1 auxp vss {40f*cscale}                     $ kickback ripple near 2 mV, common to both
caux2 auxn vss {40f*cscale}                     $ matches caux1

* LOCAL NETS
cw1 tail vss {cw*cscale}
cw2 xp vss {cw*cscale}
cw3 xn vss {cw*cscale}
cw4 op vss {cw*cscale}
cw5 on vss {cw*cscale}
cw6 set vss {cw*cscale}
cw7 reset vss {cw*cscale}
cw8 upper vss {cw*cscale}
cw9 lower vss {cw*cscale}
cw10 sign vss {cw*cscale}
cw11 signb vss {cw*cscale}
cw12 auxp vss {cw*cscale}
cw13 auxn vss {cw*cscale}
.ends rx_slicer
