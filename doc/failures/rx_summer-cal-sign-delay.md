# rx_summer: calibration sign slowed the tap-2 loop

Each tap-2 gate became an AND-OR-invert gate, so that `cal_en` can force it to either level for `cal_sign`. The static device that forces a gate low needs a partner in series with the d2 pull-up, and the first version used 12 fins there and kept the 3-fin calibration device in the pull-down stack. The summer_step testbench at ss then gave 11.4 ps from the d2 crossing to 90 % of the tap step, against 10.2 ps with the plain NAND gates.

The series devices carry no signal, so we widened them instead of the d2 devices, which would have loaded `rx_dfe_select`. With 36 fins at the supply (N43, N45) and 12 fins in the pull-down stacks (N26, N30) the same run gives 10.16 ps, and the load on d2 is unchanged at 0.31 fF.
