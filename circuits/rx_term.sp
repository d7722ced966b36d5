* rx_term: line termination and pad
.subckt rx_term padp padn vcm vss

* PAD AND ESD
cpadp padp vss {150f*cscale}
cpadn padn vss {150f*cscale}

* TERMINATION
rtp padp vcm {50*rscale}
rtn padn vcm {50*rscale}
.ends rx_term
