* rx_gain: fixed CML gain stage with a signed offset DAC

* DAC BIT
* gate follows bias while the code bit is high and sits at vss while it is low.
* The bit's own cascodes take its weight's current from inn (sign low) or inp.
* With two cascode fins per unit every drain sits at the same voltage, whatever
* the code.
.subckt rx_gain_bit t gate drain sign signb bias inp inn vdd vss fins=1
N1 tb t vdd vdd pmos_lvt l=20n nfin=1           $ buffers the 10 kohm register line
N2 tb t vss vss nmos_lvt l=20n nfin=1           $ matches N1
N3 gate tb bias vdd pmos_lvt l=20n nfin=1       $ passes the bias, no dc current
N4 gate tb vss vss nmos_lvt l=20n nfin=1        $ holds the weight off
N5 inn signb drain vss nmos_lvt l=20n nfin={fins} $ cascode, two fins a unit
N6 inp sign drain vss nmos_lvt l=20n nfin={fins}  $ matches N5
cw1 tb vss {0.15f*cscale}
.ends rx_gain_bit

.subckt rx_gain inp inn outp outn t6 t5 t4 t3 t2 t1 t0 vbn vdd vss

* LOADS
rlp vdd outp {150*rscale}
rln vdd outn {150*rscale}

* PAIR
N1 outn inp tail vss nmos_slvt l=20n nfin=200   $ gm near 14 mS at 1 mA, a gain of 2 into 150 ohm
N2 outp inn tail vss nmos_slvt l=20n nfin=200   $ matches N1

* TAIL
N3 tail vbn vss vss nmos_lvt l=20n nfin=176     $ 2 mA at 11.4 uA a fin, drain near 0.27 V

* DAC BIAS
* 23 uA from vbn is mirrored up by 3 into the 8-fin diode N7, 8.5 uA a fin as
* the first DAC had, so the pmos mirror keeps its headroom at ss. N7 sits below
* a cascode like those of the weights, so it has their drain voltage and the
* weights copy its current density at every corner. A 4-fin unit carries 34 uA,
* so that full scale cancels 4.5 sigma of the offset at the summer output at ss,
* the summer's own pair included.
N4 mirror vbn vss vss nmos_lvt l=20n nfin=2     $ 2 units of the tail bias
N5 mirror mirror vdd vdd pmos_lvt l=20n nfin=4  $ diode, 6 uA a fin
N6 dacbias mirror vdd vdd pmos_lvt l=20n nfin=12 $ 3 times N5
N7 replica dacbias vss vss nmos_lvt l=20n nfin=8 $ diode for the weights, 2 units
N18 dacbias vdd replica vss nmos_lvt l=20n nfin=4 $ replica of a weight cascode, 2 units

* SIGN
N8 signb t6 vdd vdd pmos_lvt l=20n nfin=1       $ buffers the 10 kohm register line
N9 signb t6 vss vss nmos_lvt l=20n nfin=1       $ matches N8
N10 sign signb vdd vdd pmos_lvt l=20n nfin=4    $ drives 126 cascode fins
N11 sign signb vss vss nmos_lvt l=20n nfin=4    $ matches N10

* OFFSET DAC
* The DAC sinks its current from inn for a positive code and from inp for a
* negative one, so it acts through the 100 ohm loads of the stage ahead and this
* stage's gain, and the pair is left balanced after a trim. Pulling on the
* 150 ohm loads here would need 2.9 mA for the same range and move the output
* common mode by half the trim. Full scale lowers the input common mode by
* about 110 mV instead.
xbit0 t0 gate0 drain0 sign signb dacbias inp inn vdd vss rx_gain_bit fins=2
xbit1 t1 gate1 drain1 sign signb dacbias inp inn vdd vss rx_gain_bit fins=4
xbit2 t2 gate2 drain2 sign signb dacbias inp inn vdd vss rx_gain_bit fins=8
xbit3 t3 gate3 drain3 sign signb dacbias inp inn vdd vss rx_gain_bit fins=16
xbit4 t4 gate4 drain4 sign signb dacbias inp inn vdd vss rx_gain_bit fins=32
xbit5 t5 gate5 drain5 sign signb dacbias inp inn vdd vss rx_gain_bit fins=64
N12 drain0 gate0 vss vss nmos_lvt l=20n nfin=4    $ unit, 34 uA at the DAC bias
N13 drain1 gate1 vss vss nmos_lvt l=20n nfin=8    $ 2 units
N14 drain2 gate2 vss vss nmos_lvt l=20n nfin=16   $ 4 units
N15 drain3 gate3 vss vss nmos_lvt l=20n nfin=32   $ 8 units
N16 drain4 gate4 vss vss nmos_lvt l=20n nfin=64   $ 16 units
N17 drain5 gate5 vss vss nmos_lvt l=20n nfin=128  $ 32 units

* LOCAL NETS
cw1 tail vss {0.15f*cscale}
cw2 mirror vss {0.15f*cscale}
cw3 dacbias vss {0.15f*cscale}
cw4 replica vss {0.15f*cscale}
cw5 drain0 vss {0.15f*cscale}
cw6 drain1 vss {0.15f*cscale}
cw7 drain2 vss {0.15f*cscale}
cw8 drain3 vss {0.15f*cscale}
cw9 drain4 vss {0.15f*cscale}
cw10 drain5 vss {0.15f*cscale}
cw11 sign vss {0.15f*cscale}
cw12 signb vss {0.15f*cscale}
cw13 gate0 vss {0.15f*cscale}
cw14 gate1 vss {0.15f*cscale}
cw15 gate2 vss {0.15f*cscale}
cw16 gate3 vss {0.15f*cscale}
cw17 gate4 vss {0.15f*cscale}
cw18 gate5 vss {0.15f*cscale}
.ends rx_gain
