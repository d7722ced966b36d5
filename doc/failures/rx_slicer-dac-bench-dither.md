# rx_slicer threshold bench and the dithering slicer

After the DAC change slicer_dac put codes 16, 31 and 32 up to 2.4 mV off the line, while the DAC's own operating point was linear within 0.2 mV. Code 0 then read 1.1 mV and codes ±1 read ±5.2 mV.

Near its threshold the slicer alternates its decisions. Each decision kicks the threshold nodes and the integration nodes towards the other answer, and the next threshold moves by about 1 mV, so with a constant input inside a band about 2 mV wide the decisions go 1, 0, 1, 0. The earlier DAC shows the same band. The bench read a single decision after two others, so its bisection landed anywhere in the band, depending on the decisions before.

Each input level now counts the ones among four decisions after two lead-in decisions, and two bisections find the levels that give 75 % and 25 % ones, as the offset calibration does with codes. The threshold is their midpoint and the band their distance. At tt every code lies within 0.3 mV of the line, and the band is 1.9 mV at code 0 and 3.4 mV at most.
