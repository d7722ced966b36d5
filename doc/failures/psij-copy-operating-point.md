# Supply-jitter bench: no operating point with a clock path copy on a supply model

The supply-jitter bench runs the seeded lane with three copies of its data clock path: one on an ideal supply and two on copies of the supply model (aggressors off, aggressors in phase). Every clocked node of each copy gets an `.ic` from the lane without shifts, as the lane's own clocked blocks do. The first run at ss spent more than 9 CPU minutes in dynamic gmin stepping and was stopped.

Runs of the same deck at ss, each stopped 2 ps after time 0, narrowed it down. The lane alone reached its operating point in 62 CPU s after gmin stepping, the lane with the ideal-supply copy in 125 s, and the lane with a supply model copy that draws the lane's current but powers no clock path in 201 s. With a clock path on that supply model copy, dynamic gmin stepping, true gmin stepping and source stepping all failed, with or without the `.ic` lines. Holding the copy's supply node through the operating point let it converge, in 216 s.

The bench now gives every lane and supply node that is not held a `.nodeset` from the operating point of the lane without shifts, and starts each supply model copy from the lane's own supply. The whole deck, lane and three copies, then converges without gmin stepping in 17 CPU s, and the lane's operating point is within 0.1 µV of the one that gmin stepping finds.
