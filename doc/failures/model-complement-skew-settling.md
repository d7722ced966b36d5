# Complement skew read before it had settled

The model now carries each interpolator's complement skew (the rising edge of `clkb` after that of `clk`, less half a period) at every code, from the characterisation's own code sweep, where it took the skew of code 0 at every code before. In the sweep with eight periods a code, the skew read in the last periods of a code still moved by up to 0.3 ps a period, and the two read edges differed by more than the 1 ps that the deck accepts at code 24.

A sweep of the edge copy at tt with sixteen periods a code showed that the skew moves by about 1.2 ps over the five periods after a code change shows, and then holds within 0.1 ps, alternating with the interpolator's divided clock. The code itself shows 2.7 periods after the change at tt and 4 at ss.

The sweep now holds each code for twelve periods and reads the skew on the two rising edges of periods 9 and 10, and it goes on through codes 40, 48 and 56, so the second half period is read and not mirrored. The skew is taken linearly between the read codes. At tt under the lane's seed it runs from −1.4 to −0.1 ps on the data copy and from −2.9 to −1.7 ps on the edge copy, largest in the middle of each quadrant. The sweep costs about 44 CPU s a copy at tt.

The pi bench's dwell of 550 ps ends before this skew has settled, so the skew it prints is a guide and the model does not take it.
