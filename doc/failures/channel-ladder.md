# Channel ladder reflected once shortened

A short RLGC ladder per trace, with skin R-L branches in series, dielectric G-C branches in shunt and the bulk delay in a T line behind it, missed the distributed line badly. In the Python ABCD model the backplane trace was 2.8 dB off at 8 GHz with one section (S11 of 0.58), and still 0.19 dB off with eight.
With a whole trace's R and G in a few picoseconds of ladder, R is far from G·Z0² in each section, and the skin inductance and the dielectric's excess capacitance become large lumped reactances. Every section then reflects and disperses.
We now use balanced T-sections, whose shunt admittance is the series impedance over Z0², fitted as a whole to the line's propagation. A section is then matched to third order in its loss.
Two sections on the backplane and one per card keep the pulse within 0.6 % of the distributed line's peak.
