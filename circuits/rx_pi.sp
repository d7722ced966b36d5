* rx_pi: quadrature phase interpolator, 64 codes per period

* STATIC FLOP
* Master transparent while ck is low, so q takes d on the rising edge of ck.
* Static latches keep the operating point defined when the clocks are still.
.subckt rx_pi_dff d ck ck_b q q_b vdd vss
Nmtn m ck_b d vss nmos_lvt l=20n nfin=1     $ minimum, clocked at 4 GHz at most
Nmtp m ck d vdd pmos_lvt l=20n nfin=1       $ minimum
Nmip m_b m vdd vdd pmos_lvt l=20n nfin=1    $ minimum
Nmin m_b m vss vss nmos_lvt l=20n nfin=1    $ minimum
Nmfp1 mp m_b vdd vdd pmos_lvt l=20n nfin=1  $ minimum keeper
Nmfp2 m ck_b mp vdd pmos_lvt l=20n nfin=1   $ minimum keeper
Nmfn2 m ck mn vss nmos_lvt l=20n nfin=1     $ minimum keeper
Nmfn1 mn m_b vss vss nmos_lvt l=20n nfin=1  $ minimum keeper
Nstn q_b ck m_b vss nmos_lvt l=20n nfin=1   $ minimum
Nstp q_b ck_b m_b vdd pmos_lvt l=20n nfin=1 $ minimum
Nsip q q_b vdd vdd pmos_lvt l=20n nfin=1    $ minimum, light static load
Nsin q q_b vss vss nmos_lvt l=20n nfin=1    $ minimum, light static load
Nsfp1 sp q vdd vdd pmos_lvt l=20n nfin=1    $ minimum keeper
Nsfp2 q_b ck sp vdd pmos_lvt l=20n nfin=1   $ minimum keeper
Nsfn2 q_b ck_b sn vss nmos_lvt l=20n nfin=1 $ minimum keeper
Nsfn1 sn q vss vss nmos_lvt l=20n nfin=1    $ minimum keeper
cm m vss {0.15f*cscale}
cmb m_b vss {0.15f*cscale}
cmp mp vss {0.15f*cscale}
cmn mn vss {0.15f*cscale}
csp sp vss {0.15f*cscale}
csn sn vss {0.15f*cscale}
.ends rx_pi_dff

* INVERTER
.subckt rx_pi_inv a y vdd vss fins=1
Np y a vdd vdd pmos_lvt l=20n nfin={fins}    $ minimum for logic, 2 on the enable lines
Nn y a vss vss nmos_lvt l=20n nfin={fins}    $ matches the pmos
.ends rx_pi_inv

* TRANSMISSION-GATE XOR
* y is a when b is low and a_b when b is high.
.subckt rx_pi_xor a a_b b b_b y vdd vss
Nn0 y b_b a vss nmos_lvt l=20n nfin=1        $ minimum, static path
Np0 y b a vdd pmos_lvt l=20n nfin=1          $ minimum, static path
Nn1 y b a_b vss nmos_lvt l=20n nfin=1        $ minimum, static path
Np1 y b_b a_b vdd pmos_lvt l=20n nfin=1      $ minimum, static path
.ends rx_pi_xor

* WEIGHTED SLICE
* The enable devices sit next to the mixing node, so a disabled slice
* isolates its input ramp from the node.
.subckt rx_pi_slice a y en en_b vdd vss weight=1
Npa up a vdd vdd pmos_lvt l=20n nfin={weight}    $ one fin per weight unit
Npe y en_b up vdd pmos_lvt l=20n nfin={2*weight} $ two fins per unit, so the pmos stack matches the nmos stack
Nne y en dn vss nmos_lvt l=20n nfin={weight}     $ one fin per weight unit
Nna dn a vss vss nmos_lvt l=20n nfin={weight}    $ one fin per weight unit
cup up vss {0.15f*cscale}
cdn dn vss {0.15f*cscale}
.ends rx_pi_slice

.subckt rx_pi cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd vss

* CODE INPUT BUFFERS
xin5 c5 code5_b vdd vss rx_pi_inv
xin4 c4 code4_b vdd vss rx_pi_inv
xin3 c3 code3_b vdd vss rx_pi_inv
xin2 c2 code2_b vdd vss rx_pi_inv
xin1 c1 code1_b vdd vss rx_pi_inv
xin0 c0 code0_b vdd vss rx_pi_inv

* DIVIDER
* A flop fed from its own complement halves out. div_clk times the code register.
xdiv div_b out mix_b div div_b vdd vss rx_pi_dff
xdck div_b div_clk vdd vss rx_pi_inv
xdckb div div_clk_b vdd vss rx_pi_inv

