# rx_pi: code steps above 4 ps at the fast corners

With binary weights the `pi` bench gave max_step_jump_ps = 5.38 at ff, 4.28 at ff_hot_low and 6.06 at ff_rc_high, against 3.31 at tt and 3.33 at ss. This is mended by thermometer banks.

Two things added up. At ff the mid-quadrant steps were 3.7 ps (1.9 times 125 ps / 64), because at fast devices with passives at −20 % the shaped drive edges and the mixing node are faster than at tt and the phase curve bows more (INL 9.7° against 5.6° at tt). On top of that, at the steps where all four weight bits changed in the down direction (56 to 55, 40 to 39, 24 to 23, 8 to 7), a falling edge first moved 1.4 to 3 ps the wrong way. At fast devices the falling enable lines led the rising ones by a picosecond or two, so for that time the slices leaving and the slices arriving were both off on the nmos side while the mixing node made its falling crossing.

## Attempts with binary weights

1. A slower shaper (4.5 kΩ and 6 kΩ in place of 3 kΩ) took the ff mid-quadrant steps down by 0.4 ps at most, and at ss the steps moved the wrong way by up to 1.6 ps (codes 9, 8, 7, 6 and back).
2. A larger mixing capacitor (13 fF) did the same.
3. Cross-coupled inverters on each pair of enable lines did not help.

## Thermometer banks

Each bank now holds 16 unit slices. Fifteen follow a thermometer decode of the folded weight (line j is high when the weight is j or more) and the sixteenth is the unit slice that moves between banks at a quadrant boundary, so every code step moves exactly one slice. The decode is a row and column structure of NAND, NOR and AND-OR-INVERT gates between the master latches and one slave latch a slice. fold0 is now taken as fold2 ^ (gray1 ^ gray0), so the decode settles in seven gates, two fewer than the old fold chain to the slave latches. Each slice has its own enable pair, t from an inverter behind an always-on transmission gate and tb from an inverter behind the latch's output inverter, so both switch together and cross near mid-rail. Each half of the slice then turns the arriving bank on before it turns the leaving bank off. The interpolator grows from 448 to 728 devices.

The `pi` bench on the thermometer interpolator, one corner at a time while other benches ran (22 December 2026):

| Corner | max_step_jump_ps | Largest static step | INL | CPU s |
|---|---|---|---|---|
| tt | 3.20 | 2.72 ps | 5.25° | 209 |
| ss | 3.63 | 2.71 ps | 5.10° | 230 |
| ff | 3.80 | 3.58 ps | 9.45° | 358 |
| ff_rc_high | 3.21 | 2.77 ps | 5.67° | 357 (no paths deck) |
| ff_hot_low | 3.54 | 3.05 ps | 7.23° | 315 (no paths deck) |

The wrong-way moves are gone, and what is left at ff is the bow of the phase curve. At ss the first falling edge after a step overshoots by about 1.1 ps and the next one comes back. There the slave latches switch a slice about 110 ps after a rising crossing of the mixing node, 5 to 15 ps before the next one (codes 57 to 54 with the slice lines saved).

## Variants tried on the thermometer interpolator

1. A 13 fF mixing capacitor gave 3.69 ps at ff, with a largest static step of 3.39 ps and an INL of 8.5°. It was not kept for a gain of 0.1 ps.
2. Enable drivers of two fins gave 3.66 ps at ss, so the overshoot there does not come from the length of the enable edges.
3. Enable devices on the supply side of each slice, with the input devices next to the mixing node, left the dwell of a code without a settled edge at ss (a change showed too late) and one dwell unsettled at ff (its edges spread 0.73 ps).
4. A 2 fF drive-node capacitor gave 3.53 ps at ff (INL 8.2°), but at ss one dwell did not settle (its edges spread 0.63 ps, against 0.6).

The first thermometer interpolator is kept. At ff the sweep was also run at a 5 ps and a 2 ps largest step. The 5 ps run read 3.89 ps and a static step of 3.91 ps, and the 2 ps run read 3.76 ps and 3.62 ps, so the bench keeps 3 ps at ff and its CPU time there is over the 5-minute budget.
