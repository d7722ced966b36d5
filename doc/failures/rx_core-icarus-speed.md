# rx_core simulation speed in Icarus

The first rx_core ran 3,100 `clk_2g` cycles a second in Icarus on its own (a testbench of random demux chunks, 100,000 cycles in 32 s), and 1,600 a second closed around the link model. Training and the tolerance ladders need about 400,000 cycles, which would have taken over 4 CPU minutes for the logic alone.

Icarus interprets each function call and loop statement by statement. The popcounts, the even and odd bit split and the PRBS recurrence were functions with loops, evaluated on every change of their inputs. Removing one module at a time showed offset calibration, the register file and the PRBS checker each costing about a third.

We wrote the popcounts as vector adds, the bit splits as generate blocks of assigns and the PRBS recurrence as slices that reach back no further than the nearer tap. The same testbench now runs about 9,400 cycles a second with the final RTL, and the closed loop about 2,500, with the model taking most of the rest.