* CODE REGISTER
xreg5 code5_b div_clk div_clk_b reg5_b hold5 vdd vss rx_pi_dff
xreg4 code4_b div_clk div_clk_b reg4_b hold4 vdd vss rx_pi_dff
xreg3 code3_b div_clk div_clk_b reg3_b hold3 vdd vss rx_pi_dff
xreg2 code2_b div_clk div_clk_b reg2_b hold2 vdd vss rx_pi_dff
xreg1 code1_b div_clk div_clk_b reg1_b hold1 vdd vss rx_pi_dff
xreg0 code0_b div_clk div_clk_b reg0_b hold0 vdd vss rx_pi_dff
xrb5 reg5_b reg5 vdd vss rx_pi_inv
xrb4 reg4_b reg4 vdd vss rx_pi_inv
xrb3 reg3_b reg3 vdd vss rx_pi_inv
xrb2 reg2_b reg2 vdd vss rx_pi_inv
xrb1 reg1_b reg1 vdd vss rx_pi_inv
xrb0 reg0_b reg0 vdd vss rx_pi_inv

* QUADRANT DECODE
* The Q weight rises with the code in even quadrants and falls in odd ones,
* so a quadrant change only swaps the input of a bank that is leaving or
* reaching zero weight. The select still flips on the same clock edge as the
* last unit of weight, so a code step across a quadrant boundary can bend one
* output edge.
xflip3 reg3 reg3_b reg4 reg4_b flip3 vdd vss rx_pi_xor
xflip2 reg2 reg2_b reg4 reg4_b flip2 vdd vss rx_pi_xor
xflip1 reg1 reg1_b reg4 reg4_b flip1 vdd vss rx_pi_xor
xflip0 reg0 reg0_b reg4 reg4_b flip0 vdd vss rx_pi_xor
xflipi reg5 reg5_b reg4 reg4_b flip_i vdd vss rx_pi_xor

* ENABLE DRIVERS
* The enable gates sit on the mixing node and pick up its swing. Both
* polarities come from inverters of equal size, so the I and Q banks see the
* same disturbance.
xwb3 flip3 weight3_b vdd vss rx_pi_inv fins=2
xwb2 flip2 weight2_b vdd vss rx_pi_inv fins=2
xwb1 flip1 weight1_b vdd vss rx_pi_inv fins=2
xwb0 flip0 weight0_b vdd vss rx_pi_inv fins=2
xw3 weight3_b weight3 vdd vss rx_pi_inv fins=2
xw2 weight2_b weight2 vdd vss rx_pi_inv fins=2
xw1 weight1_b weight1 vdd vss rx_pi_inv fins=2
xw0 weight0_b weight0 vdd vss rx_pi_inv fins=2
xub reg4_b unit_q_b vdd vss rx_pi_inv fins=2
xu unit_q_b unit_q vdd vss rx_pi_inv fins=2
xsib flip_i select_i_b vdd vss rx_pi_inv
xsi select_i_b select_i vdd vss rx_pi_inv

* PHASE SELECT
Nsin0 phase_i select_i_b cki vss nmos_lvt l=20n nfin=1    $ minimum, drives one shaper gate
Nsip0 phase_i select_i cki vdd pmos_lvt l=20n nfin=1       $ matches the nmos half
Nsin1 phase_i select_i ckib vss nmos_lvt l=20n nfin=1      $ as the cki gate
Nsip1 phase_i select_i_b ckib vdd pmos_lvt l=20n nfin=1    $ as the cki gate
Nsqn0 phase_q reg5_b ckq vss nmos_lvt l=20n nfin=1        $ minimum, drives one shaper gate
Nsqp0 phase_q reg5 ckq vdd pmos_lvt l=20n nfin=1           $ matches the nmos half
Nsqn1 phase_q reg5 ckqb vss nmos_lvt l=20n nfin=1          $ as the ckq gate
Nsqp1 phase_q reg5_b ckqb vdd pmos_lvt l=20n nfin=1        $ as the ckq gate

* EDGE SHAPERS
* The series resistor and the bank gates stretch each edge to about 33 ps
* (10 to 90 %), as long as the 31 ps between I and Q, so both banks conduct
* together through most of the gap. Faster edges bend the phase curve, and
* slower ones lose the swing at ss.
Nship shape_i phase_i vdd vdd pmos_lvt l=20n nfin=2    $ sharp edge into the RC
Nshin shape_i phase_i vss vss nmos_lvt l=20n nfin=2    $ matches the pmos
Nshqp shape_q phase_q vdd vdd pmos_lvt l=20n nfin=2    $ as the I shaper
Nshqn shape_q phase_q vss vss nmos_lvt l=20n nfin=2    $ as the I shaper
rshi shape_i drive_i {3k*rscale}
rshq shape_q drive_q {3k*rscale}
cdri drive_i vss {1f*cscale}
cdrq drive_q vss {1f*cscale}

