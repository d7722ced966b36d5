# rx_demux: dynamic latches left no operating point

The first demux used 4-transistor clocked-inverter latches that hold on node charge. One demux found its operating point only by source stepping, and two or more in one netlist failed every method and ended with NaN on all nodes. In either clock state half the latches are shut, so their outputs and inner stack nodes are tied to nothing but leakage, and Newton diverges on them.

We replaced them with transmission-gate latches that carry a clocked keeper (8 transistors). Every node is then driven in both clock states, and the divider with all five demuxes converges by dynamic gmin stepping, as the other static blocks do. The demux grew from 74 to 126 transistors.
