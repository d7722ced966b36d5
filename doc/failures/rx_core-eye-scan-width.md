# rx_core eye scan against the free eye

The first eye-scan case compared the scan with the threshold-free conditioned eye of the synthetic link, 266 mV and 1.20 UI, and failed on the width (0.875 UI). The scan's width is the longest run of open phases at one offset, and the conditioned eye leans: after a 1 its centre rises as the monitor moves early, because the previous bit's pulse grows. No single offset stays open over the full 1.20 UI.

The case now builds the noise-free disagreement map of the same grid, at the phase where the edge votes of the synthetic link balance, and reads both maps with the same measurement. The noise-free map gives 272 mV and 1.000 UI, and the scan 256 mV and 1.000 UI with its centres within 8 mV.
