.subckt tx srcp srcn linep linen vss
* Plain values, because the far-end transmitter is not on this die and does not follow the corners.

* SOURCE RESISTANCE
rsp srcp padp 50
rsn srcn padn 50

* PAD
cpadp padp vss 150f
cpadn padn vss 150f

* LINE COUPLING
* The operating point charges these to the source level, so the sources must rest at the common level until the first bit.
ccp padp linep 100n
ccn padn linen 100n
.ends tx
