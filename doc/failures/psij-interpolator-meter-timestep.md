# Supply-jitter bench: time step collapse with a meter on the ideal copy's interpolator alone

The two supply model copies of the data clock path drive a capacitor stand-in instead of the slicers, rx_dfe_select and rx_div. So that each of them still draws what the lane draws, its victim port must draw the lane's current less that of the ideal copy's interpolator and clock buffer alone. The first deck put the ideal copy's interpolator and clock buffer behind their own meter and its loads beside the meter on the ideal source, and one current-controlled source of gain -1 sensed that meter at each copy. At ss the time step fell to about 0.02 ps just after time 0, and the run covered 1.9 ps in 10 CPU minutes.

Short runs to 60 ps at ss placed it. With the loads behind the same meter, or with the in-phase copy's source on that meter removed, the run reached 56 ps within 100 CPU s. The cause in the solver was not found.

The meter now carries the whole ideal copy, a second meter carries its loads, and each copy's victim port draws the lane's current, less the first meter's, plus the second's. That is the same current, and the run passes time 0 at its usual step.
