* Supply model of the 8-lane die: on-die mesh and decap, package decap, board decap and regulator

* NOMINAL VALUES
* Lk and the ESR follow from the others: Lk*Ck = L1*Cc puts the package decap's series
* resonance on the die-package anti-resonance, and the ESR damps that branch critically.
.param pdn_csite = 200p                            $ on-die decap per lane site, Cc = 1.6 nF
.param pdn_rsite = 80m                             $ its series resistance, corner near 10 GHz
.param pdn_rmesh = 20m                             $ top-metal straps between neighbouring sites
.param pdn_lmesh = 15p
.param pdn_l1 = 250p                               $ bumps, package planes and board leads to Cp
.param pdn_r1 = 40m
.param pdn_ck = 3.2n                               $ package decap, twice Cc
.param pdn_lk = {pdn_l1*8*pdn_csite/pdn_ck}
.param pdn_esr = {2*sqrt(pdn_lk/pdn_ck)}
.param pdn_cp = 10u                                $ board decap
.param pdn_rp = 2m
.param pdn_rreg = 5m                               $ regulator output and sense lead
.param pdn_stagger = 15.625p                       $ one 8 GHz period over eight lanes

* SUPPLY MODEL
* Ports: vdd_lane (the victim lane's vdd pin), vss_lane (ideal die ground, tie it to 0),
* vdd_reg (the regulator, a source of {vdd} to 0 outside).
* Parameters:
*   prebias        mean clocked current of one lane, drawn at every site until the clocks start
*   prebias_start  time at which the pre-bias starts to ramp off (the first bench clock edge)
*   prebias_ramp   duration of that ramp
*   aggressors     1 lets the seven other sites copy the victim's current, 0 turns them off
*   in_phase       1 makes the copies simultaneous instead of staggered by k*15.625 ps
*   package_decap  0 removes Ck
* The victim's current is sensed by vsense (i(v.<instance>.vsense), positive into the lane).
.subckt supply_model vdd_lane vss_lane vdd_reg
+ params: prebias=8.75m prebias_start=1n prebias_ramp=100p aggressors=1 in_phase=0 package_decap=1

* VICTIM
* The lane sits at site 4 so that it has neighbours on both sides.
vsense site4 vdd_lane 0

* MESH
rmesh12 site1 mesh12 {pdn_rmesh*rscale}
lmesh12 mesh12 site2 {pdn_lmesh}
rmesh23 site2 mesh23 {pdn_rmesh*rscale}
lmesh23 mesh23 site3 {pdn_lmesh}
rmesh34 site3 mesh34 {pdn_rmesh*rscale}
lmesh34 mesh34 site4 {pdn_lmesh}
rmesh45 site4 mesh45 {pdn_rmesh*rscale}
lmesh45 mesh45 site5 {pdn_lmesh}
rmesh56 site5 mesh56 {pdn_rmesh*rscale}
lmesh56 mesh56 site6 {pdn_lmesh}
rmesh67 site6 mesh67 {pdn_rmesh*rscale}
lmesh67 mesh67 site7 {pdn_lmesh}
rmesh78 site7 mesh78 {pdn_rmesh*rscale}
lmesh78 mesh78 site8 {pdn_lmesh}

* ON-DIE DECAP
cdie1 site1 decap1 {pdn_csite*cscale}
rdie1 decap1 vss_lane {pdn_rsite*rscale}
cdie2 site2 decap2 {pdn_csite*cscale}
rdie2 decap2 vss_lane {pdn_rsite*rscale}
cdie3 site3 decap3 {pdn_csite*cscale}
rdie3 decap3 vss_lane {pdn_rsite*rscale}
cdie4 site4 decap4 {pdn_csite*cscale}
rdie4 decap4 vss_lane {pdn_rsite*rscale}
cdie5 site5 decap5 {pdn_csite*cscale}
rdie5 decap5 vss_lane {pdn_rsite*rscale}
cdie6 site6 decap6 {pdn_csite*cscale}
rdie6 decap6 vss_lane {pdn_rsite*rscale}
cdie7 site7 decap7 {pdn_csite*cscale}
rdie7 decap7 vss_lane {pdn_rsite*rscale}
cdie8 site8 decap8 {pdn_csite*cscale}
rdie8 decap8 vss_lane {pdn_rsite*rscale}

* SUPPLY PATH
* L1 is split into eight equal shares, one for the bumps of each lane site. The sites then swing
* together at Fa and the mesh carries none of the resonant current.
rsupply1 site1 lead1 {8*pdn_r1}
lsupply1 lead1 board {8*pdn_l1}
rsupply2 site2 lead2 {8*pdn_r1}
lsupply2 lead2 board {8*pdn_l1}
rsupply3 site3 lead3 {8*pdn_r1}
lsupply3 lead3 board {8*pdn_l1}
rsupply4 site4 lead4 {8*pdn_r1}
lsupply4 lead4 board {8*pdn_l1}
rsupply5 site5 lead5 {8*pdn_r1}
lsupply5 lead5 board {8*pdn_l1}
rsupply6 site6 lead6 {8*pdn_r1}
lsupply6 lead6 board {8*pdn_l1}
rsupply7 site7 lead7 {8*pdn_r1}
lsupply7 lead7 board {8*pdn_l1}
rsupply8 site8 lead8 {8*pdn_r1}
lsupply8 lead8 board {8*pdn_l1}

* PACKAGE DECAP
* Eight capacitors of Ck/8, one beside each site, on the die side of L1.
lpkg1 site1 pkg1 {8*pdn_lk}
rpkg1 pkg1 esr1 {8*pdn_esr}
cpkg1 esr1 vss_lane {package_decap*pdn_ck/8}
lpkg2 site2 pkg2 {8*pdn_lk}
rpkg2 pkg2 esr2 {8*pdn_esr}
cpkg2 esr2 vss_lane {package_decap*pdn_ck/8}
lpkg3 site3 pkg3 {8*pdn_lk}
rpkg3 pkg3 esr3 {8*pdn_esr}
cpkg3 esr3 vss_lane {package_decap*pdn_ck/8}
lpkg4 site4 pkg4 {8*pdn_lk}
rpkg4 pkg4 esr4 {8*pdn_esr}
cpkg4 esr4 vss_lane {package_decap*pdn_ck/8}
lpkg5 site5 pkg5 {8*pdn_lk}
rpkg5 pkg5 esr5 {8*pdn_esr}
cpkg5 esr5 vss_lane {package_decap*pdn_ck/8}
lpkg6 site6 pkg6 {8*pdn_lk}
rpkg6 pkg6 esr6 {8*pdn_esr}
cpkg6 esr6 vss_lane {package_decap*pdn_ck/8}
lpkg7 site7 pkg7 {8*pdn_lk}
rpkg7 pkg7 esr7 {8*pdn_esr}
cpkg7 esr7 vss_lane {package_decap*pdn_ck/8}
lpkg8 site8 pkg8 {8*pdn_lk}
rpkg8 pkg8 esr8 {8*pdn_esr}
cpkg8 esr8 vss_lane {package_decap*pdn_ck/8}

* BOARD AND REGULATOR
cboard board boardesr {pdn_cp}
rboard boardesr vss_lane {pdn_rp}
rregulator board vdd_reg {pdn_rreg}

* PRE-BIAS
* The operating point holds only the CML currents. These sources carry the clocked current
* until the clocks start, so that the start does not ring the die at Fa through the counted bits.
iprebias1 site1 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias2 site2 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias3 site3 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias4 site4 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias5 site5 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias6 site6 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias7 site7 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)
iprebias8 site8 vss_lane pwl(0 {prebias} {prebias_start} {prebias} {prebias_start+prebias_ramp} 0)

