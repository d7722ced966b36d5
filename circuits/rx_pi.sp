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
cw_m m vss {0.15f*cscale}
cw_m_b m_b vss {0.15f*cscale}
cw_mp mp vss {0.15f*cscale}
cw_mn mn vss {0.15f*cscale}
cw_sp sp vss {0.15f*cscale}
cw_sn sn vss {0.15f*cscale}
.ends rx_pi_dff

* STATIC LATCH
* Transparent while ck is high, and q is the complement of d.
.subckt rx_pi_latch d ck ck_b q vdd vss
Ntn store ck d vss nmos_lvt l=20n nfin=1          $ minimum, clocked at 4 GHz
Ntp store ck_b d vdd pmos_lvt l=20n nfin=2        $ twice the nmos, so store rises as fast as it falls
Nop q store vdd vdd pmos_lvt l=20n nfin=1         $ minimum, drives one inverter or two gates
Non q store vss vss nmos_lvt l=20n nfin=1         $ matches the pmos
Nkp1 keep_up q vdd vdd pmos_lvt l=20n nfin=1      $ minimum keeper
Nkp2 store ck keep_up vdd pmos_lvt l=20n nfin=1   $ minimum keeper, on while shut
Nkn2 store ck_b keep_down vss nmos_lvt l=20n nfin=1 $ minimum keeper, on while shut
Nkn1 keep_down q vss vss nmos_lvt l=20n nfin=1    $ minimum keeper
cw_store store vss {0.15f*cscale}
cw_keep_up keep_up vss {0.15f*cscale}
cw_keep_down keep_down vss {0.15f*cscale}
.ends rx_pi_latch

* INVERTER
.subckt rx_pi_inv a y vdd vss fins=1
Np y a vdd vdd pmos_lvt l=20n nfin={fins}    $ minimum for logic, 2 on the enable and clock lines
Nn y a vss vss nmos_lvt l=20n nfin={fins}    $ matches the pmos
.ends rx_pi_inv

* NAND
.subckt rx_pi_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1      $ minimum, decode settles within half a divided cycle
Npb y b vdd vdd pmos_lvt l=20n nfin=1      $ minimum
Nna y a stack vss nmos_lvt l=20n nfin=1    $ minimum
Nnb stack b vss vss nmos_lvt l=20n nfin=1  $ minimum
cw_stack stack vss {0.15f*cscale}
.ends rx_pi_nand

* NOR
.subckt rx_pi_nor a b y vdd vss
Npa stack a vdd vdd pmos_lvt l=20n nfin=1  $ minimum
Npb y b stack vdd pmos_lvt l=20n nfin=1    $ minimum
Nna y a vss vss nmos_lvt l=20n nfin=1      $ minimum
Nnb y b vss vss nmos_lvt l=20n nfin=1      $ minimum
cw_stack stack vss {0.15f*cscale}
.ends rx_pi_nor

* AND-OR-INVERT
* y is low when a and b are both high or c is high.
.subckt rx_pi_aoi a b c y vdd vss
Npa push a vdd vdd pmos_lvt l=20n nfin=1   $ minimum
Npb push b vdd vdd pmos_lvt l=20n nfin=1   $ minimum
Npc y c push vdd pmos_lvt l=20n nfin=1     $ minimum
Nna y a pull vss nmos_lvt l=20n nfin=1     $ minimum
Nnb pull b vss vss nmos_lvt l=20n nfin=1   $ minimum
Nnc y c vss vss nmos_lvt l=20n nfin=1      $ minimum
cw_push push vss {0.15f*cscale}
cw_pull pull vss {0.15f*cscale}
.ends rx_pi_aoi

* MINORITY
* y is low when two or more inputs are high (an inverted majority).
.subckt rx_pi_minority a b c y vdd vss
Nna y a pull_ab vss nmos_lvt l=20n nfin=1     $ minimum, drives two select gates and one inverter
Nnb pull_ab b vss vss nmos_lvt l=20n nfin=1   $ minimum
Nnc y c pull_c vss nmos_lvt l=20n nfin=1      $ minimum
Nnca pull_c a vss vss nmos_lvt l=20n nfin=1   $ minimum
Nncb pull_c b vss vss nmos_lvt l=20n nfin=1   $ minimum
Npa y a push_ab vdd pmos_lvt l=20n nfin=1     $ mirror of the nmos network
Npb push_ab b vdd vdd pmos_lvt l=20n nfin=1   $ minimum
Npc y c push_c vdd pmos_lvt l=20n nfin=1      $ minimum
Npca push_c a vdd vdd pmos_lvt l=20n nfin=1   $ minimum
Npcb push_c b vdd vdd pmos_lvt l=20n nfin=1   $ minimum
cw_pull_ab pull_ab vss {0.15f*cscale}
cw_pull_c pull_c vss {0.15f*cscale}
cw_push_ab push_ab vss {0.15f*cscale}
cw_push_c push_c vss {0.15f*cscale}
.ends rx_pi_minority

