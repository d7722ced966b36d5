# Transmitter offset through the coupling capacitors

The first launch bench read 0 V differential during a run of ones and -0.8 V during a run of zeros, into a matched load.
The PWL sources held the first bit's level from time 0, so the operating point charged the 100 nF coupling capacitors to that level, and with a time constant of 10 µs the offset stayed for the whole run.
The sources now rest at the common level until the first bit, so a balanced pattern swings ±0.4 V about zero. The launch test checks both levels.
