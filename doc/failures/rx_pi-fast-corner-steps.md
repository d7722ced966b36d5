# rx_pi: code steps above 4 ps at the fast corners

This failure is not mended. The `pi` bench gives max_step_jump_ps = 5.38 at ff, 4.28 at ff with 0.665 V and 100 °C, and 6.06 at ff with rscale and cscale at 1.2, against 3.31 at tt and 3.33 at ss.

Two things add up. At ff the mid-quadrant steps are 3.8 ps (1.9 steps of 125 ps / 64), because the shaped drive edges and the mixing node are faster than at tt and the phase curve bows more (INL 9.7° against 5.5° at tt). On top of that, at the steps where all four weight bits change in the down direction (56 to 55, 40 to 39, 24 to 23, 8 to 7), a falling edge first moves 1.4 to 3 ps the wrong way. At fast devices the falling enable lines lead the rising ones by a picosecond or two, so for that time the slices leaving and the slices arriving are both off on the nmos side while the mixing node makes its falling crossing.

We tried a slower shaper (4.5 kΩ and 6 kΩ in place of 3 kΩ) and a larger mixing capacitor (13 fF), which took the ff mid-quadrant steps down by 0.4 ps at most and let the ss steps move the wrong way by up to 1.6 ps (runs of codes 9, 8, 7, 6 and back in the pi bench's set-up). Cross-coupled inverters on each pair of enable lines did not help. What is left to try is a linearised phase curve at ff (a shaper whose edge does not scale with rscale times cscale) and enable drivers that make each slice before they break the old one on the side that the crossing uses.
