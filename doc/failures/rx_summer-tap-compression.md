# rx_summer tap compression

The first tap-2 DAC had 8-fin tap and dummy pairs and switches of 1 to 2 fins a unit. Code 15 gave 51 mV of h2 instead of 60 mV, and the output common mode rose 3 mV from code 0 to code 15.
The tap node fell to 0.21 V at code 15, which left the DAC tail drains below 0.2 V and the tails out of saturation. The tap side and the dummy side dropped by different amounts, so the current lost depended on the code.
We widened the tap and dummy pairs to 16 fins and the switches to 2 to 4 fins a unit. The tail drains now stay near 0.25 V, and the summer_step testbench gives 58.1 mV at code 15 and a common-mode shift of 0.8 mV at tt.
