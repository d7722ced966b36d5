# rx_pi: a code step that raced the divided clock

The first pi_codes run held each code for four cycles and showed one backward step, at code 24 (2.3 ps early) at tt and at code 16 (4 ps late) at ss. Static runs at those codes gave the expected phase.

The bench bits changed a few picoseconds before a divided clock edge. The bits that met the setup time were taken on that edge and the others one divided cycle later, so an intermediate code was applied for 250 ps. The late bits landed while the mixing node was in transition, and the node took up to 1.5 cycles more to recover at ss.

pi_codes now holds each code for seven cycles, measures the last edge, and prints the change from the edge before it as settle_max_ps. Note that the lane can meet the same race whenever rx_core changes a code, so the glitch-free code step asked for in R4 of the design review is still open.
