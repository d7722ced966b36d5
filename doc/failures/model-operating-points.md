# Front-end operating points at a CPU second each

The first DC characterisation of the front end read 108 operating points (tap 2 both ways, cal_en both signs, every h2 code, and fe_trim) and cost 63 CPU s at tt.

Newton does not converge on the seeded front end from scratch, even with 400 iterations allowed, so ngspice falls back to gmin stepping at every point. A DC sweep that starts each point from the last was no cheaper (83 CPU s), and at ss and ff it failed outright at some h2 codes with a time step too small on vbn.

The deck now sets `noopiter`, which goes straight to gmin stepping and halves the cost of a point, and reads 38 fresh operating points: both d2 states at every h2 code, cal_en at one code, and four fe_trim codes. Bench sources turn one swept level into the register bits of each bus. The input short moves no DC level, so the calibration levels are the mission levels with d2 = cal_sign, which the deck checks at h2 code 15 within 0.5 mV. The deck costs 10 to 21 CPU s over the corners.
