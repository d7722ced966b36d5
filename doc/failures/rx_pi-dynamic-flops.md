# rx_pi: single-phase flops left no operating point

The first code register and divider used true single-phase clocked flops (9 transistors). With the divider and two register bits in the netlist, the operating point failed by every method and ended with NaN on all nodes, the input pins included. One register bit alone converged.

In either state of the divided clock one stage of each flop is shut and its node is tied to nothing but leakage. The divider output that clocks the register is such a node, so the register clock and the register nodes behind it were all undefined at the same time.

We replaced them with static master-slave flops with clocked keepers (16 transistors). Every node is driven in both clock states, and rx_pi converges at the operating point with the clocks still.