* TRANSMISSION-GATE XOR
* y is a when b is low and a_b when b is high.
.subckt rx_pi_xor a a_b b b_b y vdd vss
Nn0 y b_b a vss nmos_lvt l=20n nfin=1        $ minimum, static path
Np0 y b a vdd pmos_lvt l=20n nfin=1          $ minimum, static path
Nn1 y b a_b vss nmos_lvt l=20n nfin=1        $ minimum, static path
Np1 y b_b a_b vdd pmos_lvt l=20n nfin=1      $ minimum, static path
.ends rx_pi_xor

* UNIT SLICE
* One sixteenth of the interpolator weight, in the I bank while g_b is high
* and in the Q bank while it is low. The slave latch moves it on the rising
* edge of ck. The enable devices sit next to the mixing node, so the bank
* that is off isolates its input ramp from the node.
* t and tb each come from an inverter two stages after store, so they switch
* together and cross near mid-rail, above the nmos threshold and below the
* pmos one. Each half of the slice therefore turns the arriving bank on
* before it turns the leaving bank off.
.subckt rx_pi_unit g_b ck ck_b drive_i drive_q mix vdd vss
Ntn store ck g_b vss nmos_lvt l=20n nfin=1          $ slave latch as rx_pi_latch
Ntp store ck_b g_b vdd pmos_lvt l=20n nfin=2        $ twice the nmos, so store rises as fast as it falls
Nop q store vdd vdd pmos_lvt l=20n nfin=1           $ minimum
Non q store vss vss nmos_lvt l=20n nfin=1           $ matches the pmos
Nkp1 keep_up q vdd vdd pmos_lvt l=20n nfin=1        $ minimum keeper
Nkp2 store ck keep_up vdd pmos_lvt l=20n nfin=1     $ minimum keeper, on while shut
Nkn2 store ck_b keep_down vss nmos_lvt l=20n nfin=1 $ minimum keeper, on while shut
Nkn1 keep_down q vss vss nmos_lvt l=20n nfin=1      $ minimum keeper
Ndn delayed vdd store vss nmos_lvt l=20n nfin=1     $ always on, stands in for the inverter that makes q
Ndp delayed vss store vdd pmos_lvt l=20n nfin=1     $ always on, with the nmos
Nbp tb q vdd vdd pmos_lvt l=20n nfin=1              $ minimum, drives 3 enable fins
Nbn tb q vss vss nmos_lvt l=20n nfin=1              $ matches the pmos
Nap t delayed vdd vdd pmos_lvt l=20n nfin=1         $ as tb
Nan t delayed vss vss nmos_lvt l=20n nfin=1         $ as tb
Nqpa up_q drive_q vdd vdd pmos_lvt l=20n nfin=1     $ one fin a unit, as every slice
Nqpe mix tb up_q vdd pmos_lvt l=20n nfin=2          $ two fins, so the pmos stack matches the nmos stack
Nqne mix t dn_q vss nmos_lvt l=20n nfin=1           $ one fin a unit
Nqna dn_q drive_q vss vss nmos_lvt l=20n nfin=1     $ one fin a unit
Nipa up_i drive_i vdd vdd pmos_lvt l=20n nfin=1     $ as the Q half
Nipe mix t up_i vdd pmos_lvt l=20n nfin=2           $ as the Q half
Nine mix tb dn_i vss nmos_lvt l=20n nfin=1          $ as the Q half
Nina dn_i drive_i vss vss nmos_lvt l=20n nfin=1     $ as the Q half
cw_store store vss {0.15f*cscale}
cw_q q vss {0.15f*cscale}
cw_keep_up keep_up vss {0.15f*cscale}
cw_keep_down keep_down vss {0.15f*cscale}
cw_delayed delayed vss {0.15f*cscale}
cw_t t vss {0.15f*cscale}
cw_tb tb vss {0.15f*cscale}
cw_up_q up_q vss {0.15f*cscale}
cw_dn_q dn_q vss {0.15f*cscale}
cw_up_i up_i vss {0.15f*cscale}
cw_dn_i dn_i vss {0.15f*cscale}
.ends rx_pi_unit

