* Bench quadrature clock source

* Each phase is a trapezoid from 0 to vdd with 25 ps edges behind 50 Ohm, close
* to what a CMOS clock spine delivers at 8 GHz. rx_pi shapes its own mixing
* ramps, so the source edge moves the fixed delay and not the phase steps.
* The vdd port is left open on purpose. The source is referenced to vss and
* swings to the vdd parameter, so it stays clean while the lane supply moves
* and the supply-induced jitter belongs to the lane alone.
.subckt clock_source cki ckib ckq ckqb vdd vss start=0 period=125p edge=25p

* SOURCES
vi si vss pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
vib sib vss pulse({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
vq sq vss pulse(0 {vdd} {start+period/4} {edge} {edge} {period/2-edge} {period})
vqb sqb vss pulse({vdd} 0 {start+period/4} {edge} {edge} {period/2-edge} {period})

* SOURCE IMPEDANCE
ri si cki {50*rscale}
rib sib ckib {50*rscale}
rq sq ckq {50*rscale}
rqb sqb ckqb {50*rscale}
.ends clock_source
