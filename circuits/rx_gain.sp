* rx_gain: fixed CML gain stage
.subckt rx_gain inp inn outp outn vbn vdd vss

* LOADS
rlp vdd outp {150*rscale}
rln vdd outn {150*rscale}

* PAIR
N1 outn inp tail vss nmos_slvt l=20n nfin=200   $ gm near 14 mS at 1 mA, a gain of 2 into 150 ohm
N2 outp inn tail vss nmos_slvt l=20n nfin=200   $ matches N1

* TAIL
N3 tail vbn vss vss nmos_lvt l=20n nfin=176     $ 2 mA at 11.4 uA a fin, drain near 0.27 V

* LOCAL NETS
cw1 tail vss {0.15f*cscale}
.ends rx_gain
