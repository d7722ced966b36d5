# rx_pi: a step of several weight bits bent the next edge

The first `pi` bench run at tt gave max_step_jump_ps = 4.92 against the 4 ps limit. The worst edges were falling ones at the steps where all four weight bits change (8 to 7, 24 to 23, 40 to 39, 56 to 55), and each of them first moved 2 ps the wrong way before the step arrived.

The weights change about 60 ps after `out` rises, which at tt is just when the mixing node makes its falling crossing (at ss it falls on the rising one). Each enable line's complement came one inverter later, so the slices that turned on or off were enabled on one side only for a few picoseconds. The bit-3 lines also carried 24 enable fins against 3 for bit 0, so the light bits moved first and the code passed through 0 or 15 on the way from 8 to 7.

Each enable polarity now has its own slave latch and an 8/6-fin driver, the slave latch pass gate has a 2-fin pmos, and idle gates load every line like bit 3. In a run of codes 9, 8, 7, 6 and back in the pi bench's set-up at a 3 ps time step, the largest change between consecutive edges is now 3.13 ps at tt, 3.17 ps at ss and 4.30 ps at ff, against 3.13, 4.31 and 5.50 ps with the complement lines matched but the loads unequal. Capacitors in place of the idle gates gave 4.53 ps at ff, because they scale with cscale and the gates do not. Cross-coupled inverters on each line pair gained nothing at ff, and idle inverters in place of the idle gates made the solver stop with a step too small.

What is left at ff is mostly the size of the mid-quadrant steps themselves (3.6 ps), not a glitch.