.subckt rx_pi cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd vss

* CODE INPUT BUFFERS
* c5..c0 is the Gray code of the binary code.
xin5 c5 code5_b vdd vss rx_pi_inv
xin4 c4 code4_b vdd vss rx_pi_inv
xin3 c3 code3_b vdd vss rx_pi_inv
xin2 c2 code2_b vdd vss rx_pi_inv
xin1 c1 code1_b vdd vss rx_pi_inv
xin0 c0 code0_b vdd vss rx_pi_inv

* DIVIDER
* A flop fed from its own complement halves out. div_clk times the code path.
xdiv div_b out mix_b div div_b vdd vss rx_pi_dff
xdck div_b div_clk vdd vss rx_pi_inv fins=2
xdckb div div_clk_b vdd vss rx_pi_inv fins=2

* FIRST FLOP
* The code comes from another clock domain. One Gray bit changes per step,
* so a flop that catches the change settles to the old or the new code.
xsync5 code5_b div_clk div_clk_b sync5_b sync5_hold vdd vss rx_pi_dff
xsync4 code4_b div_clk div_clk_b sync4_b sync4_hold vdd vss rx_pi_dff
xsync3 code3_b div_clk div_clk_b sync3_b sync3_hold vdd vss rx_pi_dff
xsync2 code2_b div_clk div_clk_b sync2_b sync2_hold vdd vss rx_pi_dff
xsync1 code1_b div_clk div_clk_b sync1_b sync1_hold vdd vss rx_pi_dff
xsync0 code0_b div_clk div_clk_b sync0_b sync0_hold vdd vss rx_pi_dff

* SECOND FLOP, MASTER LATCHES
* The second flop is split around the decode. Its master latches take the
* Gray code as div_clk falls, and the slave latches of the unit slices take
* the decoded lines, so a step moves its slice on the rising edge of div_clk.
xmaster5 sync5_b div_clk_b div_clk gray5 vdd vss rx_pi_latch
xmaster4 sync4_b div_clk_b div_clk gray4 vdd vss rx_pi_latch
xmaster3 sync3_b div_clk_b div_clk gray3 vdd vss rx_pi_latch
xmaster2 sync2_b div_clk_b div_clk gray2 vdd vss rx_pi_latch
xmaster1 sync1_b div_clk_b div_clk gray1 vdd vss rx_pi_latch
xmaster0 sync0_b div_clk_b div_clk gray0 vdd vss rx_pi_latch
xgray5 gray5 gray5_b vdd vss rx_pi_inv
xgray4 gray4 gray4_b vdd vss rx_pi_inv
xgray3 gray3 gray3_b vdd vss rx_pi_inv
xgray2 gray2 gray2_b vdd vss rx_pi_inv
xgray1 gray1 gray1_b vdd vss rx_pi_inv
xgray0 gray0 gray0_b vdd vss rx_pi_inv

* FOLD
* Binary bit k folded by b4 is the parity of gray3..grayk, so the Q weight
* needs no binary code. b5 is gray5 (Q polarity), b5 ^ b4 is gray4 (I
* polarity) and b4 is gray5 ^ gray4 (the unit slice that moves between
* banks at a quadrant boundary). fold0 takes gray1 ^ gray0 in parallel
* with fold2, so the decode settles well within the low half of div_clk.
xfold2 gray3 gray3_b gray2 gray2_b fold2 vdd vss rx_pi_xor
xfold2b fold2 fold2_b vdd vss rx_pi_inv
xfold2d fold2_b fold2_buf vdd vss rx_pi_inv
xlow gray1 gray1_b gray0 gray0_b low vdd vss rx_pi_xor
xlowb low low_b vdd vss rx_pi_inv
xlowd low_b low_buf vdd vss rx_pi_inv
xfold1 fold2_buf fold2_b gray1 gray1_b fold1 vdd vss rx_pi_xor
xfold1b fold1 fold1_b vdd vss rx_pi_inv
xfold1d fold1_b fold1_buf vdd vss rx_pi_inv
xfold0 fold2_buf fold2_b low_buf low_b fold0 vdd vss rx_pi_xor
xfold0b fold0 fold0_b vdd vss rx_pi_inv
xunit gray5 gray5_b gray4 gray4_b unit_early vdd vss rx_pi_xor
xunitb unit_early unit_early_b vdd vss rx_pi_inv

