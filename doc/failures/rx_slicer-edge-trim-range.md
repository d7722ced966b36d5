# Edge slicer trim range at ss

With e0 added to the slicer bench, the trim range over σ read 3.99 at ss in the sign-off run in CI, against the limit of 4 (`offset_range`). The part that set it was the edge slicer's: 63 codes of 3.89 mV, 245 mV, against 61 mV σ of what its trim cancels over 20 seeds.

An edge slicer trims more than a data slicer does. The front-end trim is found against dp0, so it nulls dp0's own offset with the even summer's, and e0 is left with its own offset, dp0's and the replica summer's against the even summer's. At ss e0's own part came to 49 mV σ against 34 mV for the data and monitor slicers. The edge thresholds carry no h1, so the edge part takes the whole range, but that was not enough.

We first checked whether the data summers' tap current, which the replica does not carry, set the difference. The bench's first eight seeds at ss at h2 code 0 gave e0 the same trims within 3 codes as at h2 code 15 (σ of its own part 49.9 and 49.4 mV), so it does not.

The edge slicers now take a coarser threshold DAC. rx_slicer's leg and end resistors are instance parameters, and on xe0 and xe1 the legs carry 1.15 times the conductance at the same node resistance (4.6 kΩ) and the same code-0 level, so the step and the range are 1.15 times the data slicers'. An edge threshold quantised to 4.4 mV at ss moves the edge sample by about 0.3 ps. At ss the slicer bench then reads a 4.42 mV edge step, 278 mV of range against 60 mV σ, 4.62, and the data, monitor and front-end parts read 4.96 and 4.87. The data slicers keep their 3.9 mV step.

The bench now reads each slicer's step on its own DAC. A single step over all four slicers would have put the edge slicer's larger step into the data slicers' range.
