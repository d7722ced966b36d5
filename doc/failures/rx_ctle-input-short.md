# rx_ctle input short

The first input short was an 800-fin PMOS straight across `inp` and `inn` (10 Ω on, 9 fF a pad off). With `cal_en` high and an 800 mVppd, 1 GHz square wave on the line, the calibration testbench still saw 152 mVpp at the rx_gain output, against 562 mVpp in mission mode (−11.3 dB).
A switch across the pads works only against the 50 Ω of the line, so it cannot pull the pads much closer together without a far larger device and more pad capacitance.
We moved the short behind 200 Ω input resistors, across the gates of the input pair, and halved the PMOS to 400 fins.
The same testbench now shows 37 mVpp (−23.5 dB), and the capacitance added to each pad at code 0 fell from 13.4 fF to 9.2 fF.
Note that the pads themselves are no longer shorted under `cal_en`. The gates, and so the offset seen by calibration, stay at the termination common mode.
