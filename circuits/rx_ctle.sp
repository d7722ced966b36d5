* rx_ctle: source-degenerated CML equaliser with switched boost and input short
.subckt rx_ctle inp inn outp outn code2 code1 code0 cal_en vbn vdd vss

* LOADS
rlp vdd outp {100*rscale}
rln vdd outn {100*rscale}

* INPUT RESISTORS
rinp inp gp {200*rscale}
rinn inn gn {200*rscale}

* INPUT PAIR
N1 outn gp sp vss nmos_slvt l=20n nfin=180   $ gm near 15 mS at 1.5 mA, Vgs 0.32 V
N2 outp gn sn vss nmos_slvt l=20n nfin=180   $ matches N1

* SPLIT TAILS
N3 sp vbn vss vss nmos_lvt l=20n nfin=134    $ 1.5 mA at 11.2 uA a fin, drain near 0.24 V
N4 sn vbn vss vss nmos_lvt l=20n nfin=134    $ matches N3

* DEGENERATION
rdeg sp sn {850*rscale}
* No fixed capacitor: code 0 keeps only the parasitic boost, so it leaves a first post-cursor
* of over 20 mV at ss for the setting in which both DFE taps carry data.

* BOOST BANK
* The switch nodes are held at vss by the bias resistors, so a switch that is
* on sees the full supply as Vgs.
cb0p sp x0 {70f*cscale}                      $ 70 fF steps span 0 to 490 fF, the old 40 to 495 fF reach
cb0n sn y0 {70f*cscale}                      $ matches cb0p
N5 x0 bit0 y0 vss nmos_lvt l=20n nfin=52     $ 100 ohm on, branch zero near 45 GHz
rb0x x0 vss {50k*rscale}
rb0y y0 vss {50k*rscale}

cb1p sp x1 {140f*cscale}
cb1n sn y1 {140f*cscale}
N6 x1 bit1 y1 vss nmos_lvt l=20n nfin=104    $ twice N5 for twice the capacitance
rb1x x1 vss {50k*rscale}
rb1y y1 vss {50k*rscale}

cb2p sp x2 {280f*cscale}
cb2n sn y2 {280f*cscale}
N7 x2 bit2 y2 vss nmos_lvt l=20n nfin=208    $ twice N6
rb2x x2 vss {50k*rscale}
rb2y y2 vss {50k*rscale}

* INPUT SHORT
* The short sits behind the input resistors, because a short across the pads
* works only against the 50 ohm line and let a quarter of the line signal through.
* A PMOS keeps 0.56 V of Vsg at the termination common mode, where an NMOS would barely turn on.
N8 gp calb gn vdd pmos_slvt l=20n nfin=400   $ 20 ohm on against 400 ohm of input resistors, 4.5 fF off

* CONTROL BUFFERS
N9 calb cal_en vss vss nmos_lvt l=20n nfin=2    $ static input buffer, minimum size
N10 calb cal_en vdd vdd pmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N11 bit0b code0 vss vss nmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N12 bit0b code0 vdd vdd pmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N13 bit0 bit0b vss vss nmos_lvt l=20n nfin=2    $ static switch driver, minimum size
N14 bit0 bit0b vdd vdd pmos_lvt l=20n nfin=2    $ static switch driver, minimum size
N15 bit1b code1 vss vss nmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N16 bit1b code1 vdd vdd pmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N17 bit1 bit1b vss vss nmos_lvt l=20n nfin=2    $ static switch driver, minimum size
N18 bit1 bit1b vdd vdd pmos_lvt l=20n nfin=2    $ static switch driver, minimum size
N19 bit2b code2 vss vss nmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N20 bit2b code2 vdd vdd pmos_lvt l=20n nfin=2   $ static input buffer, minimum size
N21 bit2 bit2b vss vss nmos_lvt l=20n nfin=2    $ static switch driver, minimum size
N22 bit2 bit2b vdd vdd pmos_lvt l=20n nfin=2    $ static switch driver, minimum size

* LOCAL NETS
cw1 gp vss {0.15f*cscale}
cw2 gn vss {0.15f*cscale}
cw3 sp vss {0.15f*cscale}
cw4 sn vss {0.15f*cscale}
cw5 x0 vss {0.15f*cscale}
cw6 y0 vss {0.15f*cscale}
cw7 x1 vss {0.15f*cscale}
cw8 y1 vss {0.15f*cscale}
cw9 x2 vss {0.15f*cscale}
cw10 y2 vss {0.15f*cscale}
cw11 calb vss {0.15f*cscale}
cw12 bit0b vss {0.15f*cscale}
cw13 bit0 vss {0.15f*cscale}
cw14 bit1b vss {0.15f*cscale}
cw15 bit1 vss {0.15f*cscale}
cw16 bit2b vss {0.15f*cscale}
cw17 bit2 vss {0.15f*cscale}
.ends rx_ctle
