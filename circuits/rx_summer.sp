* CODE BIT
* on follows the code bit and steers its current into tap 2, off steers it into the dummy pair.
.subckt rx_summer_bit code on off vdd vss
N1 off code vdd vdd pmos_lvt l=20n nfin=1      $ buffers the 10 kohm register line
N2 off code vss vss nmos_lvt l=20n nfin=1      $ matches N1
N3 on off vdd vdd pmos_lvt l=20n nfin=1        $ static, drives two switch gates
N4 on off vss vss nmos_lvt l=20n nfin=1        $ matches N3
.ends rx_summer_bit

.subckt rx_summer inp inn d2 d2b h2c3 h2c2 h2c1 h2c0 cal_en cal_sign outp outn vbn vdd vss

* LOADS
* 360 ohm makes one DAC tail fin (11 uA at its 0.25 V drain) worth 4 mV at the output.
rloadp vdd outp {360*rscale}
rloadn vdd outn {360*rscale}

* MAIN PAIR
* Split tails with 300 ohm between the sources give a gain near 0.87 that
* stays within 10 % of linear up to 500 mVppd at the input.
N1 outn inp sourcep vss nmos_lvt l=20n nfin=48      $ low Vgs leaves the tail 0.18 V of drain
N2 outp inn sourcen vss nmos_lvt l=20n nfin=48      $ matches N1
N3 sourcep vbn vss vss nmos_lvt l=20n nfin=34       $ 355 uA at 10.4 uA a fin, drain near 0.18 V
N4 sourcen vbn vss vss nmos_lvt l=20n nfin=34       $ matches N3
rdegen sourcep sourcen {300*rscale}

* TAP 2
* The tap pair pulls its current from outp when d2 is high. The dummy pair takes
* the current of the bits that are off and splits it evenly, so the output common
* mode does not move with the code.
N5 outp gatep tap vss nmos_lvt l=20n nfin=16        $ wide, so tap sits near 0.29 V at code 15
N6 outn gaten tap vss nmos_lvt l=20n nfin=16        $ matches N5
N7 outp vdd dummy vss nmos_lvt l=20n nfin=16        $ as N5
N8 outn vdd dummy vss nmos_lvt l=20n nfin=16        $ matches N7

* TAP 2 DAC
N9 weight0 vbn vss vss nmos_lvt l=20n nfin=1        $ 1 unit, 4 mV
N10 weight1 vbn vss vss nmos_lvt l=20n nfin=2       $ 2 units
N11 weight2 vbn vss vss nmos_lvt l=20n nfin=4       $ 4 units
N12 weight3 vbn vss vss nmos_lvt l=20n nfin=8       $ 8 units
N13 tap on0 weight0 vss nmos_lvt l=20n nfin=4       $ switch, 25 mV drop at 1 unit
N14 tap on1 weight1 vss nmos_lvt l=20n nfin=4       $ switch, 2 fins a unit
N15 tap on2 weight2 vss nmos_lvt l=20n nfin=8       $ switch, 2 fins a unit
N16 tap on3 weight3 vss nmos_lvt l=20n nfin=16      $ switch, 2 fins a unit, 47 mV drop at 8 units
N17 dummy off0 weight0 vss nmos_lvt l=20n nfin=4    $ matches N13
N18 dummy off1 weight1 vss nmos_lvt l=20n nfin=4    $ matches N14
N19 dummy off2 weight2 vss nmos_lvt l=20n nfin=8    $ matches N15
N20 dummy off3 weight3 vss nmos_lvt l=20n nfin=16   $ matches N16
xbit0 h2c0 on0 off0 vdd vss rx_summer_bit
xbit1 h2c1 on1 off1 vdd vss rx_summer_bit
xbit2 h2c2 on2 off2 vdd vss rx_summer_bit
xbit3 h2c3 on3 off3 vdd vss rx_summer_bit