* THERMOMETER DECODE
* Line j is high when the folded weight is j or more (j = 1 to 15), so one
* line changes at each step. The upper pair of folded bits gives the rows
* (one or more, two or more and three or more fours) and the lower pair the
* columns. Every line enters its slave latch as its complement.
xrow1 gray3_b fold2_b row1 vdd vss rx_pi_nand
xrow3 gray3_b fold2_b row3 vdd vss rx_pi_nor
xrow3b row3 row3_b vdd vss rx_pi_inv
xrow1b row1 row1_b vdd vss rx_pi_inv
xcolumn1 fold1_b fold0_b column1 vdd vss rx_pi_nand
xcolumn3 fold1_b fold0_b column3 vdd vss rx_pi_nor
xline1 row1 column1 line1_b vdd vss rx_pi_nor
xline2 row1 fold1_buf line2_b vdd vss rx_pi_nor
xline3 row1 column3 line3_b vdd vss rx_pi_nor
xline5 row1 column1 gray3 line5_b vdd vss rx_pi_aoi
xline6 row1 fold1_buf gray3 line6_b vdd vss rx_pi_aoi
xline7 row1 column3 gray3 line7_b vdd vss rx_pi_aoi
xline9 gray3 column1 row3 line9_b vdd vss rx_pi_aoi
xline10 gray3 fold1_buf row3 line10_b vdd vss rx_pi_aoi
xline11 gray3 column3 row3 line11_b vdd vss rx_pi_aoi
xline13 row3 column1 line13_b vdd vss rx_pi_nand
xline14 row3 fold1_buf line14_b vdd vss rx_pi_nand
xline15 row3 column3 line15_b vdd vss rx_pi_nand

* POLARITY LATCHES
xslave4 gray4 div_clk div_clk_b gray4_slave_b vdd vss rx_pi_latch
xslave5 gray5 div_clk div_clk_b gray5_slave_b vdd vss rx_pi_latch
xlate4 gray4_slave_b div_clk_b div_clk gray4_late vdd vss rx_pi_latch
xlate5 gray5_slave_b div_clk_b div_clk gray5_late vdd vss rx_pi_latch

* BANK POLARITY
* A bank's polarity flips in the same step as its unit slice moves to the
* other bank, and it may flip only while the bank carries no weight. The
* unit slice moves with the weights on the rising edge of div_clk. The
* polarity takes the new code from the master latches half a cycle earlier
* when its bank leaves zero weight, and from the late latches half a cycle
* later when its bank reaches zero. With gray5 low, the I bank reaches zero
* as gray4 rises (code 15 to 16), so the polarity is gray4 and gray4_late,
* and with gray5 high it is gray4 or gray4_late. gray5 never changes while
* the two disagree, so the select input of the majority makes no glitch.
xpolarity_i gray4 gray4_late gray5 select_i_b vdd vss rx_pi_minority
xpolarity_q gray5 gray5_late gray4_b select_q_b vdd vss rx_pi_minority

xsi select_i_b select_i vdd vss rx_pi_inv
xsq select_q_b select_q vdd vss rx_pi_inv

* PHASE SELECT
Nsin0 phase_i select_i_b cki vss nmos_lvt l=20n nfin=1    $ minimum, drives one shaper gate
Nsip0 phase_i select_i cki vdd pmos_lvt l=20n nfin=1       $ matches the nmos half
Nsin1 phase_i select_i ckib vss nmos_lvt l=20n nfin=1      $ as the cki gate
Nsip1 phase_i select_i_b ckib vdd pmos_lvt l=20n nfin=1    $ as the cki gate
Nsqn0 phase_q select_q_b ckq vss nmos_lvt l=20n nfin=1    $ minimum, drives one shaper gate
Nsqp0 phase_q select_q ckq vdd pmos_lvt l=20n nfin=1       $ matches the nmos half
Nsqn1 phase_q select_q ckqb vss nmos_lvt l=20n nfin=1      $ as the ckq gate
Nsqp1 phase_q select_q_b ckqb vdd pmos_lvt l=20n nfin=1    $ as the ckq gate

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

