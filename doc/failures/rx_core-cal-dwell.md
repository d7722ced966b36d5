# rx_core calibration dwell

The first short-dwell case of the logic bench ran calibration with a dwell of one word and 32 bits a code. It spoiled the trims (50 mV worst residual), but it did so with a threshold DAC that settles at once as well, so it showed the latency of the loop and not the settling.

A new code takes about two words to reach `word`: rx_core's output register, the model's cycle of control latency and its returned chunk, the demux and the gearbox. Counting any earlier mixes decisions taken at the old code into the count.

The dwell is counted from the code leaving rx_core, and its default went from 8 to 12 words, so that 19 ns of it are left for the DAC. The case now uses 2 words. A sweep of dwell against the DAC's time constant (calibration only, 32 bits a code) gave these worst residuals:

| Dwell | Settles at once | 1 ns | 3.3 ns |
|---|---|---|---|
| 1 word | 54 mV | 54 mV | 41 mV |
| 2 words | 1 mV | 11 mV | 35 mV |
| 3 words | 3 mV | 1 mV | 9 mV |
| 6 words | 1 mV | 1 mV | 1 mV |
