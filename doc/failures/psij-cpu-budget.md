# Supply-jitter run over the lane-length CPU budget

The project's budget for a lane-length run is 20 CPU minutes. The psij run at ss took 22.2 and 25.0 CPU minutes in two sign-off runs in CI. It is the seeded lane with three copies of its data clock path (rx_pi and rx_clkbuf) beside it, one on an ideal supply and two on supply models with the aggressors off and in phase, and each of its time points costs 1.9 times one of the lane's.

What was tried:

1. The run counts 64 bits, half the lane's 128, because it proves no error rate and its row is the jitter of the rising `clk` edges against the ideal copy. This is in the bench's settings.
2. Only the ideal copy carries the real loads (the slicers, rx_dfe_select and rx_div). The two supply model copies drive a capacitor stand-in of the same load, and each draws the lane's current through a current-controlled source, so that its supply sees what the lane's does (psij meter failure note).
3. The attempts on the lane deck itself, which the psij deck contains, are in the lane CPU budget failure note: a larger largest step and merged breakpoints each ended the run with a time step too small.

The run stays over 20 CPU minutes, and the budget stays open in `signoff/pending`.

The plan's budget for a lane-length run is now 12 CPU minutes. In the sign-off run in CI of 22 December 2026, on a clean clone with nothing else running, the psij lane-length run took 902 CPU s (15.0 minutes) and the bench 1174 CPU s.