* UNIT SLICES
* Fifteen slices follow the thermometer lines and the sixteenth moves at the
* quadrant boundaries, so one bank can hold the whole weight there.
xunit1 line1_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit2 line2_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit3 line3_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit4 row1_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit5 line5_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit6 line6_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit7 line7_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit8 gray3_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit9 line9_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit10 line10_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit11 line11_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit12 row3_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit13 line13_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit14 line14_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit15 line15_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit
xunit16 unit_early_b div_clk div_clk_b drive_i drive_q mix vdd vss rx_pi_unit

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
cw12 sync5_b vss {0.15f*cscale}
cw13 sync5_hold vss {0.15f*cscale}
cw14 sync4_b vss {0.15f*cscale}
cw15 sync4_hold vss {0.15f*cscale}
cw16 sync3_b vss {0.15f*cscale}
cw17 sync3_hold vss {0.15f*cscale}
cw18 sync2_b vss {0.15f*cscale}
cw19 sync2_hold vss {0.15f*cscale}
cw20 sync1_b vss {0.15f*cscale}
cw21 sync1_hold vss {0.15f*cscale}
cw22 sync0_b vss {0.15f*cscale}
cw23 sync0_hold vss {0.15f*cscale}
cw24 gray5 vss {0.15f*cscale}
cw25 gray4 vss {0.15f*cscale}
cw26 gray3 vss {0.15f*cscale}
cw27 gray2 vss {0.15f*cscale}
cw28 gray1 vss {0.15f*cscale}
cw29 gray0 vss {0.15f*cscale}
cw30 gray5_b vss {0.15f*cscale}
cw31 gray4_b vss {0.15f*cscale}
cw32 gray3_b vss {0.15f*cscale}
cw33 gray2_b vss {0.15f*cscale}
cw34 gray1_b vss {0.15f*cscale}
cw35 gray0_b vss {0.15f*cscale}
cw36 fold2 vss {0.15f*cscale}
cw37 fold2_b vss {0.15f*cscale}
cw38 fold2_buf vss {0.15f*cscale}
cw39 low vss {0.15f*cscale}
cw40 low_b vss {0.15f*cscale}
cw41 low_buf vss {0.15f*cscale}
cw42 fold1 vss {0.15f*cscale}
cw43 fold1_b vss {0.15f*cscale}
cw44 fold1_buf vss {0.15f*cscale}
cw45 fold0 vss {0.15f*cscale}
cw46 fold0_b vss {0.15f*cscale}
cw47 unit_early vss {0.15f*cscale}
cw48 unit_early_b vss {0.15f*cscale}
cw49 row1 vss {0.15f*cscale}
cw50 row1_b vss {0.15f*cscale}
cw51 row3 vss {0.15f*cscale}
cw52 row3_b vss {0.15f*cscale}
cw53 column1 vss {0.15f*cscale}
cw54 column3 vss {0.15f*cscale}
cw55 line1_b vss {0.15f*cscale}
cw56 line2_b vss {0.15f*cscale}
cw57 line3_b vss {0.15f*cscale}
cw58 line5_b vss {0.15f*cscale}
cw59 line6_b vss {0.15f*cscale}
cw60 line7_b vss {0.15f*cscale}
cw61 line9_b vss {0.15f*cscale}
cw62 line10_b vss {0.15f*cscale}
cw63 line11_b vss {0.15f*cscale}
cw64 line13_b vss {0.15f*cscale}
cw65 line14_b vss {0.15f*cscale}
cw66 line15_b vss {0.15f*cscale}
cw67 gray4_slave_b vss {0.15f*cscale}
cw68 gray5_slave_b vss {0.15f*cscale}
cw69 gray4_late vss {0.15f*cscale}
cw70 gray5_late vss {0.15f*cscale}
cw71 select_i_b vss {0.15f*cscale}
cw72 select_q_b vss {0.15f*cscale}
cw73 select_i vss {0.15f*cscale}
cw74 select_q vss {0.15f*cscale}
cw75 phase_i vss {0.15f*cscale}
cw76 phase_q vss {0.15f*cscale}
cw77 shape_i vss {0.15f*cscale}
cw78 shape_q vss {0.15f*cscale}
cw79 drive_i vss {0.15f*cscale}
cw80 drive_q vss {0.15f*cscale}
cw81 mix vss {0.15f*cscale}
cw82 sense vss {0.15f*cscale}
.ends rx_pi