* I BANK
* The binary slices carry 0 to 15 units and the extra unit slice the sixteenth,
* so one bank can hold the whole weight at a quadrant boundary.
xi3 drive_i mix weight3_b weight3 vdd vss rx_pi_slice weight=8
xi2 drive_i mix weight2_b weight2 vdd vss rx_pi_slice weight=4
xi1 drive_i mix weight1_b weight1 vdd vss rx_pi_slice weight=2
xi0 drive_i mix weight0_b weight0 vdd vss rx_pi_slice weight=1
xiu drive_i mix unit_q_b unit_q vdd vss rx_pi_slice weight=1

* Q BANK
xq3 drive_q mix weight3 weight3_b vdd vss rx_pi_slice weight=8
xq2 drive_q mix weight2 weight2_b vdd vss rx_pi_slice weight=4
xq1 drive_q mix weight1 weight1_b vdd vss rx_pi_slice weight=2
xq0 drive_q mix weight0 weight0_b vdd vss rx_pi_slice weight=1
xqu drive_q mix unit_q unit_q_b vdd vss rx_pi_slice weight=1

* MIXING NODE
* The capacitor makes the node integrate the bank currents over the I-to-Q gap.
cmix mix vss {10f*cscale}

* OUTPUT BUFFER
* The first inverter is ac coupled and biased at its own threshold through
* rbias, so the mixing waveform is sliced at its mean and the duty cycle
* holds when the n/p ratio moves with the corner. Note that with the clocks
* still, mix_b rests at mid-rail, and out sits at 0.07 V at tt only because
* the two inverter thresholds differ slightly.
ccouple mix sense {5f*cscale}                    $ 12 times the inverter input
rbias mix_b sense {30k*rscale}                   $ 150 ps with ccouple, fast enough to follow a code step
Nob1p mix_b sense vdd vdd pmos_lvt l=20n nfin=2  $ light load on the slow node
Nob1n mix_b sense vss vss nmos_lvt l=20n nfin=2  $ matches the pmos
Nob2p out mix_b vdd vdd pmos_lvt l=20n nfin=4    $ drives rx_clkbuf and the divider
Nob2n out mix_b vss vss nmos_lvt l=20n nfin=4    $ matches the pmos for 50 % duty

* LOCAL WIRING
cw01 code5_b vss {0.15f*cscale}
cw02 code4_b vss {0.15f*cscale}
cw03 code3_b vss {0.15f*cscale}
cw04 code2_b vss {0.15f*cscale}
cw05 code1_b vss {0.15f*cscale}
cw06 code0_b vss {0.15f*cscale}
cw07 div_b vss {0.15f*cscale}
cw08 mix_b vss {0.15f*cscale}
cw09 div vss {0.15f*cscale}
cw10 div_clk vss {0.15f*cscale}
cw11 div_clk_b vss {0.15f*cscale}
cw12 reg5_b vss {0.15f*cscale}
cw13 hold5 vss {0.15f*cscale}
cw14 reg4_b vss {0.15f*cscale}
cw15 hold4 vss {0.15f*cscale}
cw16 reg3_b vss {0.15f*cscale}
cw17 hold3 vss {0.15f*cscale}
cw18 reg2_b vss {0.15f*cscale}
cw19 hold2 vss {0.15f*cscale}
cw20 reg1_b vss {0.15f*cscale}
cw21 hold1 vss {0.15f*cscale}
cw22 reg0_b vss {0.15f*cscale}
cw23 hold0 vss {0.15f*cscale}
cw24 reg5 vss {0.15f*cscale}
cw25 reg4 vss {0.15f*cscale}
cw26 reg3 vss {0.15f*cscale}
cw27 reg2 vss {0.15f*cscale}
cw28 reg1 vss {0.15f*cscale}
cw29 reg0 vss {0.15f*cscale}
cw30 flip3 vss {0.15f*cscale}
cw31 flip2 vss {0.15f*cscale}
cw32 flip1 vss {0.15f*cscale}
cw33 flip0 vss {0.15f*cscale}
cw34 flip_i vss {0.15f*cscale}
cw35 weight3_b vss {0.15f*cscale}
cw36 weight2_b vss {0.15f*cscale}
cw37 weight1_b vss {0.15f*cscale}
cw38 weight0_b vss {0.15f*cscale}
cw39 weight3 vss {0.15f*cscale}
cw40 weight2 vss {0.15f*cscale}
cw41 weight1 vss {0.15f*cscale}
cw42 weight0 vss {0.15f*cscale}
cw43 unit_q_b vss {0.15f*cscale}
cw44 unit_q vss {0.15f*cscale}
cw45 select_i_b vss {0.15f*cscale}
cw46 select_i vss {0.15f*cscale}
cw47 phase_i vss {0.15f*cscale}
cw48 phase_q vss {0.15f*cscale}
cw49 shape_i vss {0.15f*cscale}
cw50 shape_q vss {0.15f*cscale}
cw51 drive_i vss {0.15f*cscale}
cw52 drive_q vss {0.15f*cscale}
cw53 mix vss {0.15f*cscale}
cw54 sense vss {0.15f*cscale}
.ends rx_pi
