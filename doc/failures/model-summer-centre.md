# Summer eye centres 20 mV above the model after the front-end trim

The seeded lane at tt (`make lane`, seed heron) carried PRBS7 without errors, but its threshold-free summer eye put the condition centres at +16.7 mV (even) and +21.9 mV (odd). The model expected −4.2 mV and −0.2 mV at the trained fe_trim of +19, so every data slicer sat about 20 mV below its eye centre.

The shift is there before any data arrives. With the line still quiet (the first 3 ns of the lane run) the summer outputs already sit at +20.8 mV and +25.5 mV. A DC sweep of fe_trim over the seeded front end gives +20.7 mV and +25.4 mV at code 19 on the lane's mean die supply (0.696 V) and CTLE code 3. So the lane's DC level was right and the model's was wrong.

The characterisation fitted one line through the summer levels at codes ±21 and ±63, which gave 2.91 mV a code. The level is not a line over that range:

- At the CTLE output, where the DAC currents act, it is nearly linear (2.6 mV a code near zero and 2.2 mV at full scale).
- The gain stage and the summer compress as the trim drives them off balance. At the summer output the level rises about 4.4 mV a code within 8 codes of its null (code 14 even, 13 odd), 2.8 mV a code from 20 to 50 codes above it and 1.4 mV a code from 35 to 77 codes below it.
- The fit was dominated by the compressed ends, so the model put the nulls near codes 19 to 20 instead of 13 to 14. At code 19 the summers sat 25 mV above the model's level, less 0.8 mV for the lane's lower supply.

The lane's eye centres also sit 4 to 5 mV below the quiet levels at code 19, because the off-balance gain stage compresses its upper level more than its lower one. We ran a transient of the seeded front end alone, driven with the lane's own pad and supply waveforms, and it reproduces the lane's eye centres within 0.15 mV with no slicer or clock attached. At the CTLE output its mid-eye equals the quiet level within 0.1 mV, so the DAC step does not change with an active line. At code 14 the same run gives centres of −1.0 mV and +4.8 mV against quiet levels of −1.0 mV and +3.5 mV. The compression shift therefore goes away once the trim lands near the null.

We now read the summer levels at every third fe_trim code and take fe_step as the slope of the line through the code 0 level that best fits the levels within 6 codes of each summer's null. At tt this gives 4.22, 4.26 and 4.25 mV a code for the even, odd and edge summers. The model's levels at code 14 then agree with the operating points within 0.5 mV. At ss the step rises from 2.04 to 2.59 mV a code and the even summer's predicted null moves from code 18.7 to 14.7. The front_end_dc deck now reads 77 operating points and costs 30 CPU s at tt and 43 CPU s at ss.