* AGGRESSORS
* The victim's current, 1 V per A at tap, runs down matched lossless lines, so each copy is
* delayed without reflection. Aggressor k is delayed by k*15.625 ps and draws at the k-th
* site other than the victim's. rel=10 stops each line from setting a breakpoint at every slope
* change of a transistor lane's current, which collapsed the time step within 100 ps.
hcopy tap vss_lane vsense 1
tdelay1 tap vss_lane far1 vss_lane z0=50 td={1*pdn_stagger} rel=10
tdelay2 tap vss_lane far2 vss_lane z0=50 td={2*pdn_stagger} rel=10
tdelay3 tap vss_lane far3 vss_lane z0=50 td={3*pdn_stagger} rel=10
tdelay4 tap vss_lane far4 vss_lane z0=50 td={4*pdn_stagger} rel=10
tdelay5 tap vss_lane far5 vss_lane z0=50 td={5*pdn_stagger} rel=10
tdelay6 tap vss_lane far6 vss_lane z0=50 td={6*pdn_stagger} rel=10
tdelay7 tap vss_lane far7 vss_lane z0=50 td={7*pdn_stagger} rel=10
rmatch1 far1 vss_lane 50
rmatch2 far2 vss_lane 50
rmatch3 far3 vss_lane 50
rmatch4 far4 vss_lane 50
rmatch5 far5 vss_lane 50
rmatch6 far6 vss_lane 50
rmatch7 far7 vss_lane 50
gstagger1 site1 vss_lane far1 vss_lane {aggressors*(1-in_phase)}
gstagger2 site2 vss_lane far2 vss_lane {aggressors*(1-in_phase)}
gstagger3 site3 vss_lane far3 vss_lane {aggressors*(1-in_phase)}
gstagger4 site5 vss_lane far4 vss_lane {aggressors*(1-in_phase)}
gstagger5 site6 vss_lane far5 vss_lane {aggressors*(1-in_phase)}
gstagger6 site7 vss_lane far6 vss_lane {aggressors*(1-in_phase)}
gstagger7 site8 vss_lane far7 vss_lane {aggressors*(1-in_phase)}
ginphase1 site1 vss_lane tap vss_lane {aggressors*in_phase}
ginphase2 site2 vss_lane tap vss_lane {aggressors*in_phase}
ginphase3 site3 vss_lane tap vss_lane {aggressors*in_phase}
ginphase4 site5 vss_lane tap vss_lane {aggressors*in_phase}
ginphase5 site6 vss_lane tap vss_lane {aggressors*in_phase}
ginphase6 site7 vss_lane tap vss_lane {aggressors*in_phase}
ginphase7 site8 vss_lane tap vss_lane {aggressors*in_phase}
.ends supply_model
