raw reader check: a 10 ps ramp into 1 kOhm and 100 fF
v1 in 0 pwl(0 0 100p 0 110p {vdd} 1n {vdd})
r1 in out {1k*rscale}
c1 out 0 {100f*cscale}
.control
op
write op.raw
tran 1p 1n
write binary.raw v(in) v(out) i(v1)
set filetype=ascii
write ascii.raw v(in) v(out) i(v1)
.endc
