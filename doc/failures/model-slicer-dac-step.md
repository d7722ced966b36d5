# Model: one threshold step for every slicer, read on the DAC's own nodes

The model first took one threshold DAC step for all seven slicers, from the slicer_dac deck, where a slicer without mismatch sits at vdd − 150 mV on an ideal source. It gave 3.99 mV at tt, 3.78 mV at ss and 4.19 mV at ff. The slicer bench, where the summer drives the slicers, measured 4.28, 3.88 and 4.87 mV on the blocks without mismatch. The step follows the input common mode against the DAC's own (the summer's output common mode sits 9 mV below the DAC's at tt and 18 mV below at ff), and each slicer's own threshold shifts move it by several per cent more (see the note on the step spread of rx_slicer). At fe-trimmed thresholds of 10 to 20 codes the model's thresholds then sat up to 1.5 to 3 mV off the lane's.

Each slicer's deck in the model's characterisation now runs as the lane wires it: its own summer in front, with the gain stage's output common mode (read from the front-end DC deck) on both summer inputs, every device under the lane's seed, and the DFE select input as its load. The deck finds the slicer's threshold at code 0 and at ±16 codes by bisection of a bench level in series with the summer outputs, so each slicer carries its own offset and its own step. With seed heron the steps run from 3.85 to 4.38 mV at tt, 3.53 to 3.97 mV at ss and 4.22 to 4.83 mV at ff (model bench, one run at each corner).
