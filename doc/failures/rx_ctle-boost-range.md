# rx_ctle boost range

The first sizing (540 Ω of degeneration, 48 fF fixed and 46 fF a side in the smallest bank step) gave only 2.8 to 9.3 dB of peaking at 8 GHz, and the response was still rising at 25 to 40 GHz.
The hand estimate missed two things. The split tails have only about 1 kΩ of output resistance at their 0.24 V drain, which shunts each half of the degeneration resistor. The input pair's own output conductance (0.6 mS) also lowers the high-frequency gain from gm·RL = 1.5 to about 1.4.
We raised the degeneration resistor to 850 Ω and the bank to 40 fF fixed with 65, 130 and 260 fF a side, and made the switches 1.5 times wider (48, 96 and 192 fins) to keep each branch zero near 45 GHz.
The codes now span 3.8 to 12.6 dB at tt, with code 3 at 10.2 dB.