* CALIBRATION CONTROL
* lowp is cal_en and not cal_sign, lown is cal_en and cal_sign. Each forces its tap
* gate low under cal_en, while the other gate is pulled high, so the whole tap
* current flows in one device of the pair as in mission mode.
N21 calb cal_en vdd vdd pmos_lvt l=20n nfin=1       $ buffers the 10 kohm register line
N22 calb cal_en vss vss nmos_lvt l=20n nfin=1       $ matches N21
N31 signb cal_sign vdd vdd pmos_lvt l=20n nfin=1    $ buffers the 10 kohm register line
N32 signb cal_sign vss vss nmos_lvt l=20n nfin=1    $ matches N31
N33 sign signb vdd vdd pmos_lvt l=20n nfin=1        $ static
N34 sign signb vss vss nmos_lvt l=20n nfin=1        $ matches N33
N35 lowp_stack calb vdd vdd pmos_lvt l=20n nfin=1   $ static NOR of calb and sign
N36 lowp sign lowp_stack vdd pmos_lvt l=20n nfin=1  $ as N35
N37 lowp calb vss vss nmos_lvt l=20n nfin=1         $ as N35
N38 lowp sign vss vss nmos_lvt l=20n nfin=1         $ as N35
N39 lown_stack calb vdd vdd pmos_lvt l=20n nfin=1   $ static NOR of calb and signb
N40 lown signb lown_stack vdd pmos_lvt l=20n nfin=1 $ as N39
N41 lown calb vss vss nmos_lvt l=20n nfin=1         $ as N39
N42 lown signb vss vss nmos_lvt l=20n nfin=1        $ as N39

* TAP 2 GATES
* gatep = not (d2b and calb or lowp), gaten = not (d2 and calb or lown). Outside
* cal_en they follow d2 and d2b through one gate.
* The static devices in series with the d2 path (N43, N45 at the supply and N26, N30
* at ground) are wide, so the tap settles as fast as behind a plain NAND.
N43 highp lowp vdd vdd pmos_lvt l=20n nfin=36       $ on in mission mode, 12 times N23
N23 gatep d2b highp vdd pmos_lvt l=20n nfin=3       $ d2 path, fanout near 3 into the tap gate
N24 gatep calb highp vdd pmos_lvt l=20n nfin=3      $ matches N23
N25 gatep d2b stackp vss nmos_lvt l=20n nfin=3      $ as N23
N26 stackp calb vss vss nmos_lvt l=20n nfin=12      $ 4 times N25
N44 gatep lowp vss vss nmos_lvt l=20n nfin=1        $ static, small to keep gatep light
N45 highn lown vdd vdd pmos_lvt l=20n nfin=36       $ matches N43
N27 gaten d2 highn vdd pmos_lvt l=20n nfin=3        $ matches N23
N28 gaten calb highn vdd pmos_lvt l=20n nfin=3      $ matches N23
N29 gaten d2 stackn vss nmos_lvt l=20n nfin=3       $ matches N25
N30 stackn calb vss vss nmos_lvt l=20n nfin=12      $ matches N26
N46 gaten lown vss vss nmos_lvt l=20n nfin=1        $ matches N44

* LOCAL NETS
cw1 sourcep vss {0.15f*cscale}
cw2 sourcen vss {0.15f*cscale}
cw3 tap vss {0.15f*cscale}
cw4 dummy vss {0.15f*cscale}
cw5 weight0 vss {0.15f*cscale}
cw6 weight1 vss {0.15f*cscale}
cw7 weight2 vss {0.15f*cscale}
cw8 weight3 vss {0.15f*cscale}
cw9 calb vss {0.15f*cscale}
cw10 gatep vss {0.15f*cscale}
cw11 gaten vss {0.15f*cscale}
cw12 stackp vss {0.15f*cscale}
cw13 stackn vss {0.15f*cscale}
cw14 on0 vss {0.15f*cscale}
cw15 on1 vss {0.15f*cscale}
cw16 on2 vss {0.15f*cscale}
cw17 on3 vss {0.15f*cscale}
cw18 off0 vss {0.15f*cscale}
cw19 off1 vss {0.15f*cscale}
cw20 off2 vss {0.15f*cscale}
cw21 off3 vss {0.15f*cscale}
cw22 signb vss {0.15f*cscale}
cw23 sign vss {0.15f*cscale}
cw24 lowp vss {0.15f*cscale}
cw25 lown vss {0.15f*cscale}
cw26 lowp_stack vss {0.15f*cscale}
cw27 lown_stack vss {0.15f*cscale}
cw28 highp vss {0.15f*cscale}
cw29 highn vss {0.15f*cscale}
.ends rx_summer
