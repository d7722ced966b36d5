# Slicer offsets that moved with the time step

The characterisation found each slicer's offset by bisection on its DC input, reading the decision of one clock edge. The result for xlane.xdn0 under seed heron was −18.0 mV with a largest step of 2 ps, −15.8 mV at 0.5 ps, and −14.8 mV at both 0.25 ps and 0.1 ps. xlane.xdp0 moved by 3 mV the same way. With all seven slicers in one deck, the offsets differed again by up to 4 mV, and the run cost 67 CPU s.

The input pair integrates a small difference for a few picoseconds before the latch regenerates, and a coarse step loses part of it. Slicers that regenerate at different times also share one time step, which is why the joint deck was both slower and different.

Each slicer now runs alone with a largest step of 0.5 ps, which stays within 1 mV of the 0.1 ps result, and the bisection stops at 1 mV, which costs 5 to 9 CPU s a slicer. Note that the lane takes up to 2 ps, so its slicers may sit up to 3 mV from these offsets.
