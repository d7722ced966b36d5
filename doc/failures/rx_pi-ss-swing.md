# rx_pi: mixing node lost its swing at ss

The first edge shaping was 8 kΩ in series with the bank gates and 15 fF on the mixing node. At tt the phase step was even, but at ss the bank gates swung only from 0.13 V to 0.50 V, the mixing node from 0.30 V to 0.58 V, and `out` made runts that never reached the other rail.

The RC time constant grows by rscale times cscale (1.44) at ss while the slices lose drive, so a shaping that is just slow enough at tt filters the 8 GHz clock away at ss.

We cut the resistor to 3 kΩ and the mixing capacitor to 10 fF, so the bank gates swing from 0.05 V to 0.55 V at ss and `out` switches rail to rail at tt and ss. The price is a larger bow in the phase curve, about 2 ps of INL at tt.
