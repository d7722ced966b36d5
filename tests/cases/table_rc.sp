table reader check: 1 kOhm and 100 fF low pass
v1 in 0 dc 0 ac 1
r1 in out {1k*rscale}
c1 out 0 {100f*cscale}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 40g
let h = v(out)/v(in)
wrdata table.dat h
.endc
