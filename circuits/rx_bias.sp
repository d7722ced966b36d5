* rx_bias: tail reference and termination common mode
.subckt rx_bias vdd vss vcm vbn

* REFERENCE
* The current is (vdd - Vgs)/R, so every CML swing I*R holds over rscale.
rref vdd vbn {5.9k*rscale}
Nref vbn vbn vss vss nmos_lvt l=20n nfin=4   $ unit diode, 50 uA at tt
cvbn vbn vss {1p*cscale}                     $ holds vbn against tail kickback

* COMMON MODE
* vcm sits one CML half-swing below vdd, where every CML output sits.
Ncm ncm vbn vss vss nmos_lvt l=20n nfin=8    $ 2x unit, 100 uA
rcm vdd ncm {1.4k*rscale}
rout ncm vcm {200*rscale}                    $ isolates the decap from the mirror drain
ccm vcm vss {2p*cscale}                      $ common-mode decap of the termination

cw1 ncm vss {0.15f*cscale}
.ends rx_bias
