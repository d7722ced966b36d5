* rx_clkbuf: complementary clock driver
.subckt rx_clkbuf in clk clkb vdd vss

* SPLIT
* The pass gate stands in for the inverter of the other side, so both
* sides reach their final stage after one stage delay.
Nsp a in vdd vdd pmos_lvt l=20n nfin=3      $ fanout of about 4 into the final stage
Nsn a in vss vss nmos_lvt l=20n nfin=3      $ matches the pmos
Npn b vdd in vss nmos_lvt l=20n nfin=3      $ same drive as the inverter
Npp b vss in vdd pmos_lvt l=20n nfin=3      $ same drive as the inverter

* ALIGN
* Weak cross-coupled inverters pull the a and b crossings together. The b
* keeper fights in through the pass gate, so in needs a firm driver. The 4-fin
* output of rx_pi drives one buffer well, but three buffers on one rx_pi
* output held it near mid-rail.
Nkap b a vdd vdd pmos_lvt l=20n nfin=1      $ a third of the split stage
Nkan b a vss vss nmos_lvt l=20n nfin=1      $ a third of the split stage
Nkbp a b vdd vdd pmos_lvt l=20n nfin=1      $ a third of the split stage
Nkbn a b vss vss nmos_lvt l=20n nfin=1      $ a third of the split stage

* DRIVERS
Ndcp clk a vdd vdd pmos_lvt l=20n nfin=12   $ 10 ps edges into the data-copy load
Ndcn clk a vss vss nmos_lvt l=20n nfin=12   $ matches the pmos
Ndbp clkb b vdd vdd pmos_lvt l=20n nfin=12  $ same load as clk
Ndbn clkb b vss vss nmos_lvt l=20n nfin=12  $ matches the pmos

* LOCAL WIRING
cwa a vss {0.15f*cscale}
cwb b vss {0.15f*cscale}
.ends rx_clkbuf
