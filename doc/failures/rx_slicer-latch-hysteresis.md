# rx_slicer latch hysteresis

The first SR latch was two cross-coupled NAND gates driven straight from `op` and `on`. With alternating ±5 mV at the input, `q` never changed.
In the NAND gate whose output is low both channels are on, so `op` and `on` carried loads that differed with the stored bit, and the more heavily loaded side lost the race. At 5 mV this load difference outweighed the input.
We replaced it with a latch in which `op` and `on` each drive one unit inverter and one PMOS gate, and weak keepers hold `q` and `qb`. Both outputs now see the same load whatever the latch holds.
With this latch the slicer_clkq testbench gives 21.3 ps (q rising) and 24.3 ps (q falling) at tt.
